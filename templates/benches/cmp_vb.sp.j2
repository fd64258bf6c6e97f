* {{ header }}
* VB of sbamp at the corner with the code that the trim search picks at 27 C held, for the cmp bench

vsupply vdd 0 {vdd}
vdda vdda 0 {vdd}
Ecm vcm 0 vdd 0 {{ vcm_ratio }}
Btsense tsense 0 V=temper

* trim sources, switched by the search
{% for bit in range(bits) -%}
VTP{{ bit }} tp{{ bit }} 0 0
{% endfor -%}
{% for bit in range(bits) -%}
VTN{{ bit }} tn{{ bit }} 0 0
{% endfor %}
* phi1 with the DC loop closed through Lb, the trim search's static state, so that OUT1 sits on VB
xb vdda 0 vcm vdd 0 0 vdd {{ trim_ports }} inb1 vb inb2 outb2 sbamp
Lb outb2 inb2 1e9

.control
{{ trim_loop }}
option {{ tolerances }}
op
let cmp_vb_v = v(vb)
echo "cmp_vb_v = $&cmp_vb_v"
.endc
.end
