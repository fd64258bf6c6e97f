{#- value(name) gives a number for LVS and {name} for the optimiser, count(name) a number in both -#}
* {{ header }}
.subckt capbank C11T C11B C12T C12B C21T C21B C22T C22B CREFT CREFB VSS
{% for name, label in [("c11", "C11"), ("cref", "CREF"), ("c12", "C12"), ("c21", "C21"), ("c22", "C22")] %}
* {{ label }}, top plate first
{% for unit in range(count(name ~ "_units")) -%}
X{{ label }}_{{ unit }} {{ label }}T {{ label }}B sky130_fd_pr__cap_mim_m3_1 W={{ value("unit_w") }} L={{ value("unit_l") }}
{% endfor -%}
{% endfor %}
* dummies of the ring and the core's spare places, both plates on VSS
{% for unit in range(count("dummy_units")) -%}
XDUMMY_{{ unit }} VSS VSS sky130_fd_pr__cap_mim_m3_1 W={{ value("unit_w") }} L={{ value("unit_l") }}
{% endfor -%}
.ends capbank
