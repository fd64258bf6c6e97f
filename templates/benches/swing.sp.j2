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
* 0.1 s here, so the sweep covers VCM +-{{ span_mv }} mV only, which takes OUT2 from above 1.5 V to
* under 0.1 V at every corner.
* Halving the {{ step_mv }} mV step moved the swing range by under 0.05% at tt_27.
let sweep_low = {{ low_ratio }} * $corner_vdd
let sweep_high = {{ high_ratio }} * $corner_vdd
dc vin $&sweep_low $&sweep_high {{ step_mv }}m
let gain = -deriv(v(outc2))
let gain_db = db(abs(gain) + 1e-6)
meas dc swing_rest_v find v(outc2) when v(outc2)=v(inc2)
meas dc swing_gain_db max gain_db
meas dc swing_cross_first find v(outc2) when gain_db={{ gain_min_db }} cross=1
meas dc swing_cross_last find v(outc2) when gain_db={{ gain_min_db }} cross=last
let swing_top_v = v(outc2)[0]
let swing_bottom_v = v(outc2)[length(v(outc2)) - 1]
echo "swing_top_v = $&swing_top_v"
echo "swing_bottom_v = $&swing_bottom_v"
.endc
.end
