{#- The swing deck's coarse and fine DC sweeps of one source, shared with the test case of a gain that dips and recovers -#}
{% macro dump(part, input, output) %}
let gain_db = db(abs(deriv(v({{ output }}))) + 1e-6)
let index = 0
while index lt length(v({{ output }}))
  let point_in = v({{ input }})[index]
  let point_out = v({{ output }})[index]
  let point_db = gain_db[index]
  echo "swing_{{ part }}_in_v = $&point_in"
  echo "swing_{{ part }}_out_v = $&point_out"
  echo "swing_{{ part }}_db = $&point_db"
  let index = index + 1
end
{%- endmacro %}

{%- macro sweeps(source, input, output, low, high, coarse_mv, step_mv, margin_mv, gain_min_db) -%}
dc {{ source }} {{ low }} {{ high }} {{ coarse_mv }}m
{{- dump("coarse", input, output) }}
let count = length(v({{ output }}))

* the first step whose output lies under its input
let rest = 0
while rest lt count
  if v({{ output }})[rest] lt v({{ input }})[rest]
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
  let window_from = v({{ input }})[first]
  let window_to = v({{ input }})[last]
  set rest_from = "$&window_from"
  set rest_to = "$&window_to"
  let window_from = v({{ input }})[upper] - {{ margin_mv }}e-3
  let window_to = v({{ input }})[upper + 1] + {{ margin_mv }}e-3
  set upper_from = "$&window_from"
  set upper_to = "$&window_to"
  let window_from = v({{ input }})[lower - 1] - {{ margin_mv }}e-3
  let window_to = v({{ input }})[lower] + {{ margin_mv }}e-3
  set lower_from = "$&window_from"
  set lower_to = "$&window_to"
{%- for part in ("rest", "upper", "lower") %}
  dc {{ source }} ${{ part }}_from ${{ part }}_to {{ step_mv }}m
{{- dump(part, input, output) | indent(2) }}
{%- endfor %}
end
{%- endmacro %}
