* {{ header }}
* sbamp current against the trim code, both legs at one code, in the static state of the trim search

Vsupply vdd 0 {vdd}
Vdda_b vdda_b 0 {vdd}
Ecm vcm 0 vdd 0 {{ vcm_ratio }}

{% for bit in range(bits) -%}
VTP{{ bit }} tp{{ bit }} 0 0
{% endfor -%}
{% for bit in range(bits) -%}
VTN{{ bit }} tn{{ bit }} 0 0
{% endfor %}
xb vdda_b 0 vcm vdd 0 0 vdd {{ trim_ports }} inb1 outb1 inb2 outb2 sbamp
Lfb outb2 inb2 1e9

.control
op
let supply = v(vdd)
set supply = "$&supply"
{% for code in codes -%}
{% for bit in range(bits) -%}
alter vtp{{ bit }} dc={{ "$supply" if (code // 2 ** bit) % 2 else 0 }}
alter vtn{{ bit }} dc={{ "$supply" if (code // 2 ** bit) % 2 else 0 }}
{% endfor -%}
op
let sweep_current = -i(vdda_b) * 1e6
echo "sweep_{{ code }} = $&sweep_current"
{% endfor -%}
.endc
.end
