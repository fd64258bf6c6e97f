* {{ header }}
* the ladder's string currents and taps at the operating point, then each tap's capacitance from an AC current into it

Vsupply vdd 0 {vdd}
Xladder vdd 0 vrefp vcm vrefn vcs ladder
{% for tap in taps -%}
I{{ tap }} 0 {{ tap }} dc 0 ac 0
{% endfor %}
.control
op
* Both strings hang on the one VDD port, so each string's current is read in the head of its first unit.
let main_ua = @r.xladder.xr0.rend1[i] * 1e6
echo "main_ua = $&main_ua"
let vcs_ua = @r.xladder.xs0.rend1[i] * 1e6
echo "vcs_ua = $&vcs_ua"
{% for tap in taps -%}
let {{ tap }}_v = v({{ tap }})
echo "{{ tap }}_v = $&{{ tap }}_v"
{% endfor %}
{% for tap in taps -%}
alter @i{{ tap }}[acmag] = 1
ac lin 1 {{ frequency }} {{ frequency }}
let decap = imag(1 / v({{ tap }})) / (2 * pi * {{ frequency }})
echo "{{ tap }}_decap_f = $&decap"
alter @i{{ tap }}[acmag] = 0
{% endfor -%}
.endc
.end
