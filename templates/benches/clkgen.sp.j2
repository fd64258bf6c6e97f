* {{ header }}
* clkgen at {{ period_ns }} ns with idsm's gates on its outputs, RST held over {{ held }} periods and pulsed for period {{ pulse }}

* supplies and inputs, CLK high first so that the operating point is phi1 with RST held
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vhand vhand 0 {vdd}
Ecm vcm 0 vload 0 {{ vcm_ratio }}
Vclk clk 0 pulse({vdd} 0 {{ half_ns }}n {{ edge_ps }}p {{ edge_ps }}p {{ low_ns }}n {{ period_ns }}n)
Vrst rst 0 pwl({{ rst_pwl }})
Vbit bit 0 pwl({{ bit_pwl }})
xclk {{ ports | join(" ") }} clkgen

* idsm's gates, switch channels at VCM and the comparator's on their rails
{% for load in loads -%}
XL{{ loop.index0 }} {{ load.channel }} {{ load.net }} {{ load.channel }} {{ load.bulk }} {{ load.model }} W={{ load.w }} L={{ load.l }}
{% endfor %}
* gates of the loop from phi1 falling to phi2 rising, for the one-gate delays
.subckt hinv a y vdd
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W={{ sizes.logic_p_w }} L={{ sizes.logic_l }}
XN y a 0 0 sky130_fd_pr__nfet_01v8 W={{ sizes.logic_n_w }} L={{ sizes.logic_l }}
.ends
.subckt hfall a y vdd
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W={{ sizes.logic_p_w }} L={{ sizes.logic_l }}
XN y a 0 0 sky130_fd_pr__nfet_01v8 W={{ sizes.delay_n_w }} L={{ sizes.delay_n_l }}
.ends
.subckt hrise a y vdd
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W={{ sizes.delay_p_w }} L={{ sizes.delay_p_l }}
XN y a 0 0 sky130_fd_pr__nfet_01v8 W={{ sizes.logic_n_w }} L={{ sizes.logic_l }}
.ends
* H2_0, the slow stage of PHI2D
.subckt hwindow a y vdd
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W={{ sizes.delay_p_w }} L={{ sizes.window_p_l }}
XN y a 0 0 sky130_fd_pr__nfet_01v8 W={{ sizes.logic_n_w }} L={{ sizes.logic_l }}
.ends
* NOR2 with its clock input low, switching on the fed-back input
.subckt hnor a y vdd
XPA m 0 vdd vdd sky130_fd_pr__pfet_01v8 W={{ sizes.logic_p_w }} L={{ sizes.logic_l }}
XPB y a m vdd sky130_fd_pr__pfet_01v8 W={{ sizes.logic_p_w }} L={{ sizes.logic_l }}
XNA y 0 0 0 sky130_fd_pr__nfet_01v8 W={{ sizes.logic_n_w }} L={{ sizes.logic_l }}
XNB y a 0 0 sky130_fd_pr__nfet_01v8 W={{ sizes.logic_n_w }} L={{ sizes.logic_l }}
.ends
* NAND2 input of the reset gating and the feedback select, its other input held
.subckt hnand a b y vdd
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 W={{ sizes.logic_p_w }} L={{ sizes.logic_l }}
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 W={{ sizes.logic_p_w }} L={{ sizes.logic_l }}
XNA y a m 0 sky130_fd_pr__nfet_01v8 W={{ sizes.logic_n_w }} L={{ sizes.logic_l }}
XNB m b 0 0 sky130_fd_pr__nfet_01v8 W={{ sizes.logic_n_w }} L={{ sizes.logic_l }}
.ends

* Each gate of the loop is driven by a copy of the gate before it from an ideal edge, so it sees
* the input slope of the cell, and is loaded as its node is in the cell and in idsm.
Vhrise hrise 0 pwl(0 0 {{ step_ns }}n 0 {{ stepped_ns }}n {vdd})
Vhfall hfall 0 pwl(0 {vdd} {{ step_ns }}n {vdd} {{ stepped_ns }}n 0)
{%- macro gate_loads(node, net, tag) %}
{%- for load in net_loads.get(node.name, []) %}
XG{{ tag }}L{{ loop.index0 }} {{ load.channel }} {{ net }} {{ load.channel }} {{ load.bulk }} {{ load.model }} W={{ load.w }} L={{ load.l }}
{%- endfor %}
{%- for gate in node.cell %}
XG{{ tag }}C{{ loop.index0 }} {{ net }}{% if gate.other %} {{ gate.other }}{% endif %} {{ tag }}c{{ loop.index0 }} vhand {{ gate.gate }}
{%- endfor %}
{%- endmacro %}
{% for j in range(2, path | length) %}
* {{ path[j].name }} {{ path[j].edge }}s
Xh{{ j }}p h{{ path[j - 2].edge }} h{{ j }}in vhand {{ path[j - 1].gate }}
{{- gate_loads(path[j - 1], "h" ~ j ~ "in", "h" ~ j ~ "i") }}
Xh{{ j }} h{{ j }}in h{{ j }}out vhand {{ path[j].gate }}
{{- gate_loads(path[j], "h" ~ j ~ "out", "h" ~ j ~ "o") }}
{%- if j + 1 < path | length %}
Xh{{ j }}n h{{ j }}out h{{ j }}end vhand {{ path[j + 1].gate }}
{%- endif %}
{% endfor %}
.control
option {{ tolerances }}

* RA and the switched capacitance with CLK and RST high, gates and the junctions of the nets that swing
op
let ra_op_v = v(xclk.ra)
echo "ra_op_v = $&ra_op_v"
{%- for line in capacitance %}
{{ line }}
{%- endfor %}
let cswitched_ff = cswitched * 1e15
let cvf_ua = cswitched * {vdd} * {{ fs_hz }} * 1e6
echo "cswitched_ff = $&cswitched_ff"
echo "cvf_ua = $&cvf_ua"

tran {{ step_ps }}p {{ stop_ns }}n
let half = {vdd} / 2
let low = {vdd} * {{ switch_low }}
let high = {vdd} * {{ switch_high }}

* each output over each half period, the least where it must be high and the greatest where low
{%- for window in levels %}
meas tran {{ window.name }} {{ window.kind }} v({{ window.net }}) from={{ window.start }}n to={{ window.end }}n
{%- endfor %}

* edges of the timed periods, of the phases in period {{ shown }} and of CMPRST where RA moves
{%- for edge in crossings %}
meas tran {{ edge.name }} when v({{ edge.net }})={{ edge.level }} {{ edge.edge }}=1 td={{ edge.td }}n
{%- endfor %}

* mean supply current over whole periods, against C V f
meas tran idd avg i(vdd) from={{ mean_from_ns }}n to={{ mean_to_ns }}n
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"

* one-gate delays at VDD/2
{%- for j in range(2, path | length) %}
meas tran hin{{ j }} when v(h{{ j }}in)=half {{ path[j - 1].edge }}=1
meas tran hout{{ j }} when v(h{{ j }}out)=half {{ path[j].edge }}=1
let gate{{ j }}_ns = (hout{{ j }} - hin{{ j }}) * 1e9
echo "gate_{{ path[j].name }}_ns = $&gate{{ j }}_ns"
{%- endfor %}
.endc
.end
