* {{ header }}
.subckt unsized IN OUT VSS
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("n_w") }} L={{ nonesuch }}
.ends unsized
