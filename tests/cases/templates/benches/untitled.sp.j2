Vsupply vdd 0 {vdd}
* {{ header }}
.end
