{#- value(name) gives a number for LVS and {name} for the optimiser -#}
{#- the table is named in every value() so that a deck with sbamp in parameters keeps the two cells apart -#}
* {{ header }}
.subckt clkgen VDD VSS CLK RST PHI1 PHI1B PHI2 PHI2B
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
{%- macro inverter(name, a, y) %}
{{- pfet(name ~ "P", y, a, "VDD") }}
{{- nfet(name ~ "N", y, a, "VSS") }}
{%- endmacro %}

* clock gating: STOP1 high ends phi1, STOP2 high ends phi2, RST holds phi1
{{- nor2("G1", "CLK", "RST", "STOP1") }}
{{- inverter("G2", "STOP1", "STOP2") }}
{% for k, other in ((1, 2), (2, 1)) %}
* phase {{ k }}: NOR2 with PHI{{ other }} fed back, a slow falling and a slow rising delay stage, drivers
{{- nor2("L" ~ k, "STOP" ~ k, "PHI" ~ other, "N" ~ k) }}
{{- pfet("D" ~ k ~ "P", "D" ~ k, "N" ~ k, "VDD") }}
{{- nfet("D" ~ k ~ "N", "D" ~ k, "N" ~ k, "VSS", "delay_n_w", "delay_n_l") }}
{{- pfet("E" ~ k ~ "P", "E" ~ k, "D" ~ k, "VDD", "delay_p_w", "delay_p_l") }}
{{- nfet("E" ~ k ~ "N", "E" ~ k, "D" ~ k, "VSS") }}
{{- inverter("B" ~ k, "E" ~ k, "PHI" ~ k ~ "B") }}
{{- inverter("F" ~ k, "PHI" ~ k ~ "B", "PHI" ~ k) }}
{% endfor -%}
.ends clkgen
