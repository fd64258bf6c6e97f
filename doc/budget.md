# Budget

The CI limit is 60 minutes for the whole `.ci/run` on a 2-core machine, with a target of 45
minutes. This page holds what was measured so far. The full tally of the modulator comes with
`make bench-conv` and `make bench-trim` on the extracted `idsm` in part 3.

## CI as it stands

`.ci/run` was run on a clean clone of commit 974d5b1 of main with an empty HOME on this machine on
2026-12-24, held to 2 cores with `taskset -c 0,1` beside `../shared`, where the lock check passed.
It ran 1656 tests and the two listed misses (`arctrim:start:ugf-switches` and `arctrim:cell:cmp`).

| step | 2 cores |
|---|---|
| whole `.ci/run` | 1141 s |
| pytest (1656 tests and two listed misses) | 1066 s |
| drc (Magic and KLayout) | 6 s |
| lvs and pex | 8 s |
| spec (45 amp runs on the extracted sbamp) | 49 s |
| faults (trim_segment_open rebuilt and LVS) | 9 s |

pytest runs in one process. Most of it is the real ngspice runs of part 2: one schematic conversion
of `idsm` at tt 27 C, 541 s in a run of the three cell test files alone on 2 other cores of the
same machine (`pytest --durations`), the clkgen bench at tt 27 C at its 10 ps step (62 s), and the
comparator at tt 27 C with two mismatch samples (66 s). The conversion took about 180 s with the
nfet comparator. A scratch copy of the deck without the `.nodeset` of the taps took as long as the
deck with it, so the rise comes with the pfet comparator, whose regeneration is several times
faster, and commit 974d5b1 did not bring it down. The whole run leaves 41.0 minutes of the 60-minute limit and
26.0 of the 45-minute target.

The amp bench costs about 1.4 core-s a point on the extracted cell (32 s for 45 points on 2 cores),
most of it the model load, and 45 points run in CI (15 corners, and the 30 points at 1.62 and
1.98 V of the stretch rows).

## A conversion of idsm

`python3 -m arctrim cell idsm`, run i36-idsm, measured the cost of the conversions on the extracted
sbamp, with the other cells at schematic level, with one ngspice thread a run
(`doc/cells/idsm.md`), on the machine's 8 cores, two of them shared with the clkgen bench for the
first 24 of its 62 minutes.

| what | core-s |
|---|---|
| 13 conversions at 0.5 ns in four runs, with their trim searches and eight reset periods each | 11079.3 |
| one conversion at 0.5 ns, with its share of those | 852.3 |
| one conversion at 0.05 ns, with its own trim search and reset | 2200.1 |

The architecture's budget takes at most 1.5 core-s for one extracted conversion, so that the 115
conv points of 11 conversions fit in 32 core-min. The modulator costs over 500 times that,
so the conv bench of part 3 cannot run on this netlist within the CI limit as it stands, and
`arctrim:budget:conversion` in `signoff/pending` holds the gap until `make bench-conv` measures the
extracted cost and the cost per point comes down. CI runs one schematic conversion at 0.5 ns
(`tests/test_cell_idsm.py`), 541 s above.

The modulator drew 14.652 uA from VDD and 7.900 uA from VDDA over the conversions of the first run
at tt 27 C, 22.552 uA in all, with the code held at 136. The clock generator draws 5.58 to 8.16 uA
on its own bench (run i36-clkgen) and the comparator 1.08 to 1.89 uA over the 15 corners (run
cell-cmp-2026-12-24-0347), against the 2.56 to 2.88 uA and 0.64 to 0.71 uA that the estimate below
counts for them, which is where the modulator leaves supply_current's 20 uA
(`arctrim:window:cells`).

## Trim search

One search takes 2n operating points for n bits a leg, and one more only where every visited
point lies above the target. With four bits a leg that is 8, and `make bench-trim` counted 8 at
tt_27, ss_m40 and ff_85 (run bench-trim-2026-12-23-0533).

## Bench tolerances

The amp bench sets its own tolerances, reltol = 1e-4, abstol = 1e-12 and vntol = 1e-6, in two
`option` control lines. `arctrim.trim.Loop` writes the first at the start of the trim search, so
every bench that trims with it picks under the same tolerances, and the template writes the second
before the held operating point and the AC. A control line takes precedence over a `.options`
line, so a looser `[spice] options` in the sign-off configuration can't reach these analyses.

`python3 -m arctrim bench-accuracy` (or `make bench-accuracy`) runs the amp bench on the
schematic at every corner of `signoff/idsm.limits.toml`. After the bench's own lines it reruns the
operating point at reltol = 1e-6, abstol = 1e-15 and vntol = 1e-10, once at 27 C and 1.8 V and
once at the corner, both with the picked code, and fails where trim_ua or idda_ua differs from its
rerun by more than 0.1%. `--tolerances` puts other values in the bench's two option lines and
`--ngbehavior` sets the runs' compatibility mode, so the runs below can be repeated.

| run | bench tolerances | ngbehavior | largest difference | verdict |
|---|---|---|---|---|
| bench-accuracy-2026-12-22-pinned | reltol=1e-4 abstol=1e-12 vntol=1e-6 (as committed) | hsa | under 0.0001% | pass |
| bench-accuracy-2026-12-22-default | reltol=1e-3 abstol=1e-12 vntol=1e-6 (ngspice's defaults) | hsa | under 0.0001% | pass |
| bench-accuracy-2026-12-22-loose | reltol=1e-2 abstol=1e-12 vntol=1e-6 | hsa | 0.024% (idda_ua at sf_85) | pass |
| bench-accuracy-2026-12-22-looser | reltol=1e-1 abstol=1e-9 vntol=1e-3 | hsa | 1860% (idda_ua at fs_m40, 82.2 uA against 4.19 uA) | fail |

The defaults already meet 0.1% with a wide margin, and the search picks the same codes at every
corner under all four settings. We pinned reltol ten times under the default because it costs
nothing measurable, and because the option lines also shield the analyses from a looser
`[spice] options` in a sign-off configuration (a control line takes precedence over `.options`).

The cost was measured with the same step held to one core (`taskset -c 5 python3 -m arctrim
bench-accuracy`, so one ngspice runs at a time), which prints the CPU time of its 15 ngspice runs,
the tight reruns included.

| runs, in the order made | committed tolerances | ngspice's defaults |
|---|---|---|
| bench-accuracy-2026-12-22-pinned-1core, then -default-1core | 79.2 core-s | 66.6 core-s |
| bench-accuracy-2026-12-22-default-1core-b, then -pinned-1core-b | 62.3 core-s | 72.5 core-s |

The run made first was the slower one each time, by 10 to 13 core-s, so the tolerances cost less
than the spread between repeats can show. About 4 s of each run is loading `sky130.lib.spice`.
The sign-off's worst figures did not move with the change: amp_gain 41.8963 dB at ff_85 and
amp_ugf 177.988 MHz at sf_m40, as in run variant-regular-inverters-2026-12-23-0527.

Note that the figures depend on `set ngbehavior=hsa` in `.spiceinit`, which both arctrim's runner
and signoff write. Without it (run bench-accuracy-2026-12-22-nohsa, `--ngbehavior none`) the
bench reads trim_ua 8.03248 against 8.05372 uA and idda_ua 4.21898 against 4.24073 uA at ss_m40,
0.26% and 0.51% lower than in run bench-accuracy-2026-12-22-pinned, while each run agrees with its
own tight rerun. That is the size of the difference that the review of sbamp reported against a
reltol of 1e-6, so its reference deck most likely ran without the line. A deck run outside the
runners needs it.

## Current and area

The supply_current row asks 12 to 20 uA for the whole modulator at every corner, with the trim set
at 27 C and 1.8 V and held. `python3 -m arctrim window` adds sbamp's held I(VDDA) from the
sign-off's own amp runs on the extracted cell (`make signoff`) to the rest of the modulator part by
part (below), and exits non-zero where the total leaves under 0.5 uA to either end. Run
window-2026-12-23-0718, on the sign-off of `make views signoff` at the committed sizing:

| corner | sbamp uA | rest uA | total uA | room to the min uA | to the max uA |
|---|---|---|---|---|---|
| tt_m40 | 7.03 | 10.30 | 17.33 | 5.33 | 2.67 |
| tt_27 | 7.92 | 10.40 | 18.32 | 6.32 | 1.68 |
| tt_85 | 8.53 | 10.50 | 19.03 | 7.03 | 0.97 |
| ss_m40 | 6.67 | 10.21 | 16.87 | 4.87 | 3.13 |
| ss_27 | 7.97 | 10.30 | 18.27 | 6.27 | 1.73 |
| ss_85 | 8.85 | 10.39 | 19.24 | 7.24 | 0.76 |
| ff_m40 | 7.42 | 10.40 | 17.81 | 5.81 | 2.19 |
| ff_27 | 8.00 | 10.50 | 18.50 | 6.50 | 1.50 |
| ff_85 | 8.52 | 10.60 | 19.12 | 7.12 | 0.88 |
| sf_m40 | 6.73 | 10.27 | 16.99 | 4.99 | 3.01 |
| sf_27 | 8.00 | 10.36 | 18.36 | 6.36 | 1.64 |
| sf_85 | 8.91 | 10.46 | 19.38 | 7.38 | 0.62 |
| fs_m40 | 6.89 | 10.32 | 17.21 | 5.21 | 2.79 |
| fs_27 | 7.93 | 10.44 | 18.37 | 6.37 | 1.63 |
| fs_85 | 8.63 | 10.54 | 19.17 | 7.17 | 0.83 |

The total runs from 16.87 uA (ss -40 C) to 19.38 uA (sf 85 C), at least 0.62 uA from either end.
That is 2.0 uA above run window-2026-12-23-0508 at every corner, which is the ladder's VCS string
(`doc/cells/ladder.md`). The least room, 0.62 uA to the max at sf 85 C, still meets the 0.5 uA
aim. The amplifier is measured, and the rest is estimated until `idsm` exists (the power bench of part 3
measures the row itself, `idsm:spec:supply_current` in `signoff/pending`).

The comparator cell that part 2 drew since (`doc/cells/cmp.md`, run cell-cmp-full) draws 1.57 to
3.61 uA, against the 0.64 to 0.71 uA that the estimate counts, mostly for the charge of its large
input pair. With its figures in place of the estimate's in run window-2026-12-23-0718 the total
would run from 17.8 to 22.0 uA, with the top at ff 85 C, 2.5 uA over the 19.5 uA that leaves
0.5 uA of room. The clock generator's cell (`doc/cells/clkgen.md`, run
cell-clkgen-2026-12-23-0622) draws 2.86 to 3.54 uA alone, where the estimate gives its nodes
34 fF of the drivers' 75 fF, because its delay inverters need long devices for the 1 ns gap and
pass crowbar current. With its current in place of that share as well, the top would be about
24.3 uA at ff 85 C. The
VCS string's 2 uA makes the open row `arctrim:window:cells` of `signoff/pending` worse by that
much, because it adds to every corner and the comparator's excess comes on top. The window
stays open until `arctrim window` reads the cells' own currents and the top comes back under
19.5 uA, which now takes 2.5 uA for the comparator alone and about 4.8 uA with the clock
generator. For example the main string could run near 3 uA, or the comparator could take less
charge and the clock generator less crowbar current.

| item | figure | where it comes from |
|---|---|---|
| sbamp trim target | 8 uA at 27 C and 1.8 V | `specs/idsm.toml`, chosen for the window (`doc/study.md`, The supply-current window) |
| sbamp with the code held, 1.8 V | 6.67 uA (ss -40 C) to 8.91 uA (sf 85 C) over the 15 corners | run variant-chosen-2026-12-23-0504 |
| rest of the modulator | 10.21 uA (ss -40 C) to 10.60 uA (ff 85 C), estimated by part | run window-2026-12-23-0718 |
| sbamp area | 1131.1 um2 | run variant-chosen-2026-12-23-0504, against 4000 um2 for the whole `idsm` |
| ladder current | 5 uA in the main string and 2 uA in the VCS string, 7 uA in all | `design/sizing.toml` [ladder] |
| main string's tap resistance | 88 kOhm at VREFP, 85 kOhm at VCM, 53 kOhm at VREFN (360 kOhm in all) | run hand-2026-12-23-0508 |
| VCS string's tap resistance | 212 kOhm at VCS (900 kOhm in all), with a plate of 981 fF | run cell-ladder-2026-12-23-0901 |

## Current of the rest of the modulator

`python3 -m arctrim rest-current` estimates what the modulator draws from VDD besides sbamp, part by
part, at the 15 corners and at the resistor's low and high corners (sections ll and hh of the
combined library, typical transistors, 27 C), and `arctrim window` runs the same. The figures below
are from run rest-current-2026-12-23-0716, at fs = 20 MHz and the committed sizing, and run
window-2026-12-23-0718 gave the same. The ladder's part is both of its strings, the main one of
the references and VCM and the VCS string. The loads that it counts are listed in
`templates/rest/parts.toml`, so a changed ladder current, switch count or comparator is a rerun
away.

| corner | main string uA | VCS string uA | drivers uA | comparator uA | rest uA | driver pair, transient / C V f |
|---|---|---|---|---|---|---|
| tt_m40 | 5.006 | 2.002 | 2.638 | 0.654 | 10.299 | 0.859 |
| tt_27 | 5.002 | 2.001 | 2.715 | 0.678 | 10.396 | 0.852 |
| tt_85 | 5.013 | 2.003 | 2.788 | 0.698 | 10.502 | 0.878 |
| ss_m40 | 5.006 | 2.002 | 2.562 | 0.638 | 10.208 | 0.872 |
| ss_27 | 5.002 | 2.001 | 2.634 | 0.662 | 10.299 | 0.858 |
| ss_85 | 5.013 | 2.003 | 2.695 | 0.680 | 10.391 | 0.861 |
| ff_m40 | 5.006 | 2.002 | 2.719 | 0.669 | 10.395 | 0.849 |
| ff_27 | 5.002 | 2.001 | 2.801 | 0.693 | 10.498 | 0.862 |
| ff_85 | 5.013 | 2.003 | 2.873 | 0.711 | 10.601 | 1.015 |
| sf_m40 | 5.006 | 2.002 | 2.619 | 0.639 | 10.266 | 0.858 |
| sf_27 | 5.002 | 2.001 | 2.695 | 0.665 | 10.364 | 0.845 |
| sf_85 | 5.013 | 2.003 | 2.763 | 0.686 | 10.465 | 0.853 |
| fs_m40 | 5.006 | 2.002 | 2.652 | 0.664 | 10.324 | 0.858 |
| fs_27 | 5.002 | 2.001 | 2.743 | 0.690 | 10.436 | 0.854 |
| fs_85 | 5.013 | 2.003 | 2.817 | 0.708 | 10.541 | 0.958 |
| res_low_27 | 5.879 | 2.353 | 2.715 | 0.678 | 11.626 | 0.852 |
| res_high_27 | 4.353 | 1.740 | 2.715 | 0.678 | 9.486 | 0.852 |

| part | least over the 15 corners | greatest over the 15 corners | resistor corners |
|---|---|---|---|
| ladder, both strings | 7.003 uA (tt_27) | 7.016 uA (tt_85) | 6.093 uA (high) to 8.233 uA (low) |
| drivers | 2.562 uA (ss_m40) | 2.873 uA (ff_85) | as tt_27 |
| comparator | 0.638 uA (ss_m40) | 0.711 uA (ff_85) | as tt_27 |
| rest | 10.208 uA (ss_m40) | 10.601 uA (ff_85) | 9.486 to 11.626 uA |

So the rest draws 10.2 to 10.6 uA at the corners, and the ladder's resistor corners move it by
-0.91 and +1.23 uA. At the crossings the low section would take the total over the 0.62 uA of
room at sf 85 C. The ladder is two thirds of the rest. Its main string runs at 5 uA, because that
centred the total in the window with the lvt sbamp and halves the taps' resistance (design
review D9), and the VCS string adds 2 uA.

The drivers' and the comparator's figures differ from run window-2026-12-23-0508 by up to
0.008 uA (drivers at ss 85 C), although no load or device changed. The only change to their deck
is the VCS string beside the terminals, so we take those figures to carry about 0.3% of
numerical spread.

### Ladder

The ladder is two strings of `res_xhigh_po` from VDD to VSS, drawn at 0.35 um, the narrowest
width of the kit's generator. The main string has 50 equal units, the least count that puts VREFP,
VCM and VREFN of [bias] on joints (0.58, 0.38 and 0.18 of the string). The VCS string has 50 as
well, the least count that puts VCS at 0.38 on a joint. VCS has a string of its own because its
charge follows the bit density (`doc/cells/ladder.md`). The units' length follows from a sheet
run at tt 27 C, two resistors of 10 and 50 um at 0.1 V, which gives 7375.9 Ohm per um of length
(2582 Ohm a drawn square, against the kit's nominal 2000, because the body is narrower than drawn)
and -213.2 Ohm a unit for its ends (the heads less the length that the body loses). For [ladder]
current_ua = 5 the main string's units are 1.00506 um long, and for vcs_current_ua = 2 the VCS
string's are 2.46928 um, both above the generator's least length of 0.5 um.

| string | current | in all | tap resistance | run |
|---|---|---|---|---|
| main | 5 uA | 360.0 kOhm | 87.7 kOhm at VREFP, 84.8 kOhm at VCM, 53.1 kOhm at VREFN | cell-ladder-2026-12-23-0901, and hand-2026-12-23-0508 to two figures |
| VCS | 2 uA | 900.0 kOhm | 212.0 kOhm at VCS | cell-ladder-2026-12-23-0901 |

The hand calculation at tt 27 C is V/R = 1.8 V / 360.0 kOhm = 5.0000 uA for the main string and
1.8 V / 900.0 kOhm = 2.0000 uA for the VCS string. Run rest-current-2026-12-23-0716 gives 5.0021
and 2.0009 uA, ratios of 1.0004 and 1.0005 against a bound of 1% each (the step fails outside
it). The resistor's corners move both by +17.6% and -13.0%, and the ss and ff sections do not move
them.

The temperature coefficient of both strings together, read from the tt runs of run
rest-current-2026-12-23-0716, is -9.4 ppm/K, which is the heads' alone. Note that the kit's model text gives the body tc1 = -2.47e-3 /K, but its value is an expression in the
body's own voltage, and ngspice then ignores the model's coefficients (a plain resistor with the
same model card moves by 17% from 27 to 85 C, the kit's body by nothing). The simulated ladder is
therefore flat over temperature. Were the model's coefficients real, the ladder would draw about
15% less at -40 C and 16% more at 85 C than at 25 C. With both strings at 7 uA the hot corners
would then gain about 1.1 uA and the cold ones lose about 1.05 uA. That is more than the 0.62 uA
of room at sf 85 C in run window-2026-12-23-0718, so sf 85 C would pass the max of the row.

### Clock and switch drivers

The drivers' figure is C V f at fs, with every load's charge taken from the kit's devices at each
corner. An AC run at 19 bias points from 0 to VDD gives each terminal's capacitance, and its mean
over the swing times VDD is the charge of one swing. The switch gates see their source and drain at
VCM, and a logic device's drain swings against its gate, so each gate-drain overlap is counted
twice on both of its nodes. At tt 27 C, in fF:

| terminal | devices | charge of one swing over VDD |
|---|---|---|
| switch nfet gate | 0.42 / 0.15 | 0.391 |
| switch pfet gate | 0.84 / 0.15 | 0.507 |
| logic nfet gate | 0.42 / 0.15 | 0.631 |
| logic pfet gate | 0.84 / 0.15 | 0.979 |
| logic nfet drain | 0.42 / 0.15 | 0.407 |
| logic pfet drain | 0.84 / 0.15 | 0.580 |

Until part 2 draws the phase table, the switches are counted from the loop as `doc/study.md`
describes it (The loop and its capacitors). Per period, 20 transmission gates close in phi1 or
phi2: C11's sampling and transfer switches (4), the reference capacitor's precharge (2), C12's
and C22's connections to their inverters (4), C21's sampling and transfer switches (4), S1 and S2
(2), and sbamp's four role switches. The role switches are inside sbamp, but their gates are
driven through PHI1, PHI1B, PHI2 and PHI2B from outside, so their charge is not in sbamp's I(VDDA).
The reference capacitor's four switches with the bit close half as often, and the two reset
switches once a conversion. The phase drivers, the reference switches' gating and the clock
generator (two cross-coupled NOR2 with two delay inverters each) are minimum gates. In all, 75.4 fF
rises each period at tt 27 C, of which the clock generator's nodes are 34 fF.

The check is a transient of one driver pair (two minimum inverters giving EN and ENB to one
transmission gate, fed at fs by an inverter on another supply), whose mean supply current over two
periods is compared with C V f at every corner. The pair draws 0.85 to 0.88 of C V f, because the
input swings before the output, and part of the overlap charge that C V f counts twice returns to
the supply. At ff 85 C and fs 85 C leakage, which C V f leaves out, lifts the ratio to 1.015 and
0.958. The step fails outside 0.80 to 1.10. C V f is therefore about 15% high for the dynamic
charge, and it leaves out the leakage of the modulator's logic at the hot fast corners.

### Comparator

The comparator is not drawn yet (part 2), so its figure is an estimate: a StrongARM latch of
minimum devices with an SR latch of two NAND2 and a DOUT buffer, counted with the same terminal
charges. Its strobe, inner nodes, tail and one output swing every period and the SR latch when the
decision changes, which is taken as every other period. That gives 18.8 fF a period and 0.64 to
0.71 uA.

## Derived numbers

`python3 -m arctrim derived` computes these from `specs/idsm.toml` and the locked rows
supply_current, sndr_behavioural and area. The design's column is what those rows allow, not a
measurement. No bench measures the power yet, so the FOM is given over the supply_current window,
and it holds only if the stretch row sndr_behavioural is met. `tests/test_spec.py` holds each
formula to the paper's printed figures (Section IV and Tables II and III), whose inputs are in
`tests/cases/paper_table3.toml`.

| number | formula | design | paper |
|---|---|---|---|
| bandwidth | fs / (2 OSR) | 156.25 kHz | 156.25 kHz (OSR 64), 78.125 kHz (OSR 128) |
| power | supply current x VDD | 28.8 uW at the middle of the supply_current window, 21.6 to 36 uW at its edges | 29.5 uW (16.4 uA at 1.8 V) |
| ENOB | (SNDR - 1.76) / 6.02 | 9.18 bits at the min of row sndr_behavioural | 9.3 bits (57.7 dB), 10.1 bits (62.3 dB) |
| Walden FOM | P / (2^ENOB x 2 BW) | 119 to 199 fJ at 21.6 to 36 uW and 9.18 bits | 151 fJ (OSR 64), 177 fJ (OSR 128) |
| FOM_A | FOM x area | 0.478 to 0.797 fJ mm2 at the max of row area | 0.281 fJ mm2 (0.0018656 mm2) |

Note that the FOM takes the unrounded ENOB. With the printed 10.1 bits, the paper's 177 fJ would
come out as 172 fJ.

## Reference and capacitance

These lines come from `python3 -m arctrim hand --extracted`, run hand-2026-12-23-0508, on the lvt
sbamp and the 5 uA ladder, and `doc/study.md` (The integrators around sbamp, The supply-current
window) gives their reasons. The hand equations model the main string only. The VCS string adds
2 uA, so the ladder takes 7 uA or 35% of the row's 20 uA, and it has 212 kOhm at VCS (run
cell-ladder-2026-12-23-0901, `doc/cells/ladder.md`).

| item | figure |
|---|---|
| ladder current | 5 uA from VDD to VSS, 25% of the supply_current row's 20 uA |
| tap resistance | 88 kOhm (VREFP, 0.58 VDD), 85 kOhm (VCM, 0.38 VDD), 53 kOhm (VREFN, 0.18 VDD) |
| S-shaped error of a tap whose charge follows the bit and VIN | k = R fs C11 = 0.0324 at 88 kOhm, up to 3.6 LSB by the closed form and 3.9 LSB by the loop, 1.4 LSB left after calibration |
| residue once each tap's charge per period is fixed | 0.019 LSB on VREFP (the summing node's 0.82 mV error at 38 dB, times R fs Cref) |
| VCM, were C11 to sample through sbamp's role switch | 18 mV over the claimed range, so C11 samples against its own node |
| kT/C after decimation | 128.8 uV rms, 0.183 LSB at 85 C, against 0.212 LSB, half the input_noise row's power; 13.8 fF of C11 would do |
| `.noise` against sqrt(kT/C), tt 27 C | 440.1 against 463.9 uV rms, ratio 0.949, bound 10% |
| total capacitance | 434.5 fF in 47 units of 9.245 fF (C11 2, reference 1, C12 20, C21 8, C22 16), against the paper's 0.21 pF |
| MiM area | 188 um2 of plates, about 999 um2 at the kit generator's array pitch of 5.06 x 4.20 um, and about 1721 um2 as the 9 x 9 array with its ring of dummies of `capbank` (`doc/cells/capbank.md`) |
| settling, one integrator held in one phase | at most 0.50 LSB (the rising step against the falling one at sf -40 C), the VB loop's tail 0.015 LSB, against 0.31 LSB with the regular-Vt inverters (run hand-2026-12-23-0246) |
