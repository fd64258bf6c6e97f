* {{ header }}
.param vcm={{ '{' }}{{ vcm_ratio }}*vdd{{ '}' }} lsb={{ lsb_v }}
vsupply vdd 0 {vdd}

* strobe high for half a period less the gap, from the falling edge of phi2
vstrobe strobe 0 dc 0 pulse(0 {vdd} {{ delay_ns }}n {{ edge_ps }}p {{ edge_ps }}p {{ strobe_ns }}n {{ period_ns }}n)
vrst rst 0 pwl({{ rst_pwl }})

* INP - INN of one LSB: below, above, below, below with RST, below
vd d 0 dc 0 pwl({{ input_pwl }})
voff o 0 dc 0
bp inp 0 v={vcm} + (v(d) + v(o))/2
bn inn 0 v={vcm} - (v(d) + v(o))/2
xc vdd 0 inp inn strobe rst dout cmp

* preamplifying pair at the decision point, drains held, with its differential drain current as a voltage
vnstrobe nstrobe 0 {vdd}
vninp ninp 0 dc {vcm} ac 1
vninn ninn 0 dc {vcm}
xnt ntail nstrobe 0 0 sky130_fd_pr__{{ tail.device }} W={{ tail.w }} L={{ tail.l }}
xn1 nxn ninp ntail 0 sky130_fd_pr__{{ pair.device }} W={{ pair.w }} L={{ pair.l }}
xn2 nxp ninn ntail 0 sky130_fd_pr__{{ pair.device }} W={{ pair.w }} L={{ pair.l }}
vnxn nxn 0 dc {vdd}
vnxp nxp 0 dc {vdd}
hnp np 0 vnxn 1
hnn nn 0 vnxp 1

.control
* metastable point, strobe high and both inputs on VCM
alter vstrobe dc={{ vdd_text }}
op
{% for name, probe in probes %}let {{ name }} = {{ probe }}
echo "{{ name }} = $&{{ name }}"
{% endfor %}alter vstrobe dc=0

* decisions and the hold
tran {{ step_ps }}p {{ stop_ns }}n 0 {{ step_ps }}p
meas tran cmp_fall_first trig v(strobe) val={{ half }} rise=1 targ v(dout) val={{ half }} fall=1
meas tran cmp_rise trig v(strobe) val={{ half }} rise=2 targ v(dout) val={{ half }} rise=1
meas tran cmp_fall trig v(strobe) val={{ half }} rise=3 targ v(dout) val={{ half }} fall=2
meas tran cmp_rst_v find v(dout) at={{ rst_check_ns }}n
meas tran cmp_release_v find v(dout) at={{ release_check_ns }}n
let cmp_split = abs(v(xc.outp) - v(xc.outn))
meas tran cmp_split_low when cmp_split={{ split_low }} cross=3
meas tran cmp_split_high when cmp_split={{ split_high }} cross=3
let cmp_inner = (v(xc.xp) + v(xc.xn)) / 2
meas tran cmp_inner_v find cmp_inner at=cmp_split_low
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
setplot noise1
let window = (sin(pi * frequency * $window) / (pi * frequency * $window))^2
let density = inoise_spectrum^2 * window
let total = integ(density)
let cmp_noise_uv = sqrt(total[length(total) - 1]) * 1e6
echo "cmp_noise_uv = $&cmp_noise_uv"

* offset, by bisection on the first decision after RST, where INP - INN is voff less one LSB
set low = -{{ offset_range_mv }}e-3
set high = {{ offset_range_mv }}e-3
repeat {{ offset_steps }}
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter voff dc=$middle
  tran {{ step_ps }}p {{ offset_stop_ns }}n 0 {{ step_ps }}p
  meas tran bisect find v(dout) at={{ offset_check_ns }}n
  if bisect > {{ half }}
    set high = $middle
  else
    set low = $middle
  end
end
let cmp_offset_mv = (($low + $high) / 2 - {{ lsb_v }}) * 1e3
echo "cmp_offset_mv = $&cmp_offset_mv"
.endc
.end
