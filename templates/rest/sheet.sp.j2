* {{ header }}
* res_xhigh_po at the ladder's width and two lengths, at a low voltage, for its resistance per um and its ends

{% for length in lengths -%}
Vsheet{{ loop.index0 }} sheet{{ loop.index0 }} 0 {{ volts }}
XR{{ loop.index0 }} sheet{{ loop.index0 }} 0 0 sky130_fd_pr__res_xhigh_po w={{ width }} l={{ length }}
{% endfor %}
.control
op
{% for length in lengths -%}
let sheet_ohm = {{ volts }} / -i(vsheet{{ loop.index0 }})
echo "sheet_ohm_{{ loop.index0 }} = $&sheet_ohm"
{% endfor -%}
.endc
.end
