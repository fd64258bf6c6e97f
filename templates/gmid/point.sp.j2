* {{ header }}
* operating points of single devices, to set against the tables

{% for point in points -%}
* {{ point.device }} W = {{ point.width }} um, L = {{ point.length }} um
Vg{{ loop.index0 }} g{{ loop.index0 }} 0 {{ point.vg }}
Vd{{ loop.index0 }} d{{ loop.index0 }} 0 {{ point.vd }}
Vb{{ loop.index0 }} b{{ loop.index0 }} 0 {{ point.vb }}
{{ point.name }} d{{ loop.index0 }} g{{ loop.index0 }} 0 b{{ loop.index0 }} sky130_fd_pr__{{ point.device }} w={{ point.width }} l={{ point.length }}
{% endfor %}
.control
op
{% for point in points -%}
{% set outer = loop.index0 -%}
{% for parameter in parameters -%}
let p{{ outer }}_{{ parameter }} = @m.{{ point.name }}.msky130_fd_pr__{{ point.device }}[{{ parameter }}]
echo "p{{ outer }}_{{ parameter }} = $&p{{ outer }}_{{ parameter }}"
{% endfor -%}
{% endfor -%}
.endc
.end
