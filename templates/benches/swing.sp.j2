* {{ header }}
* DC transfer of INV2 in a third sbamp with the code held, for its gain against the output level

* supplies and bias
Vsupply vdd 0 {vdd}
Vdda_a vdda_a 0 {vdd}
Vdda_b vdda_b 0 {vdd}
Vdda_c vdda_c 0 {vdd}
Ecm vcm 0 vdd 0 {{ vcm_ratio }}
Btsense tsense 0 V=temper

* trim sources, switched by the search
{% for bit in range(bits) -%}
VTP{{ bit }} tp{{ bit }} 0 0
{% endfor -%}
{% for bit in range(bits) -%}
VTN{{ bit }} tn{{ bit }} 0 0
{% endfor %}
* INV1 amplifies (phi2 high), DC loop closed through Lfa
xa vdda_a 0 vcm 0 vdd vdd 0 {{ trim_ports }} ina1 outa1 ina2 outa2 sbamp
Lfa outa1 ina1 1e9
CLa outa1 0 {{ load_ff }}f

* INV2 amplifies (phi1 high), the static state of the trim search
xb vdda_b 0 vcm vdd 0 0 vdd {{ trim_ports }} inb1 outb1 inb2 outb2 sbamp
Lfb outb2 inb2 1e9
CLb outb2 0 {{ load_ff }}f

* INV2 of xc driven open loop on its own supply, with the same code
xc vdda_c 0 vcm vdd 0 0 vdd {{ trim_ports }} inc1 outc1 inc2 outc2 sbamp
Vin inc2 0 dc {vdd*{{ vcm_ratio }}}
CLc outc2 0 {{ load_ff }}f

.control
{{ trim_loop }}
* transfer at the corner with the code held
option {{ tolerances }}
{%- macro dump(part) %}
let gain_db = db(abs(deriv(v(outc2))) + 1e-6)
let index = 0
while index lt length(v(outc2))
  let point_in = v(inc2)[index]
  let point_out = v(outc2)[index]
  let point_db = gain_db[index]
  echo "swing_{{ part }}_in_v = $&point_in"
  echo "swing_{{ part }}_out_v = $&point_out"
  echo "swing_{{ part }}_db = $&point_db"
  let index = index + 1
end
{%- endmacro %}
* In HSPICE compatibility ngspice runs a whole operating point at every step of a DC sweep, about
* 0.1 s here. So steps of {{ coarse_mv }} mV cover VCM +-{{ span_mv }} mV, which takes OUT2 from above
* 1.5 V to under 0.1 V at every corner, and steps of {{ step_mv }} mV run only where the output passes
* its input and where the gain first falls under {{ gain_min_db }} dB on either side of that point.
* The fine sweep of the rest point reaches the steps either side of the greatest gain as well.
* Every point lies on the grid of a {{ step_mv }} mV sweep over the whole span.
let sweep_low = {{ low_ratio }} * $corner_vdd
let sweep_high = {{ high_ratio }} * $corner_vdd
dc vin $&sweep_low $&sweep_high {{ coarse_mv }}m
{{- dump("coarse") }}
let count = length(v(outc2))

* the first step whose output lies under its input
let rest = 0
while rest lt count
  if v(outc2)[rest] lt v(inc2)[rest]
    break
  end
  let rest = rest + 1
end

* the step of greatest gain
let peak = 0
let index = 1
while index lt count
  if gain_db[index] gt gain_db[peak]
    let peak = index
  end
  let index = index + 1
end

* from the rest point outward, the first step on each side whose gain is under the minimum
let upper = rest - 1
while upper ge 0
  if gain_db[upper] lt {{ gain_min_db }}
    break
  end
  let upper = upper - 1
end
let lower = rest
while lower lt count
  if gain_db[lower] lt {{ gain_min_db }}
    break
  end
  let lower = lower + 1
end

* The fine sweeps need a bracket on each side. Where one is missing the coarse sweep alone is
* printed, and the reading says which side lacks it.
if (rest gt 0) and (upper ge 0) and (lower lt count)
  let first = rest - 1
  if peak - 1 lt first
    let first = peak - 1
  end
  if first lt 0
    let first = 0
  end
  let last = rest
  if peak + 1 gt last
    let last = peak + 1
  end
  if last ge count
    let last = count - 1
  end
  let window_from = v(inc2)[first]
  let window_to = v(inc2)[last]
  set rest_from = "$&window_from"
  set rest_to = "$&window_to"
  let window_from = v(inc2)[upper] - {{ margin_mv }}e-3
  let window_to = v(inc2)[upper + 1] + {{ margin_mv }}e-3
  set upper_from = "$&window_from"
  set upper_to = "$&window_to"
  let window_from = v(inc2)[lower - 1] - {{ margin_mv }}e-3
  let window_to = v(inc2)[lower] + {{ margin_mv }}e-3
  set lower_from = "$&window_from"
  set lower_to = "$&window_to"
  dc vin $rest_from $rest_to {{ step_mv }}m
{{- dump("rest") | indent(2) }}
  dc vin $upper_from $upper_to {{ step_mv }}m
{{- dump("upper") | indent(2) }}
  dc vin $lower_from $lower_to {{ step_mv }}m
{{- dump("lower") | indent(2) }}
end
.endc
.end
