* {{ header }}
* the driver pair of one transmission gate, clocked at fs through an inverter of its own, on a supply of its own

.param vcm={vdd*{{ vcm_ratio }}}
Vcm cm 0 {vcm}
Vsupply supply 0 {vdd}
Vclock clock 0 pulse(0 {vdd} {{ edge }} {{ edge }} {{ edge }} {{ high }} {{ period }})
XD0P clockb clock supply supply sky130_fd_pr__pfet_01v8 w={{ logic_p_w }} l={{ logic_l }}
XD0N clockb clock 0 0 sky130_fd_pr__nfet_01v8 w={{ logic_n_w }} l={{ logic_l }}

Vdriver driver 0 {vdd}
XD1P enb clockb driver driver sky130_fd_pr__pfet_01v8 w={{ logic_p_w }} l={{ logic_l }}
XD1N enb clockb 0 0 sky130_fd_pr__nfet_01v8 w={{ logic_n_w }} l={{ logic_l }}
XD2P en enb driver driver sky130_fd_pr__pfet_01v8 w={{ logic_p_w }} l={{ logic_l }}
XD2N en enb 0 0 sky130_fd_pr__nfet_01v8 w={{ logic_n_w }} l={{ logic_l }}
XGN cm en cm 0 sky130_fd_pr__nfet_01v8 w={{ switch_n_w }} l={{ switch_l }}
XGP cm enb cm supply sky130_fd_pr__pfet_01v8 w={{ switch_p_w }} l={{ switch_l }}

.control
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran driver_charge integ i(vdriver) from={{ start }} to={{ stop }}
let driver_ua = -driver_charge / ({{ stop }} - {{ start }}) * 1e6
echo "driver_ua = $&driver_ua"
.endc
.end
