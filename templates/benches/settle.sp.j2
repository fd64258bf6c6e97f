* {{ header }}
* one integrator around INV2 of sbamp with the code held, C11 stepped by {{ step_ratio }} VDD and back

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
* INV2 amplifies (phi1 high), the static state of the trim search
xb vdda_b 0 vcm vdd 0 0 vdd {{ trim_ports }} inb1 outb1 inb2 outb2 sbamp
Lfb outb2 inb2 1e9
CLb outb2 0 {{ load_ff }}f

* C11, the reference capacitor and C12, top plates on the summing node
{% for name, bottom in [("c11", "bottom11"), ("cref", "vcm"), ("c12", "outb2")] -%}
{% for unit in range(units[name]) -%}
X{{ name }}_{{ unit }} inb2 {{ bottom }} sky130_fd_pr__cap_mim_m3_1 W={{ unit_w }} L={{ unit_l }}
{% endfor -%}
{% endfor %}
* input step on C11, up at {{ delay_ns }} ns and down {{ hold_ns }} ns later
Vstep bottom11 0 pulse({vdd*{{ low_ratio }}} {vdd*{{ high_ratio }}} {{ delay_ns }}n {{ edge_ps }}p {{ edge_ps }}p {{ hold_ns * 1000 - edge_ps }}p {{ 4 * hold_ns }}n)

* copies of the three capacitors, each on its own source
{% for name in ["c11", "cref", "c12"] -%}
Vcopy_{{ name }} copy_{{ name }} 0 dc 0 ac 1
{% for unit in range(units[name]) -%}
Xcopy_{{ name }}_{{ unit }} copy_{{ name }} 0 sky130_fd_pr__cap_mim_m3_1 W={{ unit_w }} L={{ unit_l }}
{% endfor -%}
{% endfor %}
.control
{{ trim_loop }}
* integrator at the corner with the code held
option {{ tolerances }}
op
{% for name, probe in probes -%}
let {{ name }} = {{ probe }}
echo "{{ name }} = $&{{ name }}"
{% endfor %}
* capacitor values from the copies' admittance at 1 MHz
ac lin 1 1meg 1meg
{% for name in ["c11", "cref", "c12"] -%}
let settle_{{ name }}_f = abs(imag(i(vcopy_{{ name }}))) / (2 * pi * 1e6)
echo "settle_{{ name }}_f = $&settle_{{ name }}_f"
set {{ name }}_f = "$&settle_{{ name }}_f"
{% endfor %}
* The default chgtol of 10 fC is as large as the charge that C12 takes in a step, which leaves the
* time step to tmax alone. With a floor of 1e-18 C the truncation error follows reltol instead.
option chgtol=1e-18
* With SPARSE the transient of the extracted cell stops at once on "timestep too small" at xb.tnb0,
* which goes away without the 1e9 H inductor or without one 3 aF coupling capacitor. KLU runs it,
* so the transient alone switches to KLU and the search and the op stay as in the amp bench.
option klu
* A tmax of {{ max_step_ps }} ps: halving it moves every figure by under 0.5% of its value, which is
* the scatter that reltol leaves, and the run stays near 5 s.
tran 10p {{ delay_ns + 2 * hold_ns + 5 }}n 0 {{ max_step_ps }}p
let settle_input_v = {{ step_ratio }} * $corner_vdd
echo "settle_input_v = $&settle_input_v"
{% for edge, start, sign in [("rise", delay_ns, -1), ("fall", delay_ns + hold_ns, 1)] %}
* {{ edge }} edge at {{ start }} ns
meas tran rest_{{ edge }} find v(outb2) at={{ start }}n
meas tran half_{{ edge }} find v(outb2) at={{ start + half_ns }}n
meas tran period_{{ edge }} find v(outb2) at={{ start + 2 * half_ns }}n
meas tran final_{{ edge }} find v(outb2) at={{ start + hold_ns }}n
let level_{{ edge }} = rest_{{ edge }} + 0.632 * (half_{{ edge }} - rest_{{ edge }})
meas tran reach_{{ edge }} when v(outb2)=$&level_{{ edge }} td={{ start }}n cross=1
let settle_step_v_{{ edge }} = final_{{ edge }} - rest_{{ edge }}
let settle_ideal_v_{{ edge }} = {{ sign }} * $c11_f * settle_input_v / $c12_f
let settle_tau_ns_{{ edge }} = reach_{{ edge }} * 1e9 - {{ start }}
let settle_half_pct_{{ edge }} = 100 * (final_{{ edge }} - half_{{ edge }}) / settle_step_v_{{ edge }}
let settle_period_pct_{{ edge }} = 100 * (final_{{ edge }} - period_{{ edge }}) / settle_step_v_{{ edge }}
let settle_final_pct_{{ edge }} = 100 * (1 - settle_step_v_{{ edge }} / settle_ideal_v_{{ edge }})
{% for figure in figures -%}
echo "settle_{{ figure }}_{{ edge }} = $&settle_{{ figure }}_{{ edge }}"
{% endfor -%}
{% endfor -%}
.endc
.end
