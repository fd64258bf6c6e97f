* {{ header }}
* idsm converting {{ levels | length }} inputs back to back at {{ period_ns }} ns, with the code that the trim search picks at 27 C held

* supplies
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Btsense tsense 0 V=temper

* trim sources, switched by the search
{% for bit in range(bits) -%}
VTP{{ bit }} tp{{ bit }} 0 0
{% endfor -%}
{% for bit in range(bits) -%}
VTN{{ bit }} tn{{ bit }} 0 0
{% endfor %}
* CLK high first, so that the operating point is phi1 with RST held, the trim search's static state
Vclk clk1 0 pulse(1 0 {{ half_ns }}n {{ edge_ps }}p {{ edge_ps }}p {{ low_ns }}n {{ period_ns }}n)
Bclk clk 0 V=v(vdd)*v(clk1)

* RST over the first reset periods and for one period before each later conversion
Vrst rst1 0 pwl({{ reset_pwl }})
Brst rst 0 V=v(vdd)*v(rst1)

* VIN as a fraction of VREFP - VREFN, which the operating point at the held code gives
Vlevel level 0 pwl({{ level_pwl }})
Vspanp spanp 0 0
Vspann spann 0 0
Bvin vin 0 V=v(spann)+v(level)*(v(spanp)-v(spann))

xdut vdd vdda 0 vin clk rst {{ trim_ports }} dout idsm

* The reference taps and sbamp's bias nodes at their ratios of VDD as the starting guess of every
* operating point, so that the transient's own point converges to the one whose span the inputs are
* set from, and every point of the trim search to the amplifier's running state.
.nodeset {% for net, ratio in taps %}v(xdut.{{ net }})={{ '{' }}{{ ratio }}*vdd{{ '}' }} {% endfor %}

.control
* Every operating point goes straight to gmin stepping. With the extracted sbamp, Newton's first
* iteration at code 204 at tt 27 C settled on a point with the ladder's string at 1e15 V and -2.8 mA
* from VDDA, and the trim search went on from it.
option noopiter
{{ trim_loop }}
option {{ tolerances }}

* the span of the inputs at the held code
op
let vrefp_v = v(xdut.vrefp)
let vrefn_v = v(xdut.vrefn)
let vcm_v = v(xdut.vcm)
let vcs_v = v(xdut.vcs)
let vb_v = v(xdut.xamp.vb)
echo "vb_v = $&vb_v"
echo "vrefp_v = $&vrefp_v"
echo "vrefn_v = $&vrefn_v"
echo "vcm_v = $&vcm_v"
echo "vcs_v = $&vcs_v"
alter vspanp dc=$&vrefp_v
alter vspann dc=$&vrefn_v

* only DOUT, the probed nets and the phases are kept
save {{ saved | join(" ") }} i(vdd) i(vdda)
tran {{ step_ns }}n {{ stop_ns }}n 0 {{ step_ns }}n

* phases inside idsm in period {{ phase_period }}, from the earlier device of each switch to turn on or the later to turn off,
* and the comparator's window, from the strobe to phi2d starting to open, where the comparator resets
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * {{ switch_low }}
let high = v(vdd)[0] * {{ switch_high }}
{%- for net in phases %}
meas tran {{ net }}_off when v(xdut.{{ net }})=low fall=1 td={{ phase_from_ns }}n
meas tran {{ net }}_boff when v(xdut.{{ net }}b)=high rise=1 td={{ phase_from_ns }}n
meas tran {{ net }}_start when v(xdut.{{ net }})=high fall=1 td={{ phase_from_ns }}n
meas tran {{ net }}_bstart when v(xdut.{{ net }}b)=low rise=1 td={{ phase_from_ns }}n
meas tran {{ net }}_on when v(xdut.{{ net }})=low rise=1 td={{ phase_from_ns }}n
meas tran {{ net }}_bon when v(xdut.{{ net }}b)=high fall=1 td={{ phase_from_ns }}n
{%- endfor %}
meas tran strobe when v(xdut.strobe)=half rise=1 td={{ phase_from_ns }}n
let gap12_ns = (min(phi2_on, phi2_bon) - max(max(phi1_off, phi1_boff), max(phi1e_off, phi1e_boff))) * 1e9
let gap21_ns = (min(min(phi1_on, phi1_bon), min(phi1e_on, phi1e_bon)) - max(max(max(phi2_off, phi2_boff), max(phi2d_off, phi2d_boff)), max(phi2dd_off, phi2dd_boff))) * 1e9
let lead1e_ns = (min(phi1_start, phi1_bstart) - max(phi1e_off, phi1e_boff)) * 1e9
let lag2d_ns = (min(phi2d_start, phi2d_bstart) - max(phi2_off, phi2_boff)) * 1e9
let lag2dd_ns = (min(phi2dd_start, phi2dd_bstart) - max(phi2d_off, phi2d_boff)) * 1e9
let strobe_2d_ns = (min(phi2d_start, phi2d_bstart) - strobe) * 1e9
{%- for name in ("gap12_ns", "gap21_ns", "lead1e_ns", "lag2d_ns", "lag2dd_ns", "strobe_2d_ns") %}
echo "{{ name }} = $&{{ name }}"
{%- endfor %}

* supply currents over the conversions
meas tran idd avg i(vdd) from={{ convert_from_ns }}n to={{ stop_ns }}n
meas tran idda avg i(vdda) from={{ convert_from_ns }}n to={{ stop_ns }}n
let idd_ua = -idd * 1e6
let idda_ua = -idda * 1e6
echo "idd_ua = $&idd_ua"
echo "idda_ua = $&idda_ua"

* samples for the bits and the states, on the step's own grid
linearize {{ sampled | join(" ") }}
wrdata samples.txt {{ sampled | join(" ") }}
echo "samples = 1"
.endc
.end
