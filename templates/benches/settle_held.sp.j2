{% extends "templates/benches/settle.sp.j2" %}
{% block title -%}
* the settle deck with INV2 copied out of sbamp onto ideal sources at sbamp's VSP and VSN
{%- endblock %}
{% block amplifier -%}
* sbamp in the static state of the trim search, which gives the code and VSP and VSN
xb vdda_b 0 vcm vdd 0 0 vdd {{ trim_ports }} inb1 outb1 ina2 outa2 sbamp
Lfa outa2 ina2 1e9

* INV2's devices with their sources held, set to xb's VSP and VSN once the code is found
Vheld_p vsp_held 0 {vdd}
Vheld_n vsn_held 0 0
XH2P outb2 inb2 vsp_held vdd sky130_fd_pr__{{ copies.p.device }} W={{ copies.p.w }} L={{ copies.p.l }} m={{ copies.p.fingers }}
XH2N outb2 inb2 vsn_held 0 sky130_fd_pr__{{ copies.n.device }} W={{ copies.n.w }} L={{ copies.n.l }} m={{ copies.n.fingers }}
Lfb outb2 inb2 1e9
{%- endblock %}
{% block hold %}
* sources of the copy at xb's VSP and VSN
let settle_vsp_v = v(xb.vsp)
let settle_vsn_v = v(xb.vsn)
set settle_vsp_v = "$&settle_vsp_v"
set settle_vsn_v = "$&settle_vsn_v"
alter vheld_p dc=$&settle_vsp_v
alter vheld_n dc=$&settle_vsn_v
op
{% for name, probe in held_probes -%}
let {{ name }} = {{ probe }}
set {{ name }} = "$&{{ name }}"
{% endfor -%}
{% endblock %}
