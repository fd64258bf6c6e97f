* {{ header }}
* vb, VB of sbamp at the corner with the 27 C code held, comes in the header from the cmp_vb deck, as
* idsm compares T22 with OUT2, which sits on VB
.param lsb={{ '{' }}{{ lsb_ratio }}*vdd{{ '}' }}
vsupply vdd 0 {vdd}

* strobe high for half a period less the gap, from the falling edge of phi2
* and RST, both in parts of the corner's VDD
vstrobe strobe1 0 dc 0 pulse(0 1 {{ delay_ns }}n {{ edge_ps }}p {{ edge_ps }}p {{ strobe_ns }}n {{ period_ns }}n)
bstrobe strobe 0 v=v(vdd)*v(strobe1)
vrst rst1 0 pwl({{ rst_pwl }})
brst rst 0 v=v(vdd)*v(rst1)

* INP - INN of one LSB of the corner's VDD: below, above, below, below with RST, below, around a
* common mode that vcmo moves from VB
vd d 0 dc 0 pwl({{ input_pwl }})
voff o 0 dc 0
vcmo cmo 0 dc 0
bp inp 0 v={vb} + v(cmo) + (v(d) * lsb + v(o))/2
bn inn 0 v={vb} + v(cmo) - (v(d) * lsb + v(o))/2
xc vdd 0 inp inn strobe rst dout cmp

* preamplifying pair at the decision point, tail on and drains held, with its differential drain
* current as a voltage, on a supply of its own
vnsupply nvdd 0 {vdd}
vnstrobe nstrobeb 0 0
vninp ninp 0 dc {vb} ac 1
vninn ninn 0 dc {vb}
xnt ntail nstrobeb nvdd nvdd sky130_fd_pr__{{ tail.device }} W={{ tail.w }} L={{ tail.l }}
xn1 nxn ninp ntail nvdd sky130_fd_pr__{{ pair.device }} W={{ pair.w }} L={{ pair.l }}
xn2 nxp ninn ntail nvdd sky130_fd_pr__{{ pair.device }} W={{ pair.w }} L={{ pair.l }}
vnxn nxn 0 dc 0
vnxp nxp 0 dc 0
hnp np 0 vnxn 1
hnn nn 0 vnxp 1

.control
* metastable point, strobe high and both inputs on VB
alter vstrobe dc=1
op
{% for name, probe in probes %}let {{ name }} = {{ probe }}
echo "{{ name }} = $&{{ name }}"
{% endfor %}alter vstrobe dc=0
let cmp_vdd = v(vdd)
echo "cmp_vdd = $&cmp_vdd"
let half_v = cmp_vdd / 2
set half = "$&half_v"
set vdd_v = "$&cmp_vdd"

* decisions and the hold
tran {{ step_ps }}p {{ stop_ns }}n 0 {{ step_ps }}p
meas tran cmp_fall_first trig v(strobe) val=$half rise=1 targ v(dout) val=$half fall=1
meas tran cmp_rise trig v(strobe) val=$half rise=2 targ v(dout) val=$half rise=1
meas tran cmp_fall trig v(strobe) val=$half rise=3 targ v(dout) val=$half fall=2
meas tran cmp_rst_v find v(dout) at={{ rst_check_ns }}n
meas tran cmp_release_v find v(dout) at={{ release_check_ns }}n
let cmp_split = abs(v(xc.outp) - v(xc.outn))
meas tran cmp_split_low when cmp_split={{ split_low }} cross=3
meas tran cmp_split_high when cmp_split={{ split_high }} cross=3
let cmp_inner = (v(xc.xp) + v(xc.xn)) / 2
meas tran cmp_inner_v find cmp_inner at=cmp_split_low
let cmp_output = (v(xc.outp) + v(xc.outn)) / 2
meas tran cmp_output_v find cmp_output at=cmp_split_low
meas tran cmp_idd avg i(vsupply) from={{ current_from_ns }}n to={{ current_to_ns }}n
let cmp_tau = (cmp_split_high - cmp_split_low) / ln({{ split_high }} / {{ split_low }})
let cmp_int = cmp_split_low - {{ second_edge_ns }}n
let cmp_idd_ua = -cmp_idd * 1e6
echo "cmp_tau = $&cmp_tau"
echo "cmp_int = $&cmp_int"
echo "cmp_idd_ua = $&cmp_idd_ua"
set window = "$&cmp_int"
set inner = "$&cmp_inner_v"

* input-referred noise of the pair over the integration window, from one conversion's rate up
alter vnxn dc=$inner
alter vnxp dc=$inner
noise v(np, nn) vninp dec {{ noise_points }} {{ noise_from_hz }} {{ noise_to_hz }}
* the spectrum, the plot before the integrated noise that the analysis leaves current
setplot previous
let window = (sin(pi * frequency * $window) / (pi * frequency * $window))^2
let density = inoise_spectrum^2 * window
let total = integ(density)
let cmp_noise_uv = sqrt(total[length(total) - 1]) * 1e6
echo "cmp_noise_uv = $&cmp_noise_uv"

* the rising and the falling decision again at the lowest and the highest common mode that idsm
* gives the input, from VB
{%- for name, volts in common_modes %}
alter vcmo dc={{ volts }}
tran {{ step_ps }}p {{ low_stop_ns }}n 0 {{ step_ps }}p
meas tran cmp_rise_{{ name }} trig v(strobe) val=$half rise=2 targ v(dout) val=$half rise=1
meas tran cmp_fall_{{ name }} trig v(strobe) val=$half rise=3 targ v(dout) val=$half fall=2
{%- endfor %}
alter vcmo dc=0

* offset, by bisection on the first decision after RST, where INP - INN is voff less one LSB
set low = -{{ offset_range_mv }}e-3
set high = {{ offset_range_mv }}e-3
repeat {{ offset_steps }}
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter voff dc=$middle
  tran {{ step_ps }}p {{ offset_stop_ns }}n 0 {{ step_ps }}p
  meas tran bisect find v(dout) at={{ offset_check_ns }}n
  if bisect > $half
    set high = $middle
  else
    set low = $middle
  end
end
let cmp_offset_mv = (($low + $high) / 2 - {{ lsb_ratio }} * $vdd_v) * 1e3
echo "cmp_offset_mv = $&cmp_offset_mv"
.endc
.end
