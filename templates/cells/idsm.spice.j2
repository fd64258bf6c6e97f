{#- every switch is a tgate, named after its row of the phase table in doc/circuit.md -#}
{%- set names = [] -%}
{%- for leg in ("TP", "TN") -%}{%- for bit in range(count("sbamp.trim_bits")) -%}{%- set _ = names.append(leg ~ bit) -%}{%- endfor -%}{%- endfor -%}
{%- set trim = names | join(" ") -%}
* {{ header }}
.subckt idsm VDD VDDA VSS VIN CLK RST {{ trim }} DOUT
{%- macro switch(name, a, b, phase) %}
XS{{ name }} {{ a }} {{ b }} {{ phase }} {{ phase }}B VDD VSS tgate
{%- endmacro %}

* references, and the sampling node VCS on a string of its own
XLAD VDD VSS VREFP VCM VREFN VCS ladder

* phases, reset gating and feedback select
XCLK VDD VSS CLK RST DOUT PHI1 PHI1B PHI2 PHI2B PHI1E PHI1EB PHI2D PHI2DB PHI2DD PHI2DDB PHI1C PHI1CB
+ CLR CLRB PHI2H PHI2HB PHI2L PHI2LB CMPRST STROBE clkgen

* shared amplifier, INV1 on IN1 and OUT1 (Vo1), INV2 on IN2 and OUT2 (Vo2). INV2 sets the bias until
* phi2dd, so that OUT2 holds VB while the comparator decides and sbamp keeps its bias while C12 is on.
XAMP VDDA VSS VCM PHI1 PHI1B PHI2DD PHI2DDB {{ trim }} IN1 OUT1 IN2 OUT2 sbamp

* capacitors, top plate on the summing or the comparator side
XCAP C11S C11I C12I C12O C21S C21O T22 B22 R1 R2 VSS capbank

* C11, bottom-plate sampling of VIN against VCS
{{- switch("11A", "C11I", "VIN", "PHI1") }}
{{- switch("11B", "C11S", "VCS", "PHI1E") }}
{{- switch("11C", "C11I", "VCS", "PHI2") }}
{{- switch("11D", "C11S", "IN1", "PHI2") }}

* reference capacitor, precharged every phi1 and turned over by the bit in phi2 (R1 into IN1 where it is 1)
{{- switch("RP", "R1", "VREFP", "PHI1") }}
{{- switch("RN", "R2", "VREFN", "PHI1") }}
{{- switch("R1I", "R1", "IN1", "PHI2H") }}
{{- switch("R1V", "R1", "VCS", "PHI2L") }}
{{- switch("R2I", "R2", "IN1", "PHI2L") }}
{{- switch("R2V", "R2", "VCS", "PHI2H") }}

* C12, INV1's feedback in phi2, floating in phi1. It opens last, after C21 and S2 have taken Vo1. In
* the reset period it is set across IN1 and OUT1 in phi1, VCM and VB, so that Vo1 starts at VB.
{{- switch("12A", "C12I", "IN1", "PHI2DD") }}
{{- switch("12B", "C12O", "OUT1", "PHI2DD") }}
{{- switch("12RI", "C12I", "IN1", "CLR") }}
{{- switch("12RO", "C12O", "OUT1", "CLR") }}

* C21, samples Vo1 against VCS in phi2 and gives IN2 the charge of Vo1 less VB in phi1, where OUT1 sits
* on VB, so that the loop holds Vo1 around VB, where IN1 settles on VCM
{{- switch("21A", "C21O", "OUT1", "PHI2D") }}
{{- switch("21B", "C21S", "VCS", "PHI2D") }}
{{- switch("21C", "C21O", "OUT1", "PHI1") }}
{{- switch("21D", "C21S", "IN2", "PHI1C") }}

* C22, INV2's feedback in phi1 and the level shift of Vo1 onto T22 in phi2, held until C12 opens
{{- switch("22", "B22", "IN2", "PHI1") }}
{{- switch("1", "T22", "OUT2", "PHI1") }}
{{- switch("2", "B22", "OUT1", "PHI2DD") }}
{{- switch("22R", "B22", "T22", "CLR") }}

* comparator on T22 against OUT2, which sits on VB until phi2dd. It decides where phi2 falls and resets
* where phi2d falls, while S2 holds B22, so that its input pair gives back to T22 the charge that it took.
XCMP VDD VSS T22 OUT2 STROBE CMPRST DOUT cmp
.ends idsm
