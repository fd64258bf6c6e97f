* {{ header }}
.subckt ladder VDD VSS VREFP VCM VREFN VCS
{%- set units = count("res_units") %}
{%- set taps = {} %}
{%- for name in ("vrefp", "vcm", "vrefn") %}
{%- set _ = taps.update({units - (size("bias." ~ name ~ "_ratio") * units) | round | int: name | upper}) %}
{%- endfor %}
{%- set vcs_units = count("vcs_res_units") %}
{%- set vcs_tap = vcs_units - (size("bias.vcm_ratio") * vcs_units) | round | int %}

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

* VCS string of {{ vcs_units }} units, its tap at the VCM ratio
* C11 and C21 sample against VCS and the reference capacitor is turned over onto it, so its charge
* follows the bit density and must stay off VCM and the reference taps.
{% for unit in range(vcs_units) -%}
{% set top = "VDD" if unit == 0 else ("VCS" if unit == vcs_tap else "JS" ~ unit) -%}
{% set bottom = "VSS" if unit == vcs_units - 1 else ("VCS" if unit + 1 == vcs_tap else "JS" ~ (unit + 1)) -%}
XS{{ unit }} {{ top }} {{ bottom }} VSS sky130_fd_pr__res_xhigh_po W={{ value("res_w") }} L={{ value("vcs_res_l") }}
{% endfor %}
* decoupling of VCS
XCS VCS VSS sky130_fd_pr__cap_mim_m3_1 W={{ value("vcs_decap_w") }} L={{ value("vcs_decap_l") }}
.ends ladder
