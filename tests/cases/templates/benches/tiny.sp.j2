* {{ header }}
Vsupply vdd 0 {vdd}
Xdut in out 0 tiny
Cload out 0 {{ load_ff }}f
* {{ inputs.clock.osr }} cycles, {{ sizing.tiny.fingers }} fingers
.end
