* {{ header }}
* clkgen at {{ period_ns }} ns with {{ switches }} transmission gates on each phase, RST held for the first periods

* supplies and inputs
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vhand vhand 0 {vdd}
Ecm vcm 0 vload 0 {{ vcm_ratio }}
Vclk clk 0 pulse(0 {vdd} {{ half_ns }}n {{ edge_ps }}p {{ edge_ps }}p {{ width_ns }}n {{ period_ns }}n)
Vrst rst 0 pwl(0 {vdd} {{ release_ns }}n {vdd} {{ released_ns }}n 0)
xclk vdd 0 clk rst phi1 phi1b phi2 phi2b clkgen

* switch loads, the nfet on the phase and the pfet on its complement
{% for k in (1, 2) -%}
{% for index in range(switches) -%}
XTN{{ k }}_{{ index }} vcm phi{{ k }} vcm 0 sky130_fd_pr__nfet_01v8 W={{ switch_n_w }} L={{ switch_l }}
XTP{{ k }}_{{ index }} vcm phi{{ k }}b vcm vload sky130_fd_pr__pfet_01v8 W={{ switch_p_w }} L={{ switch_l }}
{% endfor -%}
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
* NOR2 with its clock input low, switching on the fed-back input
.subckt hnor a y vdd
XPA m 0 vdd vdd sky130_fd_pr__pfet_01v8 W={{ sizes.logic_p_w }} L={{ sizes.logic_l }}
XPB y a m vdd sky130_fd_pr__pfet_01v8 W={{ sizes.logic_p_w }} L={{ sizes.logic_l }}
XNA y 0 0 0 sky130_fd_pr__nfet_01v8 W={{ sizes.logic_n_w }} L={{ sizes.logic_l }}
XNB y a 0 0 sky130_fd_pr__nfet_01v8 W={{ sizes.logic_n_w }} L={{ sizes.logic_l }}
.ends

* Each gate of the loop is driven by a copy of the gate before it from an ideal edge, so it sees
* the input slope of the cell, and is loaded as its node is in the cell.
Vhrise hrise 0 pwl(0 0 {{ step_ns }}n 0 {{ stepped_ns }}n {vdd})
Vhfall hfall 0 pwl(0 {vdd} {{ step_ns }}n {vdd} {{ stepped_ns }}n 0)
{%- macro loads(node, net, tag) %}
{%- for index in range(node.switch_n) %}
XG{{ tag }}N{{ index }} vcm {{ net }} vcm 0 sky130_fd_pr__nfet_01v8 W={{ switch_n_w }} L={{ switch_l }}
{%- endfor %}
{%- for index in range(node.switch_p) %}
XG{{ tag }}P{{ index }} vcm {{ net }} vcm vload sky130_fd_pr__pfet_01v8 W={{ switch_p_w }} L={{ switch_l }}
{%- endfor %}
{%- for index in range(node.nor) %}
XG{{ tag }}F{{ index }} {{ net }} {{ tag }}f{{ index }} vhand hnor
{%- endfor %}
{%- endmacro %}
{% for j in range(2, path | length) %}
* {{ path[j].name }} {{ path[j].edge }}s
Xh{{ j }}p h{{ path[j - 2].edge }} h{{ j }}in vhand {{ path[j - 1].gate }}
{{- loads(path[j - 1], "h" ~ j ~ "in", "h" ~ j ~ "i") }}
Xh{{ j }} h{{ j }}in h{{ j }}out vhand {{ path[j].gate }}
{{- loads(path[j], "h" ~ j ~ "out", "h" ~ j ~ "o") }}
{%- if j + 1 < path | length %}
Xh{{ j }}n h{{ j }}out h{{ j }}end vhand {{ path[j + 1].gate }}
{%- endif %}
{% endfor %}
.control
option {{ tolerances }}

* switched capacitance in the RST state, gates and the junctions of the nets that swing
op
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

* RST held: phi1 stays high and phi2 low while CLK runs
meas tran rst_phi1 min v(phi1) from={{ period_ns }}n to={{ release_ns }}n
meas tran rst_phi2 max v(phi2) from={{ period_ns }}n to={{ release_ns }}n
let rst_phi1_v = rst_phi1
let rst_phi2_v = rst_phi2
echo "rst_phi1_v = $&rst_phi1_v"
echo "rst_phi2_v = $&rst_phi2_v"

* levels in the middle of each phase, which the complements' sense shows
{%- for net in ("phi1", "phi1b", "phi2", "phi2b") %}
meas tran mid1_{{ net }} find v({{ net }}) at={{ middle1_ns }}n
meas tran mid2_{{ net }} find v({{ net }}) at={{ middle2_ns }}n
echo "in_phi1_{{ net }} = $&mid1_{{ net }}"
echo "in_phi2_{{ net }} = $&mid2_{{ net }}"
{%- endfor %}

* edges of one period from {{ start_ns }} ns, where CLK falls and phi1 ends
{%- for k in (1, 2) %}
meas tran fall{{ k }} when v(phi{{ k }})=half fall=1 td={{ start_ns }}n
meas tran rise{{ k }} when v(phi{{ k }})=half rise=1 td={{ start_ns }}n
meas tran bfall{{ k }} when v(phi{{ k }}b)=half fall=1 td={{ start_ns }}n
meas tran brise{{ k }} when v(phi{{ k }}b)=half rise=1 td={{ start_ns }}n
meas tran off{{ k }} when v(phi{{ k }})=low fall=1 td={{ start_ns }}n
meas tran boff{{ k }} when v(phi{{ k }}b)=high rise=1 td={{ start_ns }}n
meas tran on{{ k }} when v(phi{{ k }})=low rise=1 td={{ start_ns }}n
meas tran bon{{ k }} when v(phi{{ k }}b)=high fall=1 td={{ start_ns }}n
{%- endfor %}
meas tran next1 when v(phi1)=half fall=2 td={{ start_ns }}n
let gap12_ns = (rise2 - fall1) * 1e9
let gap21_ns = (rise1 - fall2) * 1e9
let switch_gap12_ns = (min(on2, bon2) - max(off1, boff1)) * 1e9
let switch_gap21_ns = (min(on1, bon1) - max(off2, boff2)) * 1e9
let duty1 = (next1 - rise1) / {{ period_ns }}e-9
let duty2 = (fall2 - rise2) / {{ period_ns }}e-9
let skew1_fall_ps = (fall1 - brise1) * 1e12
let skew1_rise_ps = (rise1 - bfall1) * 1e12
let skew2_fall_ps = (fall2 - brise2) * 1e12
let skew2_rise_ps = (rise2 - bfall2) * 1e12
{%- for name in ("gap12_ns", "gap21_ns", "switch_gap12_ns", "switch_gap21_ns", "duty1", "duty2",
                 "skew1_fall_ps", "skew1_rise_ps", "skew2_fall_ps", "skew2_rise_ps") %}
echo "{{ name }} = $&{{ name }}"
{%- endfor %}

* mean supply current over whole periods after RST, against C V f
meas tran idd avg i(vdd) from={{ mean_from_ns }}n to={{ stop_ns }}n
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
