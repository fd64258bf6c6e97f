* {{ header }}
* capbank with each capacitor's plates on sources of their own and the dummies' VSS on another

{% for name in capacitors -%}
Vtop_{{ name }} top_{{ name }} 0 dc 0 ac 1
Vbottom_{{ name }} bottom_{{ name }} 0 dc 0
{% endfor -%}
Vvss vss 0 dc 0
xbank {% for name in capacitors %}top_{{ name }} bottom_{{ name }} {% endfor %}vss capbank

.control
* capacitance from each plate's admittance, the top plate's charge and what returns
ac lin 1 {{ frequency_hz }} {{ frequency_hz }}
let omega = 2 * pi * {{ frequency_hz }}
{% for name in capacitors -%}
let capbank_{{ name }}_f = -imag(i(vtop_{{ name }})) / omega
let capbank_{{ name }}_return_f = imag(i(vbottom_{{ name }})) / omega
print capbank_{{ name }}_f
print capbank_{{ name }}_return_f
{% endfor -%}
let capbank_vss_f = imag(i(vvss)) / omega
print capbank_vss_f
.endc
.end
