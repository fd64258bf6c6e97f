* {{ header }}
.subckt cmp VDD VSS INP INN STROBE RST DOUT

* STROBEB, low while the latch decides
XSI STROBEB STROBE VDD VDD sky130_fd_pr__pfet_01v8 W={{ value("logic_p_w") }} L={{ value("logic_l") }}
XSJ STROBEB STROBE VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("logic_n_w") }} L={{ value("logic_l") }}

* pfet input pair and tail, for an input near VSS
XM1 XN INP TAIL VDD sky130_fd_pr__{{ value("input_p_device") }} W={{ value("input_p_w") }} L={{ value("input_p_l") }}
XM2 XP INN TAIL VDD sky130_fd_pr__{{ value("input_p_device") }} W={{ value("input_p_w") }} L={{ value("input_p_l") }}
XM0 TAIL STROBEB VDD VDD sky130_fd_pr__{{ value("tail_p_device") }} W={{ value("tail_p_w") }} L={{ value("tail_p_l") }}

* cross-coupled latch, OUTP rises when INP is above INN
XM3 OUTN OUTP XN VDD sky130_fd_pr__{{ value("latch_p_device") }} W={{ value("latch_p_w") }} L={{ value("latch_p_l") }}
XM4 OUTP OUTN XP VDD sky130_fd_pr__{{ value("latch_p_device") }} W={{ value("latch_p_w") }} L={{ value("latch_p_l") }}
XM5 OUTN OUTP VSS VSS sky130_fd_pr__{{ value("latch_n_device") }} W={{ value("latch_n_w") }} L={{ value("latch_n_l") }}
XM6 OUTP OUTN VSS VSS sky130_fd_pr__{{ value("latch_n_device") }} W={{ value("latch_n_w") }} L={{ value("latch_n_l") }}

* discharge to VSS while STROBE is low
XM7 OUTN STROBEB VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("reset_n_w") }} L={{ value("logic_l") }}
XM8 OUTP STROBEB VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("reset_n_w") }} L={{ value("logic_l") }}
XM9 XN STROBEB VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("reset_n_w") }} L={{ value("logic_l") }}
XM10 XP STROBEB VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("reset_n_w") }} L={{ value("logic_l") }}

* two inverters behind each latch output
* They give both latch outputs the same load whatever the hold's state, which would otherwise
* favour the last decision, and turn the rising output into a set.
XSPP SPB OUTP VDD VDD sky130_fd_pr__pfet_01v8 W={{ value("logic_p_w") }} L={{ value("logic_l") }}
XSPN SPB OUTP VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("logic_n_w") }} L={{ value("logic_l") }}
XSNP SNB OUTN VDD VDD sky130_fd_pr__pfet_01v8 W={{ value("logic_p_w") }} L={{ value("logic_l") }}
XSNN SNB OUTN VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("logic_n_w") }} L={{ value("logic_l") }}
XTPP SETN SPB VDD VDD sky130_fd_pr__pfet_01v8 W={{ value("logic_p_w") }} L={{ value("logic_l") }}
XTPN SETN SPB VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("logic_n_w") }} L={{ value("logic_l") }}
XTNP SETP SNB VDD VDD sky130_fd_pr__pfet_01v8 W={{ value("logic_p_w") }} L={{ value("logic_l") }}
XTNN SETP SNB VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("logic_n_w") }} L={{ value("logic_l") }}

* SR hold, QB = NOR(SETN, Q, RST) and Q = NOR(SETP, QB), so RST forces DOUT high
XBP1 BS1 RST VDD VDD sky130_fd_pr__pfet_01v8 W={{ value("logic_p_w") }} L={{ value("logic_l") }}
XBP2 BS2 Q BS1 VDD sky130_fd_pr__pfet_01v8 W={{ value("logic_p_w") }} L={{ value("logic_l") }}
XBP3 QB SETN BS2 VDD sky130_fd_pr__pfet_01v8 W={{ value("logic_p_w") }} L={{ value("logic_l") }}
XBN1 QB SETN VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("logic_n_w") }} L={{ value("logic_l") }}
XBN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("logic_n_w") }} L={{ value("logic_l") }}
XBN3 QB RST VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("logic_n_w") }} L={{ value("logic_l") }}
XQP1 QS1 QB VDD VDD sky130_fd_pr__pfet_01v8 W={{ value("logic_p_w") }} L={{ value("logic_l") }}
XQP2 Q SETP QS1 VDD sky130_fd_pr__pfet_01v8 W={{ value("logic_p_w") }} L={{ value("logic_l") }}
XQN1 Q SETP VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("logic_n_w") }} L={{ value("logic_l") }}
XQN2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("logic_n_w") }} L={{ value("logic_l") }}

* DOUT buffer
XDP DOUT QB VDD VDD sky130_fd_pr__pfet_01v8 W={{ value("logic_p_w") }} L={{ value("logic_l") }}
XDN DOUT QB VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("logic_n_w") }} L={{ value("logic_l") }}
.ends cmp
