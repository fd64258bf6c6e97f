* {{ header }}
.subckt cmp VDD VSS INP INN STROBE RST DOUT

* input pair and tail
XM1 XN INP TAIL VSS sky130_fd_pr__{{ value("input_n_device") }} W={{ value("input_n_w") }} L={{ value("input_n_l") }}
XM2 XP INN TAIL VSS sky130_fd_pr__{{ value("input_n_device") }} W={{ value("input_n_w") }} L={{ value("input_n_l") }}
XM0 TAIL STROBE VSS VSS sky130_fd_pr__{{ value("tail_n_device") }} W={{ value("tail_n_w") }} L={{ value("tail_n_l") }}

* cross-coupled latch, OUTN falls when INP is above INN
XM3 OUTN OUTP XN VSS sky130_fd_pr__{{ value("latch_n_device") }} W={{ value("latch_n_w") }} L={{ value("latch_n_l") }}
XM4 OUTP OUTN XP VSS sky130_fd_pr__{{ value("latch_n_device") }} W={{ value("latch_n_w") }} L={{ value("latch_n_l") }}
XM5 OUTN OUTP VDD VDD sky130_fd_pr__{{ value("latch_p_device") }} W={{ value("latch_p_w") }} L={{ value("latch_p_l") }}
XM6 OUTP OUTN VDD VDD sky130_fd_pr__{{ value("latch_p_device") }} W={{ value("latch_p_w") }} L={{ value("latch_p_l") }}

* precharge while STROBE is low
XM7 OUTN STROBE VDD VDD sky130_fd_pr__pfet_01v8 W={{ value("reset_p_w") }} L={{ value("logic_l") }}
XM8 OUTP STROBE VDD VDD sky130_fd_pr__pfet_01v8 W={{ value("reset_p_w") }} L={{ value("logic_l") }}
XM9 XN STROBE VDD VDD sky130_fd_pr__pfet_01v8 W={{ value("reset_p_w") }} L={{ value("logic_l") }}
XM10 XP STROBE VDD VDD sky130_fd_pr__pfet_01v8 W={{ value("reset_p_w") }} L={{ value("logic_l") }}

* output inverters
* They give both latch outputs the same load whatever the hold's state, which would otherwise
* favour the last decision.
XSPP SETP OUTP VDD VDD sky130_fd_pr__pfet_01v8 W={{ value("logic_p_w") }} L={{ value("logic_l") }}
XSPN SETP OUTP VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("logic_n_w") }} L={{ value("logic_l") }}
XSNP SETN OUTN VDD VDD sky130_fd_pr__pfet_01v8 W={{ value("logic_p_w") }} L={{ value("logic_l") }}
XSNN SETN OUTN VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("logic_n_w") }} L={{ value("logic_l") }}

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
