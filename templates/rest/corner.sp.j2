* {{ header }}
* the ladder, and the charge that a swing from rail to rail takes at each terminal that the drivers load

.param vcm={vdd*{{ vcm_ratio }}}
Vcm cm 0 {vcm}
Vsupply supply 0 {vdd}

{% for string, units, width, length in strings -%}
* {{ string }} string of {{ units }} equal units from VDD to VSS
V{{ string }} {{ string }}0 0 {vdd}
{% for unit in range(units) -%}
X{{ string }}{{ unit }} {{ string }}{{ unit }} {{ string }}{{ unit + 1 }} 0 sky130_fd_pr__res_xhigh_po w={{ width }} l={{ length }}
{% endfor -%}
V{{ string }}return {{ string }}{{ units }} 0 0

{% endfor -%}

* terminals at points from 0 to VDD, a logic gate's drain swinging against its gate
{% for point in points -%}
Vsng{{ loop.index0 }} sng{{ loop.index0 }} 0 dc {{ point }} ac 1
XSN{{ loop.index0 }} cm sng{{ loop.index0 }} cm 0 sky130_fd_pr__nfet_01v8 w={{ switch_n_w }} l={{ switch_l }}
Vspg{{ loop.index0 }} spg{{ loop.index0 }} 0 dc {{ point }} ac 1
XSP{{ loop.index0 }} cm spg{{ loop.index0 }} cm supply sky130_fd_pr__pfet_01v8 w={{ switch_p_w }} l={{ switch_l }}
Vlng{{ loop.index0 }} lng{{ loop.index0 }} 0 dc {{ point }} ac 1
Vlnd{{ loop.index0 }} lnd{{ loop.index0 }} 0 dc {vdd-{{ point }}} ac 1 180
XLN{{ loop.index0 }} lnd{{ loop.index0 }} lng{{ loop.index0 }} 0 0 sky130_fd_pr__nfet_01v8 w={{ logic_n_w }} l={{ logic_l }}
Vlpg{{ loop.index0 }} lpg{{ loop.index0 }} 0 dc {{ point }} ac 1
Vlpd{{ loop.index0 }} lpd{{ loop.index0 }} 0 dc {vdd-{{ point }}} ac 1 180
XLP{{ loop.index0 }} lpd{{ loop.index0 }} lpg{{ loop.index0 }} supply supply sky130_fd_pr__pfet_01v8 w={{ logic_p_w }} l={{ logic_l }}
{% endfor %}
.control
op
{% for string, _, _, _ in strings -%}
let {{ string }}_ua = -i(v{{ string }}) * 1e6
echo "{{ string }}_ua = $&{{ string }}_ua"
{% endfor %}
ac lin 1 {{ frequency }} {{ frequency }}
let omega = 2 * pi * {{ frequency }}
{% for point in points -%}
{% set index = loop.index0 -%}
{% for name, source, sign in sources -%}
let c = {{ sign }}imag(i({{ source }}{{ index }})) / omega
echo "c_{{ name }}_{{ index }} = $&c"
{% endfor -%}
{% endfor %}
.endc
.end
