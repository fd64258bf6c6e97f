* {{ header }}
{% block title -%}
* one integrator around INV2 of sbamp with the code held, C11 stepped by {{ step_ratio }} VDD and back
{%- endblock %}

* supplies and bias
Vsupply vdd 0 {vdd}
Vdda_a vdda_a 0 {vdd}
Vdda_b vdda_b 0 {vdd}
Ecm vcm 0 vdd 0 {{ vcm_ratio }}
Btsense tsense 0 V=temper

* trim sources, switched by the search
{% for bit in range(bits) -%}
VTP{{ bit }} tp{{ bit }} 0 0
{% endfor -%}
{% for bit in range(bits) -%}
VTN{{ bit }} tn{{ bit }} 0 0
{% endfor %}
{% block amplifier -%}
* INV2 amplifies (phi1 high), the static state of the trim search
xb vdda_b 0 vcm vdd 0 0 vdd {{ trim_ports }} inb1 outb1 inb2 outb2 sbamp
Lfb outb2 inb2 1e9
{%- endblock %}

* C11, the reference capacitor and C12, top plates on the summing node
{% for name, bottom in [("c11", "bottom11"), ("cref", "vcm"), ("c12", "outb2")] -%}
{% for unit in range(units[name]) -%}
X{{ name }}_{{ unit }} inb2 {{ bottom }} sky130_fd_pr__cap_mim_m3_1 W={{ unit_w }} L={{ unit_l }}
{% endfor -%}
{% endfor %}
* C21 samples the output in this phase. The comparator and the level shift add their own load
* once their cells are built.
{% for unit in range(units["c21"]) -%}
Xc21_{{ unit }} vcm outb2 sky130_fd_pr__cap_mim_m3_1 W={{ unit_w }} L={{ unit_l }}
{% endfor %}
* input step on C11, up at {{ delay_ns }} ns and down {{ hold_ns }} ns later
Vstep bottom11 0 pulse({vdd*{{ low_ratio }}} {vdd*{{ high_ratio }}} {{ delay_ns }}n {{ edge_ps }}p {{ edge_ps }}p {{ hold_ns * 1000 - edge_ps }}p {{ 4 * hold_ns }}n)

* Vsamples has a breakpoint at every sample, so the transient lands on each one and no sample is
* interpolated across a time step of up to {{ max_step_ps }} ps.
Vsamples samples 0 pwl(0 0{% for edge in edges %}{% for time in edge.samples %} {{ time }}n 0{% endfor %}{% endfor %})

* copies of the capacitors, each on its own source
{% for name in capacitors -%}
Vcopy_{{ name }} copy_{{ name }} 0 dc 0 ac 1
{% for unit in range(units[name]) -%}
Xcopy_{{ name }}_{{ unit }} copy_{{ name }} 0 sky130_fd_pr__cap_mim_m3_1 W={{ unit_w }} L={{ unit_l }}
{% endfor -%}
{% endfor %}
.control
* The runner reads stdout and stderr as one stream, so a note that gmin stepping writes to stderr
* can land inside a printed line. The deck keeps its figures until the analyses are done, and with
* up to 5000 Newton iterations the ops at tt 27, sf -40 and ff 85 C converge without gmin stepping,
* at the same operating points.
option itl1=5000
{{ trim_loop }}
* integrator at the corner with the code held
option {{ tolerances }}
op
{% for name, probe in probes -%}
let {{ name }} = {{ probe }}
set {{ name }} = "$&{{ name }}"
{% endfor -%}
{% block hold %}{% endblock %}
* capacitor values from the copies' admittance at 1 MHz
ac lin 1 1meg 1meg
{% for name in capacitors -%}
let settle_{{ name }}_f = abs(imag(i(vcopy_{{ name }}))) / (2 * pi * 1e6)
set settle_{{ name }}_f = "$&settle_{{ name }}_f"
{% endfor %}
* The default chgtol of 10 fC is as large as the charge that C12 takes in a step, which leaves the
* time step to tmax alone. With a floor of 1e-18 C the truncation error follows reltol instead.
option chgtol=1e-18
* With SPARSE the transient of the extracted cell stops at once on "timestep too small" at xb.tnb0,
* which goes away without the 1e9 H inductor or without one 3 aF coupling capacitor. KLU runs it,
* so the transient alone switches to KLU and the search and the op stay as in the amp bench.
option klu
* A tmax of {{ max_step_ps }} ps: with the samples as breakpoints, halving it moves no figure or fit by
* 1%, and the run stays near 5 s.
tran 10p {{ delay_ns + 2 * hold_ns + 5 }}n 0 {{ max_step_ps }}p
let settle_input_v = {{ step_ratio }} * $corner_vdd
echo "settle_input_v = $&settle_input_v"
{% for edge in edges %}
{%- set name, start = edge.name, edge.start %}
* {{ name }} edge at {{ start }} ns
meas tran rest_{{ name }} find v(outb2) at={{ start }}n
meas tran half_{{ name }} find v(outb2) at={{ start + half_ns }}n
meas tran period_{{ name }} find v(outb2) at={{ start + 2 * half_ns }}n
meas tran final_{{ name }} find v(outb2) at={{ start + hold_ns }}n
let level_{{ name }} = rest_{{ name }} + 0.632 * (half_{{ name }} - rest_{{ name }})
meas tran reach_{{ name }} when v(outb2)=$&level_{{ name }} td={{ start }}n cross=1
let settle_rest_v_{{ name }} = rest_{{ name }}
let settle_step_v_{{ name }} = final_{{ name }} - rest_{{ name }}
let settle_ideal_v_{{ name }} = {{ edge.sign }} * $settle_c11_f * settle_input_v / $settle_c12_f
let settle_tau_ns_{{ name }} = reach_{{ name }} * 1e9 - {{ start }}
let settle_half_pct_{{ name }} = 100 * (final_{{ name }} - half_{{ name }}) / settle_step_v_{{ name }}
let settle_period_pct_{{ name }} = 100 * (final_{{ name }} - period_{{ name }}) / settle_step_v_{{ name }}
let settle_final_pct_{{ name }} = 100 * (1 - settle_step_v_{{ name }} / settle_ideal_v_{{ name }})
{% for figure in figures -%}
echo "settle_{{ figure }}_{{ name }} = $&settle_{{ figure }}_{{ name }}"
{% endfor -%}
* samples of the output after the edge
{% for time in edge.samples -%}
meas tran settle_out_{{ name }}_{{ loop.index0 }} find v(outb2) at={{ time }}n
{% endfor -%}
{% endfor %}
* figures kept from the op and the AC
{% for name in kept -%}
echo "{{ name }} = ${{ name }}"
{% endfor -%}
.endc
.end
