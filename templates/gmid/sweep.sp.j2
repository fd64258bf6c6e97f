* {{ header }}
* DC sweep of VGS for every device, length, VDS and VSB of the tables, one corner

* gate, drains and bulks; the pfets see the same magnitudes with the signs turned
Vg gn 0 0
Egp gp 0 gn 0 -1
{% for vds in drains -%}
Vdn{{ loop.index0 }} dn{{ loop.index0 }} 0 {{ vds }}
Vdp{{ loop.index0 }} dp{{ loop.index0 }} 0 -{{ vds }}
{% endfor -%}
{% for vsb in bulks -%}
Vbn{{ loop.index0 }} bn{{ loop.index0 }} 0 -{{ vsb }}
Vbp{{ loop.index0 }} bp{{ loop.index0 }} 0 {{ vsb }}
{% endfor %}
{% for device in devices -%}
* {{ device.name }}, W = {{ device.width }} um
{% for instance in device.instances -%}
{{ instance.name }} d{{ device.side }}{{ instance.drain }} g{{ device.side }} 0 b{{ device.side }}{{ instance.bulk }} sky130_fd_pr__{{ device.name }} w={{ device.width }} l={{ instance.length }}
{% endfor %}
{% endfor -%}
.control
{% for line in saves -%}
save {{ line }}
{% endfor -%}
dc vg 0 {{ vgs_stop }} {{ vgs_step }}
set wr_singlescale
set wr_vecnames
option numdgt=7
{% for file in files -%}
wrdata {{ file.name }} {{ file.vectors }}
{% endfor -%}
echo "gmid_written = 1"
.endc
.end
