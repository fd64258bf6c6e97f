* Two kit inverters summed into one output, so that its gain has a hump at each inverter's threshold
Vsupply vdd 0 {vdd}
Vin in 0 dc {{ low_v }}

* the first inverter, whose hump holds the rest point
XPA oa in vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4
XNA oa in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4

* the second inverter, whose threshold lies tens of mV away
XPB ob in vdd vdd sky130_fd_pr__pfet_01v8 W={{ second_p_w }} L=4
XNB ob in 0 0 sky130_fd_pr__nfet_01v8 W={{ second_n_w }} L=4

* Both outputs at half weight, shifted so that the output passes the input in the first hump. The
* output then runs past the rails, which the sum allows.
Bout out 0 V=0.5*(v(oa)+v(ob))+{{ shift_v }}

.control
option reltol=1e-4 abstol=1e-12 vntol=1e-6
{% from "templates/benches/swing_sweeps.j2" import sweeps -%}
{{ sweeps("vin", "in", "out", low_v, high_v, coarse_mv, step_mv, margin_mv, gain_min_db) }}
.endc
.end
