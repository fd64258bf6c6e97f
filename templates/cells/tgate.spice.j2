{#- value(name) gives a number for LVS and {name} for the optimiser -#}
* {{ header }}
.subckt tgate A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__{{ value("n_device") }} W={{ value("n_w") }} L={{ value("n_l") }}
XMP A ENB B VDD sky130_fd_pr__{{ value("p_device") }} W={{ value("p_w") }} L={{ value("p_l") }}
.ends tgate
