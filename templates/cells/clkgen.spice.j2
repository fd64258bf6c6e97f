{#- value(name) gives a number for LVS and {name} for the optimiser -#}
{#- the table is named in every value() so that a deck with sbamp in parameters keeps the two cells apart -#}
* {{ header }}
.subckt clkgen VDD VSS CLK RST BIT PHI1 PHI1B PHI2 PHI2B PHI1E PHI1EB PHI2D PHI2DB PHI2DD PHI2DDB PHI1C PHI1CB
+ CLR CLRB PHI2H PHI2HB PHI2L PHI2LB CMPRST STROBE
{%- macro nfet(name, d, g, s, w="logic_n_w", l="logic_l") %}
X{{ name }} {{ d }} {{ g }} {{ s }} VSS sky130_fd_pr__nfet_01v8 W={{ value("clkgen." ~ w) }} L={{ value("clkgen." ~ l) }}
{%- endmacro %}
{%- macro pfet(name, d, g, s, w="logic_p_w", l="logic_l") %}
X{{ name }} {{ d }} {{ g }} {{ s }} VDD sky130_fd_pr__pfet_01v8 W={{ value("clkgen." ~ w) }} L={{ value("clkgen." ~ l) }}
{%- endmacro %}
{%- macro nor2(name, a, b, y) %}
{{- pfet(name ~ "PA", name ~ "M", a, "VDD") }}
{{- pfet(name ~ "PB", y, b, name ~ "M") }}
{{- nfet(name ~ "NA", y, a, "VSS") }}
{{- nfet(name ~ "NB", y, b, "VSS") }}
{%- endmacro %}
{%- macro nand2(name, a, b, y) %}
{{- pfet(name ~ "PA", y, a, "VDD") }}
{{- pfet(name ~ "PB", y, b, "VDD") }}
{{- nfet(name ~ "NA", y, a, name ~ "M") }}
{{- nfet(name ~ "NB", name ~ "M", b, "VSS") }}
{%- endmacro %}
{%- macro inverter(name, a, y) %}
{{- pfet(name ~ "P", y, a, "VDD") }}
{{- nfet(name ~ "N", y, a, "VSS") }}
{%- endmacro %}
{%- macro slow_rise(name, a, y, l="delay_p_l") %}
{{- pfet(name ~ "P", y, a, "VDD", "delay_p_w", l) }}
{{- nfet(name ~ "N", y, a, "VSS") }}
{%- endmacro %}
{%- macro switch(name, a, b, on, off) %}
{{- nfet(name ~ "N", a, on, b) }}
{{- pfet(name ~ "P", a, off, b) }}
{%- endmacro %}

* clock: STOP1 high ends phi1, STOP2 high ends phi2
{{- inverter("G1", "CLK", "STOP1") }}
{{- inverter("G2", "STOP1", "STOP2") }}
{% for k, fed, lates in ((1, "PHI2DD", ["PHI1"]), (2, "PHI1", ["PHI2D", "PHI2DD"])) %}
* phase {{ k }}: NOR2 with the other phase's last line fed back, a slow falling and a slow rising delay stage
{{- nor2("L" ~ k, "STOP" ~ k, fed, "N" ~ k) }}
{{- pfet("D" ~ k ~ "P", "D" ~ k, "N" ~ k, "VDD") }}
{{- nfet("D" ~ k ~ "N", "D" ~ k, "N" ~ k, "VSS", "delay_n_w", "delay_n_l") }}
{{- slow_rise("E" ~ k, "D" ~ k, "E" ~ k) }}
{%- set early = "PHI1E" if k == 1 else "PHI2" %}

* drivers of {{ early }}, and {{ lates | join(" and ") }} each behind one more slow stage that delays its fall only.
* The slow stage hangs on the driven line, so that its gate does not load the loop's slow edge. PHI2D's
* stage is the longer, as it sets the comparator's decision window.
{{- inverter("B" ~ k, "E" ~ k, early ~ "B") }}
{{- inverter("F" ~ k, early ~ "B", early) }}
{%- for late in lates %}
{%- set tag = k ~ "_" ~ loop.index0 %}
{%- set source = early if loop.first else ("K" ~ k ~ "_" ~ (loop.index0 - 1)) %}
{{- slow_rise("H" ~ tag, source, "H" ~ tag, "window_p_l" if late == "PHI2D" else "delay_p_l") }}
{{- inverter("K" ~ tag, "H" ~ tag, "K" ~ tag) }}
{{- inverter("BL" ~ tag, "K" ~ tag, late ~ "B") }}
{{- inverter("FL" ~ tag, late ~ "B", late) }}
{%- endfor %}
{% endfor %}
* RA: RST sampled where PHI2D falls, and set at once by RST, so a DC point with RST high is defined
{{- switch("TM", "RST", "M", "PHI2D", "PHI2DB") }}
{{- inverter("IM", "M", "MB") }}
{{- inverter("IK", "MB", "MK") }}
{{- switch("TK", "MK", "M", "PHI2DB", "PHI2D") }}
{{- switch("TS", "MB", "SN", "PHI2DB", "PHI2D") }}
{{- inverter("IR", "RST", "RSTB") }}
{{- nand2("NS", "SN", "RSTB", "RA") }}
{{- inverter("IS", "RA", "RAB") }}
{{- switch("TL", "RAB", "SN", "PHI2D", "PHI2DB") }}

* reset gating: C12 and C22 cleared in phi1 of a reset period, C21 held out of it
{{- nand2("CL", "PHI1", "RA", "CLRB") }}
{{- inverter("CI", "CLRB", "CLR") }}
{{- nand2("CV", "PHI1", "RAB", "PHI1CB") }}
{{- inverter("CW", "PHI1CB", "PHI1C") }}

* feedback select in phi2, from the bit that the comparator holds
{{- inverter("BI", "BIT", "BITB") }}
{{- nand2("SH", "PHI2", "BIT", "PHI2HB") }}
{{- inverter("SI", "PHI2HB", "PHI2H") }}
{{- nand2("SL", "PHI2", "BITB", "PHI2LB") }}
{{- inverter("SM", "PHI2LB", "PHI2L") }}

* comparator reset
{{- inverter("RI", "RAB", "CMPRST") }}

* the comparator's strobe, high from PHI2's fall to PHI2D's, so that the latch decides and resets
* while S2 still holds C22's lower plate
{{- nor2("SZ", "PHI2", "PHI2DB", "STROBE") }}
.ends clkgen
