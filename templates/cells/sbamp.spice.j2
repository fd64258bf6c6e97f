{#- value(name) gives a number for LVS and {name} for the optimiser -#}
* {{ header }}
.subckt sbamp VDDA VSS VCM PHI1 PHI1B PHI2 PHI2B{% for k in range(bits) %} TP{{ k }}{% endfor %}{% for k in range(bits) %} TN{{ k }}{% endfor %} IN1 OUT1 IN2 OUT2

* inverters, INV1 and INV2
XM1P OUT1 IN1 VSP VDDA sky130_fd_pr__{{ value("inv_p_device") }} W={{ value("inv_p_w") }} L={{ value("inv_p_l") }} m={{ value("inv_p_fingers") }}
XM1N OUT1 IN1 VSN VSS sky130_fd_pr__{{ value("inv_n_device") }} W={{ value("inv_n_w") }} L={{ value("inv_n_l") }} m={{ value("inv_n_fingers") }}
XM2P OUT2 IN2 VSP VDDA sky130_fd_pr__{{ value("inv_p_device") }} W={{ value("inv_p_w") }} L={{ value("inv_p_l") }} m={{ value("inv_p_fingers") }}
XM2N OUT2 IN2 VSN VSS sky130_fd_pr__{{ value("inv_n_device") }} W={{ value("inv_n_w") }} L={{ value("inv_n_l") }} m={{ value("inv_n_fingers") }}

* MP and MN legs, base units
XMP VSP VB VDDA VDDA sky130_fd_pr__{{ value("leg_p_device") }} W={{ value("leg_p_w") }} L={{ value("leg_p_l") }} m={{ value("leg_base") }}
XMN VSN VB VSS VSS sky130_fd_pr__{{ value("leg_n_device") }} W={{ value("leg_n_w") }} L={{ value("leg_n_l") }} m={{ value("leg_base") }}
{% for k in range(bits) %}
* trim bit {{ k }}, weight {{ 2 ** k }}
XMPS{{ k }} VSP GP{{ k }} VDDA VDDA sky130_fd_pr__{{ value("leg_p_device") }} W={{ value("leg_p_w") }} L={{ value("leg_p_l") }} m={{ 2 ** k }}
XMNS{{ k }} VSN GN{{ k }} VSS VSS sky130_fd_pr__{{ value("leg_n_device") }} W={{ value("leg_n_w") }} L={{ value("leg_n_l") }} m={{ 2 ** k }}
XIPP{{ k }} TPB{{ k }} TP{{ k }} VDDA VDDA sky130_fd_pr__pfet_01v8 W={{ value("logic_p_w") }} L={{ value("logic_l") }}
XIPN{{ k }} TPB{{ k }} TP{{ k }} VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("logic_n_w") }} L={{ value("logic_l") }}
XINP{{ k }} TNB{{ k }} TN{{ k }} VDDA VDDA sky130_fd_pr__pfet_01v8 W={{ value("logic_p_w") }} L={{ value("logic_l") }}
XINN{{ k }} TNB{{ k }} TN{{ k }} VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("logic_n_w") }} L={{ value("logic_l") }}
XSPN{{ k }} VB TP{{ k }} GP{{ k }} VSS sky130_fd_pr__nfet_01v8 W={{ value("switch_n_w") }} L={{ value("switch_l") }}
XSPP{{ k }} VB TPB{{ k }} GP{{ k }} VDDA sky130_fd_pr__pfet_01v8 W={{ value("switch_p_w") }} L={{ value("switch_l") }}
XTP{{ k }} GP{{ k }} TP{{ k }} VDDA VDDA sky130_fd_pr__pfet_01v8 W={{ value("logic_p_w") }} L={{ value("logic_l") }}
XSNN{{ k }} VB TN{{ k }} GN{{ k }} VSS sky130_fd_pr__nfet_01v8 W={{ value("switch_n_w") }} L={{ value("switch_l") }}
XSNP{{ k }} VB TNB{{ k }} GN{{ k }} VDDA sky130_fd_pr__pfet_01v8 W={{ value("switch_p_w") }} L={{ value("switch_l") }}
XTN{{ k }} GN{{ k }} TNB{{ k }} VSS VSS sky130_fd_pr__nfet_01v8 W={{ value("logic_n_w") }} L={{ value("logic_l") }}
{% endfor %}
* role switches: in phi1 INV1 sets the bias and INV2 amplifies, in phi2 the reverse
XR1IN IN1 PHI1 VCM VSS sky130_fd_pr__nfet_01v8 W={{ value("switch_n_w") }} L={{ value("switch_l") }}
XR1IP IN1 PHI1B VCM VDDA sky130_fd_pr__pfet_01v8 W={{ value("switch_p_w") }} L={{ value("switch_l") }}
XR1ON OUT1 PHI1 VB VSS sky130_fd_pr__nfet_01v8 W={{ value("switch_n_w") }} L={{ value("switch_l") }}
XR1OP OUT1 PHI1B VB VDDA sky130_fd_pr__pfet_01v8 W={{ value("switch_p_w") }} L={{ value("switch_l") }}
XR2IN IN2 PHI2 VCM VSS sky130_fd_pr__nfet_01v8 W={{ value("switch_n_w") }} L={{ value("switch_l") }}
XR2IP IN2 PHI2B VCM VDDA sky130_fd_pr__pfet_01v8 W={{ value("switch_p_w") }} L={{ value("switch_l") }}
XR2ON OUT2 PHI2 VB VSS sky130_fd_pr__nfet_01v8 W={{ value("switch_n_w") }} L={{ value("switch_l") }}
XR2OP OUT2 PHI2B VB VDDA sky130_fd_pr__pfet_01v8 W={{ value("switch_p_w") }} L={{ value("switch_l") }}
.ends sbamp
