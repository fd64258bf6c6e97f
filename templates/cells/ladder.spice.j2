* {{ header }}
.subckt ladder VDD VSS VREFP VCM VREFN
{%- set units = count("res_units") %}
{%- set taps = {} %}
{%- for name in ("vrefp", "vcm", "vrefn") %}
{%- set _ = taps.update({units - (size("bias." ~ name ~ "_ratio") * units) | round | int: name | upper}) %}
{%- endfor %}

* {{ units }} equal units from VDD to VSS, each tap on a joint
{% for unit in range(units) -%}
{% set top = "VDD" if unit == 0 else taps.get(unit, "J" ~ unit) -%}
{% set bottom = "VSS" if unit == units - 1 else taps.get(unit + 1, "J" ~ (unit + 1)) -%}
XR{{ unit }} {{ top }} {{ bottom }} VSS sky130_fd_pr__res_xhigh_po W={{ value("res_w") }} L={{ value("res_l") }}
{% endfor %}
* decoupling, top plate on the tap
XCP VREFP VSS sky130_fd_pr__cap_mim_m3_1 W={{ value("decap_w") }} L={{ value("decap_l") }}
XCC VCM VSS sky130_fd_pr__cap_mim_m3_1 W={{ value("decap_w") }} L={{ value("decap_l") }}
XCN VREFN VSS sky130_fd_pr__cap_mim_m3_1 W={{ value("decap_w") }} L={{ value("decap_l") }}
.ends ladder
