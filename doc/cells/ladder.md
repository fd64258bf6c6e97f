# Reference ladder

The ladder is two strings of `res_xhigh_po` from VDD to VSS. The main string has taps at VREFP,
VCM and VREFN, and the VCS string has its one tap at VCS, at the same ratio as VCM. Every tap has a
`cap_mim_m3_1` plate to VSS. Each column has its own ladder in this release. The cell is
`templates/cells/ladder.spice.j2`, rendered into `cells/ladder.spice`, and its sizes are the
[ladder] table of `design/sizing.toml`.

| port | use |
|---|---|
| VDD | top of both strings |
| VSS | bottom of both strings, the resistors' body and the plates' bottom |
| VREFP | main string's tap at 0.58 VDD ([bias] vrefp_ratio) |
| VCM | main string's tap at 0.38 VDD ([bias] vcm_ratio), sbamp's bias |
| VREFN | main string's tap at 0.18 VDD ([bias] vrefn_ratio) |
| VCS | VCS string's tap at 0.38 VDD ([bias] vcm_ratio), the sampling node of C11 and C21 |

The subcircuit's ports are exactly `.subckt ladder VDD VSS VREFP VCM VREFN VCS`, in that order.

## Why VCS has a string of its own

C11 and C21 sample against VCS, and in phi2 the plate of the reference capacitor that does not go
to IN1 goes to VCS (`doc/circuit.md`, Phase table). The reference capacitor holds Cref (VREFP -
VREFN) from its precharge, and the bit decides which way that charge passes through VCS, so VCS
takes a mean current of about fs Cref Vspan (2p - 1) for a bit density p. With Cref = 9.245 fF,
a span of 0.72 V and fs = 20 MHz that is up to 0.133 uA either way.

That current is linear in p. On a tap of its own it moves VCS by R times it, and the loop sees
that as a change of the converter's gain, which the two-point calibration removes. At the VCS
tap's 212.0 kOhm it moves VCS by up to 28.2 mV at either end of the range, against the 360 mV
from VCM to either reference, so by hand the gain changes by about 8%. On a joint of the main
string the same current would move VREFP and VREFN by different amounts, so the span would change
with p and leave an error quadratic in p, which the calibration can't remove. On VCM it would
move sbamp's bias, whose current moves a decade for 0.1 V of VCM. VCS therefore has its own
string, its own tap at [bias] vcm_ratio and its own plate.

## Sizes

Both strings are the ones that `arctrim rest-current` counts in the current estimate, and the
bench sizes them with the same functions of `arctrim/rest.py`, so the cell and the estimate can't
drift apart. Each string has 50 equal units, the least count that puts its taps on joints (for the
VCS string 0.38 alone already needs 50), drawn at 0.35 um, the narrowest width of the kit's
generator. The sheet run at tt 27 C gives 7375.9 Ohm per um and -213.2 Ohm a unit for its ends
(`doc/budget.md`, Ladder). [ladder] current_ua = 5 asks for units of 1.00506 um and 360.0 kOhm in
all, and vcs_current_ua = 2 for units of 2.46928 um and 900.0 kOhm. The bench sizes both units
again from its own sheet run and fails where res_l or vcs_res_l differs from it by more than 0.1%.

| key | value | meaning |
|---|---|---|
| current_ua | 5.0 | main string's current at 1.8 V |
| res_units | 50 | equal units, VREFP after 21 of them from VDD, VCM after 31, VREFN after 41 |
| res_w, res_l | 0.35, 1.00506 um | one unit of the main string (res_w holds for both strings) |
| decap_w, decap_l | 22, 22 um | one plate on each main tap, 981.2 fF |
| vcs_current_ua | 2.0 | VCS string's current at 1.8 V |
| vcs_res_units | 50 | equal units, VCS after 31 of them from VDD |
| vcs_res_l | 2.46928 um | one unit of the VCS string |
| vcs_decap_w, vcs_decap_l | 22, 22 um | the plate on VCS, 981.2 fF |

Each tap has the resistance of its two sides in parallel: 87.7 kOhm at VREFP, 84.8 kOhm at VCM,
53.1 kOhm at VREFN and 212.0 kOhm at VCS.

## Decoupling

Every plate is sized by one rule: R C of at least one period of 50 ns at its tap with the typical
passives, so the string sees a steady current and each period's charge comes from the plate. The
plate is the least square of whole um that meets it by the kit's area rule. On the main string
VREFN, the tap of least resistance, sets the plate. Its 53.1 kOhm asks for 941 fF, and 22 by 22 um
gives 981 fF. VCS at 212.0 kOhm asks for only 235.8 fF by the rule, but its charge follows each
bit, so VCS carries the same 22 by 22 um plate as the main taps, which makes the step of each
period a quarter of what the least plate would give (below). With the least plate, 11 by 11 um, the
loop in `idsm` fell into long runs of equal bits in conversions on a working copy that this page
does not record. The four plates cover 1936 um2, which the MiM layer can place over the switches
and the logic.

A plate C takes a period's charge Q as a step of Q / C, and the string refills it through the
tap's resistance. The bench prints these steps for the charges of one period.

| tap and charge of a period | charge | plate | step | in LSB of 0.703 mV |
|---|---|---|---|---|
| VREFP and VREFN, the reference capacitor across the span | 6.66 fC | 981 fF | 6.78 mV | 9.6 |
| VCS, the reference capacitor across the span, its sign set by the bit | 6.66 fC | 981 fF | 6.78 mV | 9.6 |
| VCS, C11 and the reference capacitor across the span | 19.97 fC | 981 fF | 20.35 mV | 28.9 |

VREFP and VREFN give the reference capacitor the same charge in every period, whatever the bit,
so their step repeats. Together with the taps' mean drop it is a gain error that the calibration
removes, and only the summing node's own error follows the bit there (`doc/study.md`, The
reference ladder). That is 2 x 9.245 fF x 0.82 mV, about 15 aC, a step of 16 uV or 0.02 LSB on
the plate. VCM carries only the idle inverter's gate, whose charge does not follow the signal.

VCS is different, because its step follows each bit and VIN, not only their mean. Its mean is the
gain error above. What the step leaves from period to period, filtered by the tap's R C of about
four periods, is not judged by this bench. The conversions of `doc/cells/idsm.md` show its effect:
the gain is compressed, and a conversion that follows another with one reset period between them
starts from the VCS that the one before left.

At the low resistor section both the resistor and the MiM fall, and the least time constant falls
to 39.9 ns at VREFN (0.80 of a period).

## Bench

`python3 -m arctrim cell ladder` renders `templates/benches/ladder.sp.j2` into the run, instantiates
the cell from `cells/ladder.spice` on a 1.8 V source, and runs it at the 15 corners of the limits and
at the resistor's low and high sections (ll and hh, typical transistors, 27 C). An operating point
gives each string's current and the four taps. Both strings hang on the one VDD port, so each
string's current is read in the head resistor of its first unit (`@r.xladder.xr0.rend1[i]` and
`@r.xladder.xs0.rend1[i]`, inside the kit's model). An AC current of 1 A into each tap in turn at
20 MHz gives the tap's capacitance as the imaginary part of its admittance over omega. The sheet
run of `arctrim rest-current` runs beside it at tt 27 C and at both sections, so each section is
checked against its own sheet.

| check | hand calculation | bound |
|---|---|---|
| unit length of each string | res_l and vcs_res_l against the lengths that the tt 27 C sheet run gives for 5 and 2 uA | 0.1% |
| each string's current | V/R, with R from the sheet run of the same section | 0.99 to 1.01 |
| each tap | its ratio times VDD | 0.5 mV |
| each tap's capacitance | its plate by the kit's area rule, 2 fF/um2 on a plate grown by 0.15 um each way, at the limits' corners | 0.99 to 1.04 |
| least R C of the four taps | each string's resistance from its simulated current, at the limits' corners | at least one period |

The bounds are tight enough that a wrong count, length or width, a tap one unit off (36 mV),
swapped taps or strings, the main plate on VCS, and a missing or doubled plate all fail. The taps
sit 0.12 to 0.20 mV above their ratios, from the body's voltage coefficient. The string's own
capacitance adds 1.3% to VREFP and VREFN, 2.5% to VCM and 1.0% to VCS. The MiM moves only with the
passive sections, so the plate is not checked there.

The figures below are from `python3 -m arctrim cell ladder`, run cell-ladder-2026-12-23-0901, on 2
cores.

| point | main uA | V/R uA | VCS string uA | V/R uA | VREFP mV | VCM mV | VREFN mV | VCS mV | decoupling fF, VREFP VCM VREFN VCS |
|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 5.0062 | 5.0000 | 2.0015 | 2.0000 | 1044.20 | 684.20 | 324.12 | 684.20 | 994.0 / 1005.8 / 993.6 / 983.6 |
| tt_27 | 5.0021 | 5.0000 | 2.0009 | 2.0000 | 1044.20 | 684.20 | 324.12 | 684.20 | 994.0 / 1005.8 / 993.6 / 983.6 |
| tt_85 | 5.0133 | 5.0000 | 2.0027 | 2.0000 | 1044.20 | 684.20 | 324.12 | 684.20 | 994.0 / 1005.9 / 993.6 / 983.6 |
| ss_m40 | 5.0062 | 5.0000 | 2.0015 | 2.0000 | 1044.20 | 684.20 | 324.12 | 684.20 | 994.0 / 1005.8 / 993.6 / 983.6 |
| ss_27 | 5.0021 | 5.0000 | 2.0009 | 2.0000 | 1044.20 | 684.20 | 324.12 | 684.20 | 994.0 / 1005.8 / 993.6 / 983.6 |
| ss_85 | 5.0133 | 5.0000 | 2.0027 | 2.0000 | 1044.20 | 684.20 | 324.12 | 684.20 | 994.0 / 1005.9 / 993.6 / 983.6 |
| ff_m40 | 5.0062 | 5.0000 | 2.0015 | 2.0000 | 1044.20 | 684.20 | 324.12 | 684.20 | 994.0 / 1005.8 / 993.6 / 983.6 |
| ff_27 | 5.0021 | 5.0000 | 2.0009 | 2.0000 | 1044.20 | 684.20 | 324.12 | 684.20 | 994.0 / 1005.8 / 993.6 / 983.6 |
| ff_85 | 5.0133 | 5.0000 | 2.0027 | 2.0000 | 1044.20 | 684.20 | 324.12 | 684.20 | 994.0 / 1005.9 / 993.6 / 983.6 |
| sf_m40 | 5.0062 | 5.0000 | 2.0015 | 2.0000 | 1044.20 | 684.20 | 324.12 | 684.20 | 994.0 / 1005.8 / 993.6 / 983.6 |
| sf_27 | 5.0021 | 5.0000 | 2.0009 | 2.0000 | 1044.20 | 684.20 | 324.12 | 684.20 | 994.0 / 1005.8 / 993.6 / 983.6 |
| sf_85 | 5.0133 | 5.0000 | 2.0027 | 2.0000 | 1044.20 | 684.20 | 324.12 | 684.20 | 994.0 / 1005.9 / 993.6 / 983.6 |
| fs_m40 | 5.0062 | 5.0000 | 2.0015 | 2.0000 | 1044.20 | 684.20 | 324.12 | 684.20 | 994.0 / 1005.8 / 993.6 / 983.6 |
| fs_27 | 5.0021 | 5.0000 | 2.0009 | 2.0000 | 1044.20 | 684.20 | 324.12 | 684.20 | 994.0 / 1005.8 / 993.6 / 983.6 |
| fs_85 | 5.0133 | 5.0000 | 2.0027 | 2.0000 | 1044.20 | 684.20 | 324.12 | 684.20 | 994.0 / 1005.9 / 993.6 / 983.6 |
| res_low_27 | 5.8795 | 5.8770 | 2.3531 | 2.3521 | 1044.20 | 684.20 | 324.12 | 684.20 | 884.3 / 902.7 / 883.9 / 867.7 |
| res_high_27 | 4.3526 | 4.3508 | 1.7404 | 1.7396 | 1044.20 | 684.20 | 324.12 | 684.20 | 1112.8 / 1120.6 / 1112.3 / 1106.3 |

Every check passes. At tt 27 C the main string draws 5.0021 uA against 1.8 V / 360.00 kOhm =
5.0000 uA, a ratio of 1.0004, and the VCS string 2.0009 uA against 1.8 V / 900.00 kOhm =
2.0000 uA, a ratio of 1.0005. The sections' own sheets give ratios of 1.0004 for both strings.
The taps read 1044.20, 684.20, 324.12 and 684.20 mV against 1044.00, 684.00, 324.00 and
684.00 mV by hand. The main plates read 994.0, 1005.8 and 993.6 fF against 981.2 fF, and the VCS
plate 983.6 fF against 981.2 fF. The least time constant is 52.7 ns at VREFN (tt_85, 1.053
periods), and VCS has about 208 ns (212.0 kOhm times 983.6 fF).

Note that the kit's `res_xhigh_po` body carries no working temperature coefficient in ngspice
(`doc/budget.md`, Ladder), so the string currents are flat from -40 to 85 C in the table, and the
heads alone move them. The real body would draw about 15% less at -40 C and 16% more at 85 C. The
taps are ratios of equal units, so that would not move them.
