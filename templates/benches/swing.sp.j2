* {{ header }}
* DC transfer of INV2 in a third sbamp with the code held, for its gain against the output level

* supplies and bias
Vsupply vdd 0 {vdd}
Vdda_a vdda_a 0 {vdd}
Vdda_b vdda_b 0 {vdd}
Vdda_c vdda_c 0 {vdd}
Ecm vcm 0 vdd 0 {{ vcm_ratio }}
Btsense tsense 0 V=temper

* trim sources, switched by the search
{% for bit in range(bits) -%}
VTP{{ bit }} tp{{ bit }} 0 0
{% endfor -%}
{% for bit in range(bits) -%}
VTN{{ bit }} tn{{ bit }} 0 0
{% endfor %}
* INV1 amplifies (phi2 high), DC loop closed through Lfa
xa vdda_a 0 vcm 0 vdd vdd 0 {{ trim_ports }} ina1 outa1 ina2 outa2 sbamp
Lfa outa1 ina1 1e9
CLa outa1 0 {{ load_ff }}f

* INV2 amplifies (phi1 high), the static state of the trim search
xb vdda_b 0 vcm vdd 0 0 vdd {{ trim_ports }} inb1 outb1 inb2 outb2 sbamp
Lfb outb2 inb2 1e9
CLb outb2 0 {{ load_ff }}f

* INV2 of xc driven open loop on its own supply, with the same code
xc vdda_c 0 vcm vdd 0 0 vdd {{ trim_ports }} inc1 outc1 inc2 outc2 sbamp
Vin inc2 0 dc {vdd*{{ vcm_ratio }}}
CLc outc2 0 {{ load_ff }}f

.control
{{ trim_loop }}
* transfer at the corner with the code held
option {{ tolerances }}
* In HSPICE compatibility ngspice runs a whole operating point at every step of a DC sweep, about
* 0.1 s here. So steps of {{ coarse_mv }} mV cover VCM +-{{ span_mv }} mV, which takes OUT2 from above
* 1.5 V to under 0.1 V at every corner, and steps of {{ step_mv }} mV run only where the output passes
* its input and where the gain first falls under {{ gain_min_db }} dB on either side of that point.
* The fine sweep of the rest point reaches the steps either side of the greatest gain as well.
* Every point lies on the grid of a {{ step_mv }} mV sweep over the whole span.
let sweep_low = {{ low_ratio }} * $corner_vdd
let sweep_high = {{ high_ratio }} * $corner_vdd
{% from "templates/benches/swing_sweeps.j2" import sweeps -%}
{{ sweeps("vin", "inc2", "outc2", "$&sweep_low", "$&sweep_high", coarse_mv, step_mv, margin_mv, gain_min_db) }}
.endc
.end
