# Reference ladder

The ladder is one string of `res_xhigh_po` from VDD to VSS with taps at VREFP, VCM and VREFN, and a
`cap_mim_m3_1` plate from each tap to VSS. Each column has its own ladder in this release. The cell
is `templates/cells/ladder.spice.j2`, rendered into `cells/ladder.spice`, and its sizes are the
[ladder] table of `design/sizing.toml`.

| port | use |
|---|---|
| VDD | top of the string |
| VSS | bottom of the string, the resistors' body and the plates' bottom |
| VREFP | tap at 0.58 VDD ([bias] vrefp_ratio) |
| VCM | tap at 0.38 VDD ([bias] vcm_ratio) |
| VREFN | tap at 0.18 VDD ([bias] vrefn_ratio) |

## Sizes

The string is the one that `arctrim rest-current` counts in the current estimate, and the bench
sizes it with the same functions of `arctrim/rest.py`, so the cell and the estimate cannot drift
apart. It has 50 equal units, the least count that puts every tap on a joint, drawn at 0.35 um, the
narrowest width of the kit's generator. The sheet run at tt 27 C gives 7375.9 Ohm per um and
-213.2 Ohm a unit for its ends (`doc/budget.md`, Ladder), so [ladder] current_ua = 5 asks for units
of 1.00506 um and 360.0 kOhm in all. The bench sizes the unit again from its own sheet run and
fails where [ladder] res_l differs from it by more than 0.1%.

| key | value | meaning |
|---|---|---|
| current_ua | 5.0 | string current at 1.8 V |
| res_units | 50 | equal units, VREFP after 21 of them from VDD, VCM after 31, VREFN after 41 |
| res_w, res_l | 0.35, 1.00506 um | one unit |
| decap_w, decap_l | 22, 22 um | one plate on each tap, 981.2 fF |

Each tap has the resistance of its two sides in parallel: 87.7 kOhm at VREFP, 84.8 kOhm at VCM and
53.1 kOhm at VREFN.

## Decoupling

The plate is sized from the charge that a tap gives each period. The reference capacitor is
precharged across VREFP and VREFN every period, so those taps give it 9.245 fF times the span of
0.72 V, 6.66 fC, whatever the bit. C11 samples against a node of its own, but since the phase table
is not drawn yet we also take the bound where one tap gives C11 and the reference capacitor their
whole charge across the span, 19.97 fC, a mean of 0.40 uA at 20 MHz. A plate C takes that charge as
a step of Q / C, and the string refills it through the tap's resistance.

| charge of a period | charge | step on 981 fF | in LSB of 0.703 mV |
|---|---|---|---|
| reference capacitor across the span | 6.66 fC | 6.78 mV | 9.6 |
| C11 and the reference capacitor across the span | 19.97 fC | 20.35 mV | 28.9 |

A step small against an LSB is out of reach of a column. One LSB for the bound's charge takes
28 pF a tap, about 14000 um2 of MiM, several times the whole area row. Because the charge is the
same in every period, the step repeats, and together with the tap's mean drop (R times 0.40 uA) it
is a gain error that the two-point calibration removes. What the loop cannot remove is a charge
that follows the bit or VIN, and only the summing node's own error reaches the taps that way
(`doc/study.md`, The reference ladder). That is 2 x 9.245 fF x 0.82 mV, about 15 aC, a step of
16 uV or 0.02 LSB on the plate.

The plate is therefore chosen so that each tap holds a period's charge on its own: R C of at least
one period of 50 ns at every tap with the typical passives, so the string sees a steady current and
each period's charge comes from the plate. VREFN, the tap of least resistance, sets it. Its 53.1 kOhm
asks for 941 fF, and the plate of 22 by 22 um gives 981 fF (52.7 ns with the string's own
capacitance). The three plates cover 1452 um2, which the MiM layer can place over the switches and
the logic. At the low resistor section both the resistor and the MiM fall, and VREFN's time
constant falls to 39.9 ns, 0.80 of a period.

## Bench

`python3 -m arctrim cell ladder` renders `templates/benches/ladder.sp.j2` into the run, instantiates
the cell from `cells/ladder.spice` on a 1.8 V source, and runs it at the 15 corners of the limits and
at the resistor's low and high sections (ll and hh, typical transistors, 27 C). An operating point
gives the string current and the three taps, and an AC current of 1 A into each tap in turn at
20 MHz gives the tap's capacitance as the imaginary part of its admittance over omega. The sheet run
of `arctrim rest-current` runs beside it at tt 27 C and at both sections, so each section is checked
against its own sheet.

| check | hand calculation | bound |
|---|---|---|
| unit length | [ladder] res_l against the length that the tt 27 C sheet run gives for 5 uA | 0.1% |
| string current | V/R, with R from the sheet run of the same section | 0.99 to 1.01 |
| each tap | its ratio times VDD | 0.5 mV |
| each tap's capacitance | the plate by the kit's area rule, 2 fF/um2 on a plate grown by 0.15 um each way, at the limits' corners | 0.99 to 1.04 |
| least R C of a tap | the string's resistance from the simulated current, at the limits' corners | at least one period |

The bounds are tight enough that a wrong count, length or width, a tap one unit off (36 mV),
swapped taps and a missing or doubled plate all fail. The taps sit 0.12 to 0.20 mV above their ratios,
from the body's voltage coefficient, and the string's own capacitance adds 1.3% to VREFP and VREFN
and 2.5% to VCM. The MiM moves only with the passive sections, so the plate is not checked there.

The figures below are from `python3 -m arctrim cell ladder`, run cell-ladder-2026-12-23-0618, which
took 48 s on 2 cores.

| point | ladder uA | V/R uA | VREFP mV | VCM mV | VREFN mV | decoupling fF, VREFP VCM VREFN |
|---|---|---|---|---|---|---|
| tt_m40 | 5.0062 | 5.0000 | 1044.20 | 684.20 | 324.12 | 994.0 / 1005.8 / 993.6 |
| tt_27 | 5.0021 | 5.0000 | 1044.20 | 684.20 | 324.12 | 994.0 / 1005.8 / 993.6 |
| tt_85 | 5.0133 | 5.0000 | 1044.20 | 684.20 | 324.12 | 994.0 / 1005.9 / 993.6 |
| ss_m40 | 5.0062 | 5.0000 | 1044.20 | 684.20 | 324.12 | 994.0 / 1005.8 / 993.6 |
| ss_27 | 5.0021 | 5.0000 | 1044.20 | 684.20 | 324.12 | 994.0 / 1005.8 / 993.6 |
| ss_85 | 5.0133 | 5.0000 | 1044.20 | 684.20 | 324.12 | 994.0 / 1005.9 / 993.6 |
| ff_m40 | 5.0062 | 5.0000 | 1044.20 | 684.20 | 324.12 | 994.0 / 1005.8 / 993.6 |
| ff_27 | 5.0021 | 5.0000 | 1044.20 | 684.20 | 324.12 | 994.0 / 1005.8 / 993.6 |
| ff_85 | 5.0133 | 5.0000 | 1044.20 | 684.20 | 324.12 | 994.0 / 1005.9 / 993.6 |
| sf_m40 | 5.0062 | 5.0000 | 1044.20 | 684.20 | 324.12 | 994.0 / 1005.8 / 993.6 |
| sf_27 | 5.0021 | 5.0000 | 1044.20 | 684.20 | 324.12 | 994.0 / 1005.8 / 993.6 |
| sf_85 | 5.0133 | 5.0000 | 1044.20 | 684.20 | 324.12 | 994.0 / 1005.9 / 993.6 |
| fs_m40 | 5.0062 | 5.0000 | 1044.20 | 684.20 | 324.12 | 994.0 / 1005.8 / 993.6 |
| fs_27 | 5.0021 | 5.0000 | 1044.20 | 684.20 | 324.12 | 994.0 / 1005.8 / 993.6 |
| fs_85 | 5.0133 | 5.0000 | 1044.20 | 684.20 | 324.12 | 994.0 / 1005.9 / 993.6 |
| res_low_27 | 5.8795 | 5.8770 | 1044.20 | 684.20 | 324.12 | 884.3 / 902.7 / 883.9 |
| res_high_27 | 4.3526 | 4.3508 | 1044.20 | 684.20 | 324.12 | 1112.8 / 1120.6 / 1112.3 |

Every check passes. At tt 27 C the string draws 5.0021 uA against 1.8 V / 360.00 kOhm = 5.0000 uA,
a ratio of 1.0004, and the sections' own sheets give 5.8770 and 4.3508 uA against 5.8795 and
4.3526 uA, the same ratio. The taps read 1044.20, 684.20 and 324.12 mV against 1044.00, 684.00 and
324.00 mV by hand. The plates read 994.0, 1005.8 and 993.6 fF against 981.2 fF.

Note that the kit's `res_xhigh_po` body carries no working temperature coefficient in ngspice
(`doc/budget.md`, Ladder), so the string current is flat from -40 to 85 C in the table (5.0062,
5.0021 and 5.0133 uA), and the heads alone move it. The real body would draw about 15% less at
-40 C and 16% more at 85 C. The taps are ratios of equal units, so that would not move them.
