# Budget

The CI limit is 60 minutes for the whole `.ci/run` on a 2-core machine, with a target of 45
minutes. This page holds what was measured so far. The full tally of the modulator comes with
`make bench-conv` and `make bench-trim` on the extracted `idsm` in part 3.

## CI as it stands

`.ci/run` was run on two clean clones of commit 12b8a33 of main with an empty HOME on this machine
(8 cores) on 2026-12-23, once on all cores in a folder with no `../shared` beside it, where the
lock check is not applicable, and once held to 2 cores with `taskset -c 0,1` beside `../shared`,
where the lock check passed. Both ran the same 1447 tests and the one listed miss
(`arctrim:start:ugf-switches`).

| step | 8 cores | 2 cores |
|---|---|---|
| whole `.ci/run` | 235 s | 259 s |
| pytest (1447 tests and one listed miss) | 211 s | 218 s |
| drc (Magic and KLayout) | 4 s | 4 s |
| lvs and pex | 2 s | 2 s |
| spec (45 amp runs on the extracted sbamp) | 8 s | 27 s |
| faults (trim_segment_open rebuilt and LVS) | 8 s | 6 s |

pytest runs in one process, so it takes about the same time on 2 cores as on 8. Its slowest tests,
from `pytest --durations` held to 2 cores on commit 69e19fa, before the cells of part 2, are the swing deck at tt 27 C against
the amp bench (21 s), the swing room at sf 85 C and ff 85 C (18 s), the hand check and its second
load (9 s and 8 s), the rest of the modulator at tt 27 C (9 s), the start tests' sweep of sbamp's
bins (8 s), the settle deck at half the time step and the held copy against its single pole (6 s
each), the settle fit against its hand model (5 s), and the trim-range sweep, `start` at tt 27 C
and the two-hump swing cases (4 to 5 s each). The tests added by commit 12b8a33, nearly all of
them the cells' of part 2 with one real ngspice run each, take the other 66 s.

The amp bench costs about 1.4 core-s a point on the extracted cell (32 s for 45 points on 2 cores),
most of it the model load, and 45 points run in CI (15 corners, and the 30 points at 1.62 and
1.98 V of the stretch rows).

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
window-2026-12-23-0508:

| corner | sbamp uA | rest uA | total uA | room to the min uA | to the max uA |
|---|---|---|---|---|---|
| tt_m40 | 7.03 | 8.30 | 15.33 | 3.33 | 4.67 |
| tt_27 | 7.92 | 8.39 | 16.31 | 4.31 | 3.69 |
| tt_85 | 8.53 | 8.50 | 17.03 | 5.03 | 2.97 |
| ss_m40 | 6.67 | 8.20 | 14.86 | 2.86 | 5.14 |
| ss_27 | 7.97 | 8.30 | 16.27 | 4.27 | 3.73 |
| ss_85 | 8.85 | 8.40 | 17.25 | 5.25 | 2.75 |
| ff_m40 | 7.42 | 8.39 | 15.81 | 3.81 | 4.19 |
| ff_27 | 8.00 | 8.50 | 16.50 | 4.50 | 3.50 |
| ff_85 | 8.52 | 8.60 | 17.12 | 5.12 | 2.88 |
| sf_m40 | 6.73 | 8.27 | 15.00 | 3.00 | 5.00 |
| sf_27 | 8.00 | 8.36 | 16.36 | 4.36 | 3.64 |
| sf_85 | 8.91 | 8.45 | 17.37 | 5.37 | 2.63 |
| fs_m40 | 6.89 | 8.33 | 15.22 | 3.22 | 4.78 |
| fs_27 | 7.93 | 8.43 | 16.36 | 4.36 | 3.64 |
| fs_85 | 8.63 | 8.54 | 17.17 | 5.17 | 2.83 |

The total runs from 14.86 uA (ss -40 C) to 17.37 uA (sf 85 C), at least 2.63 uA from either end.
The amplifier is measured, and the rest is estimated until `idsm` exists (the power bench of part 3
measures the row itself, `idsm:spec:supply_current` in `signoff/pending`).

The comparator cell that part 2 drew since (`doc/cells/cmp.md`, run cell-cmp-full) draws 1.57 to
3.61 uA, against the 0.64 to 0.71 uA that the estimate counts, mostly for the charge of its large
input pair. With its figures the total would run from 15.8 to 20.0 uA, with the top at ff 85 C
over the 19.5 uA that leaves 0.5 uA of room. The clock generator's cell (`doc/cells/clkgen.md`,
run cell-clkgen-2026-12-23-0622) draws 2.86 to 3.54 uA alone, where the estimate gives its nodes
34 fF of the drivers' 75 fF, because its delay inverters need long devices for the 1 ns gap and
pass crowbar current. The window therefore stands open again in `signoff/pending`
(`arctrim:window:cells`) until `arctrim window` reads the cells' own currents and at least 2 uA is
given back, for example with the ladder near 3 uA, a comparator of less charge or a clock
generator with less crowbar current.

| item | figure | where it comes from |
|---|---|---|
| sbamp trim target | 8 uA at 27 C and 1.8 V | `specs/idsm.toml`, chosen for the window (`doc/study.md`, The supply-current window) |
| sbamp with the code held, 1.8 V | 6.67 uA (ss -40 C) to 8.91 uA (sf 85 C) over the 15 corners | run variant-chosen-2026-12-23-0504 |
| rest of the modulator | 8.20 uA (ss -40 C) to 8.60 uA (ff 85 C), estimated by part | run window-2026-12-23-0508 |
| sbamp area | 1131.1 um2 | run variant-chosen-2026-12-23-0504, against 4000 um2 for the whole `idsm` |
| ladder current | 5 uA | `design/sizing.toml` [ladder] |
| ladder tap resistance | 88 kOhm at VREFP, 85 kOhm at VCM, 53 kOhm at VREFN (360 kOhm in all) | run hand-2026-12-23-0508 |

## Current of the rest of the modulator

`python3 -m arctrim rest-current` estimates what the modulator draws from VDD besides sbamp, part by
part, at the 15 corners and at the resistor's low and high corners (sections ll and hh of the
combined library, typical transistors, 27 C), and `arctrim window` runs the same. The figures below
are from run window-2026-12-23-0508, at fs = 20 MHz and the committed sizing. The loads that it
counts are listed in `templates/rest/parts.toml`, so a changed ladder current, switch count or
comparator is a rerun away.

| corner | ladder uA | drivers uA | comparator uA | rest uA | driver pair, transient / C V f |
|---|---|---|---|---|---|
| tt_m40 | 5.006 | 2.636 | 0.653 | 8.296 | 0.860 |
| tt_27 | 5.002 | 2.714 | 0.678 | 8.394 | 0.853 |
| tt_85 | 5.013 | 2.788 | 0.698 | 8.499 | 0.878 |
| ss_m40 | 5.006 | 2.556 | 0.636 | 8.198 | 0.875 |
| ss_27 | 5.002 | 2.634 | 0.662 | 8.298 | 0.858 |
| ss_85 | 5.013 | 2.703 | 0.683 | 8.399 | 0.857 |
| ff_m40 | 5.006 | 2.719 | 0.669 | 8.394 | 0.849 |
| ff_27 | 5.002 | 2.801 | 0.693 | 8.497 | 0.862 |
| ff_85 | 5.013 | 2.875 | 0.712 | 8.600 | 1.015 |
| sf_m40 | 5.006 | 2.624 | 0.641 | 8.271 | 0.856 |
| sf_27 | 5.002 | 2.694 | 0.665 | 8.361 | 0.846 |
| sf_85 | 5.013 | 2.756 | 0.684 | 8.454 | 0.856 |
| fs_m40 | 5.006 | 2.657 | 0.666 | 8.329 | 0.856 |
| fs_27 | 5.002 | 2.738 | 0.689 | 8.429 | 0.857 |
| fs_85 | 5.013 | 2.818 | 0.709 | 8.540 | 0.958 |
| res_low_27 | 5.879 | 2.714 | 0.678 | 9.271 | 0.853 |
| res_high_27 | 4.353 | 2.714 | 0.678 | 7.744 | 0.853 |
| corner | sbamp uA | rest uA | total uA | room to the min uA | to the max uA |
|---|---|---|---|---|---|
| tt_m40 | 7.03 | 8.30 | 15.33 | 3.33 | 4.67 |
| tt_27 | 7.92 | 8.39 | 16.31 | 4.31 | 3.69 |
| tt_85 | 8.53 | 8.50 | 17.03 | 5.03 | 2.97 |
| ss_m40 | 6.67 | 8.20 | 14.86 | 2.86 | 5.14 |
| ss_27 | 7.97 | 8.30 | 16.27 | 4.27 | 3.73 |
| ss_85 | 8.85 | 8.40 | 17.25 | 5.25 | 2.75 |
| ff_m40 | 7.42 | 8.39 | 15.81 | 3.81 | 4.19 |
| ff_27 | 8.00 | 8.50 | 16.50 | 4.50 | 3.50 |
| ff_85 | 8.52 | 8.60 | 17.12 | 5.12 | 2.88 |
| sf_m40 | 6.73 | 8.27 | 15.00 | 3.00 | 5.00 |
| sf_27 | 8.00 | 8.36 | 16.36 | 4.36 | 3.64 |
| sf_85 | 8.91 | 8.45 | 17.37 | 5.37 | 2.63 |
| fs_m40 | 6.89 | 8.33 | 15.22 | 3.22 | 4.78 |
| fs_27 | 7.93 | 8.43 | 16.36 | 4.36 | 3.64 |
| fs_85 | 8.63 | 8.54 | 17.17 | 5.17 | 2.83 |

| part | least over the 15 corners | greatest over the 15 corners | resistor corners |
|---|---|---|---|
| ladder | 5.002 uA (tt_27) | 5.013 uA (tt_85) | 4.353 uA (high) to 5.879 uA (low) |
| drivers | 2.556 uA (ss_m40) | 2.875 uA (ff_85) | as tt_27 |
| comparator | 0.636 uA (ss_m40) | 0.712 uA (ff_85) | as tt_27 |
| rest | 8.198 uA (ss_m40) | 8.600 uA (ff_85) | 7.744 to 9.271 uA |

So the rest draws 8.2 to 8.6 uA at the corners, and the ladder's resistor corners move it by
-0.65 and +0.88 uA, which the 2.6 uA of room takes at the crossings. The ladder is more than half
of it, because 5 uA centres the total in the window with the lvt sbamp and halves the taps'
resistance (design review D9).

### Ladder

The ladder is drawn in `res_xhigh_po` at 0.35 um, the narrowest width of the kit's generator, as 50
equal units, the least count that puts VREFP, VCM and VREFN of [bias] on joints (0.58, 0.38 and
0.18 of the string). The unit's length follows from a sheet run at tt 27 C, two resistors of 10 and
50 um at 0.1 V, which gives 7375.9 Ohm per um of length (2582 Ohm a drawn square, against the
kit's nominal 2000, because the body is narrower than drawn) and -213.2 Ohm a unit for its ends
(the heads less the length that the body loses). For [ladder] current_ua = 5 the units are
1.00506 um long, above the generator's least length of 0.5 um.

The hand calculation at tt 27 C is V/R = 1.8 V / 360.0 kOhm = 5.0000 uA, and the string draws
5.0021 uA, a ratio of 1.0004 against a bound of 1% (the step fails outside it). The resistor's
corners move it by +17.6% and -13.0%. The ss and ff sections do not move it.

The temperature coefficient read from the tt runs is -5.7 ppm/K, which is the heads' alone. Note
that the kit's model text gives the body tc1 = -2.47e-3 /K, but its value is an expression in the
body's own voltage, and ngspice then ignores the model's coefficients (a plain resistor with the
same model card moves by 17% from 27 to 85 C, the kit's body by nothing). The simulated ladder is
therefore flat over temperature. Were the model's coefficients real, the ladder would draw about
15% less at -40 C and 16% more at 85 C than at 25 C, so the hot corners would gain about 0.8 uA
and the cold ones lose about 0.75 uA, inside the window's room.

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
window) gives their reasons.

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
