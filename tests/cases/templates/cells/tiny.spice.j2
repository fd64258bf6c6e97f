* {{ header }}
.subckt tiny IN OUT VSS{% for k in range(bits) %} T{{ k }}{% endfor %}
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("n_w") }} L={{ value("n_l") }} m={{ value("fingers") }}
R1 OUT VSS {{ value("load.r") }}
.ends tiny
