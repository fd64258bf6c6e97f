* {{ header }}
* tgate on-resistance over the signal range and the charge that each device injects as it opens

Vsupply vdd 0 {vdd}

* on-resistance: A at a ratio of VDD, B 1 mV above it
Vratio ratio 0 {{ vcm_ratio }}
Ea ra 0 ratio 0 {vdd}
Eb rbp 0 ra 0 1
Vprobe rb rbp 1m
xr ra rb vdd 0 vdd 0 tgate

* injected charge: both sides held at one level, EN falls and later ENB rises
Vqratio qratio 0 {{ vcm_ratio }}
Eqa qa 0 qratio 0 {vdd}
Eqb qbp 0 qa 0 1
Vqb qb qbp 0
Ven en 0 pulse({vdd} 0 {{ n_edge_ns }}n {{ edge_ps }}p {{ edge_ps }}p 1 2)
Venb enb 0 pulse(0 {vdd} {{ p_edge_ns }}n {{ edge_ps }}p {{ edge_ps }}p 1 2)
xq qa qb en enb vdd 0 tgate

.control
option {{ tolerances }}

* operating point at VCM, for the hand figures
op
{% for name, probe in probes -%}
let {{ name }} = {{ probe }}
echo "{{ name }} = $&{{ name }}"
{% endfor %}
* on-resistance at every point of the range
dc vratio {{ low_ratio }} {{ high_ratio }} {{ ratio_step }}
let ron = -1m / i(vprobe)
{% for ratio in ron_ratios -%}
meas dc ron_{{ loop.index0 }} find ron at={{ ratio }}
{% endfor %}
* charge of each device, at each level
{% for ratio in charge_ratios -%}
alter vqratio dc = {{ ratio }}
tran {{ step_ps }}p {{ stop_ns }}n
meas tran charge_n_{{ loop.index0 }} integ i(vqb) from={{ n_from_ns }}n to={{ p_from_ns }}n
meas tran charge_p_{{ loop.index0 }} integ i(vqb) from={{ p_from_ns }}n to={{ stop_ns }}n
{% endfor -%}
.endc
.end
