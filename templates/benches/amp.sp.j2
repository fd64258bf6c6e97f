* {{ header }}
* sbamp open loop in each role into {{ load_ff }} fF, after the trim search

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
* INV1 amplifies (phi2 high), DC loop closed through Lfa
xa vdda_a 0 vcm 0 vdd vdd 0 {{ trim_ports }} ina1 outa1 ina2 outa2 sbamp
Lfa outa1 ina1 1e9
Cina ina1 src 1
CLa outa1 0 {{ load_ff }}f

* INV2 amplifies (phi1 high), the static state of the trim search
xb vdda_b 0 vcm vdd 0 0 vdd {{ trim_ports }} inb1 outb1 inb2 outb2 sbamp
Lfb outb2 inb2 1e9
Cinb inb2 src 1
CLb outb2 0 {{ load_ff }}f

Vsrc src 0 dc 0 ac 1

.control
{{ trim_loop }}
* amplifier at the corner with the code held
option {{ tolerances }}
op
let idda = -i(vdda_b) * 1e6
echo "idda_ua = $&idda"
ac dec 40 1k 20g
meas ac gain_inv1 find vdb(outa1) at=1e3
meas ac gain_inv2 find vdb(outb2) at=1e3
meas ac ugf_inv1 when vdb(outa1)=0 fall=1
meas ac ugf_inv2 when vdb(outb2)=0 fall=1
let ugf_inv1_mhz = ugf_inv1 / 1e6
let ugf_inv2_mhz = ugf_inv2 / 1e6
echo "gain_db = $&gain_inv1"
echo "gain_db = $&gain_inv2"
echo "ugf_mhz = $&ugf_inv1_mhz"
echo "ugf_mhz = $&ugf_inv2_mhz"
.endc
.end
