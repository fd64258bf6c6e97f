# sbamp design study

`sbamp` is the Bazes-style self-biased amplifier that both integrators share. Two inverters, INV1
and INV2, sit between the shared source nodes VSP and VSN. The MP leg feeds VSP from VDDA and the
MN leg returns VSN to VSS, both with their gates on the bias node VB. In each phase one inverter
amplifies and the other sets the bias: its input is shorted to VCM and its output drives VB,
which closes the loop that sets the current. In phi1 INV1 sets the bias and INV2 amplifies, and
in phi2 the roles swap.

## Ports

| port | use |
|---|---|
| VDDA, VSS | the amplifier's own supply and ground, so its current is read at a port |
| VCM | bias input of whichever inverter sets the bias, 0.38 VDD (0.684 V at 1.8 V) |
| PHI1, PHI1B | phi1 and its complement, INV1 sets the bias while PHI1 is high |
| PHI2, PHI2B | phi2 and its complement, INV2 sets the bias while PHI2 is high |
| TP0 to TP3 | trim bits of the MP leg, weights 1 to 8 |
| TN0 to TN3 | trim bits of the MN leg, weights 1 to 8 |
| IN1, OUT1, IN2, OUT2 | input and output of each inverter |

## Sizes

| device | kit device | W/L (um) | count |
|---|---|---|---|
| INV1, INV2 pfet | pfet_01v8 | 5/0.5 | 8 fingers |
| INV1, INV2 nfet | nfet_01v8 | 3/0.5 | 3 fingers |
| MP unit | pfet_01v8_lvt | 1/8 | 9 base units, plus 1, 2, 4 and 8 switched |
| MN unit | nfet_01v8_lvt | 1/8 | 9 base units, plus 1, 2, 4 and 8 switched |
| role switches and trim selectors | nfet_01v8, pfet_01v8 | 0.42/0.15 and 0.84/0.15 | transmission gates |
| trim inverters and tie-offs | nfet_01v8, pfet_01v8 | 0.42/0.15 and 0.84/0.15 | one inverter a bit, on VDDA |

An enabled segment's gate joins VB through a transmission gate. A disabled one's gate is tied to
its rail (VDDA for an MP segment, VSS for an MN segment) by a small device, so it is off. The
binary ratios come from `m` on the kit's device, never from `m=` on a subcircuit.

## What changed from the trim probe, and why

We started from the trim probe (inverters of 120/0.5 and 24/0.5, MP 2/4 and MN 1/4 repeated,
VCM near 0.72 V). Three changes were needed, and each was checked by a run.

**Legs of lvt devices.** The trim is set once per die, at 27 C and 1.8 V, and then held (design
review R1). The probe's regular-Vt legs sit near threshold, so with the code held their current
follows temperature. The held tt code gives 2.85 uA and 179 MHz at -40 C against 8.02 uA at 27 C,
and 12.75 uA at ff 85 C (run study-2026-12-22-1959, `doc/trim-study.md`, variant regular-legs). Legs of lvt
devices at W/L = 1/8 have more gate overdrive, act more like resistors and follow temperature much
less (4.19 to 9.98 uA over the same points, variant chosen).

**VCM at 0.38 VDD.** With the legs fixed we swept VCM. At 0.3556 VDD (0.64 V, with the wide
inverters of the first choice) the cold fs corner fell to 178 MHz, and at 0.4 VDD the cold ss
corner fell to 240 MHz against 286 MHz at 0.38 VDD (same run, variants vcm-0v64 and vcm-0v72).
We took 0.38 VDD (0.684 V at 1.8 V).

**Narrow inverters.** The first layout, with the probe's wide inverters (24 and 8 fingers, leg
base 6), met the gain row on the extracted cell but left the UGF at 129.1 MHz at sf -40 C, where
the schematic gives 249.5 MHz (run variant-wide-2026-12-22-2002, `doc/variants/wide.md`). The
inverters' own drain junctions, overlaps and wiring roughly double the 45 fF load, while their gm
is set by the current, because they run in weak inversion. Narrower inverters at the same leg base
of 6 raise the worst extracted UGF to 170.9 MHz at 12 and 4 fingers and to 177.6 MHz at 8 and 3
fingers, with the gain unchanged (variants narrow-12-4 and narrow-8-3, runs of 2026-12-22 at
20:03). Six and two fingers give 174.1 MHz at fs -40 C (variant narrow-6-2), because the held
current at the cold corners falls further. We took 8 and 3 fingers and raised the leg base to 9
units to keep the codes centred, which gives 178.0 MHz at sf -40 C (variant chosen, run
variant-chosen-2026-12-22-2002). The narrow inverters also cut the gate capacitance that the
amplifier puts on an integrator from 242 fF to 95 fF at tt 27 C (run study-2026-12-22-1959).

Each figure in the table comes from `python3 -m arctrim variant NAME` (or `make variant
NAME=...`), which lays `design/variants/NAME.toml` over the committed sizing, draws it, runs
signoff's drc, lvs, pex and spec checks on it and a schematic sim, and writes
`doc/variants/NAME.md`. Runs of 2026-12-22 at 20:02 and 20:03.

| sizing | worst UGF at 1.8 V, schematic | extracted | worst gain at 1.8 V | I(VDDA) at 1.8 V | area | gate capacitance |
|---|---|---|---|---|---|---|
| chosen (8 and 3 fingers, base 9) | 237.8 MHz (sf -40 C) | 178.0 MHz (sf -40 C) | 41.9 dB (ff 85 C) | 3.61 to 10.89 uA | 1224.5 um2 | 95 fF |
| wide (24 and 8, base 6) | 249.5 MHz (sf -40 C) | 129.1 MHz (sf -40 C) | 41.7 dB (ff 85 C) | 4.47 to 10.18 uA | 1384.8 um2 | 242 fF |
| narrow-12-4 (base 6) | 249.0 MHz (sf -40 C) | 170.9 MHz (sf -40 C) | 41.9 dB (ff 85 C) | 3.98 to 10.71 uA | 1276.8 um2 | |
| narrow-8-3 (base 6) | 237.5 MHz (sf -40 C) | 177.6 MHz (sf -40 C) | 41.9 dB (ff 85 C) | 3.61 to 10.89 uA | 1224.5 um2 | 95 fF |
| narrow-6-2 (base 6) | 213.9 MHz (fs -40 C) | 174.1 MHz (fs -40 C) | 41.9 dB (ff 85 C) | 3.30 to 11.11 uA | 1120.2 um2 | |
| lvt-2um (lvt inverters at L = 2 um, base 2) | 309.4 MHz (sf -40 C) | 232.4 MHz (ff 85 C) | 41.2 dB (fs 85 C) | 6.56 to 8.99 uA | 1356.4 um2 | 295 fF |

The gate capacitances come from `doc/trim-study.md` (run study-2026-12-22-1959), which does not run the
narrow-12-4 and narrow-6-2 steps. The extracted UGF is 0.74 to 0.76 times the schematic's at
every corner of the chosen sizing, and the gain and current are the same, since the extraction
adds capacitance only. narrow-8-3 differs from chosen only in its leg base. Its figures nearly
repeat the chosen ones, but the ss code is 255, both legs at the top of their range, which is why
the leg base went to 9.

The gain margin at ff 85 C is 3.9 dB over the 38 dB row, against 2.4 dB in the probe.

## The lvt inverter alternative

Inverters of lvt devices at L = 2 um (8 and 3 fingers, leg base 2) follow temperature and supply
far less. Drawn and extracted (run variant-lvt-2um-2026-12-22-2003, `doc/variants/lvt-2um.md`),
they give 41.2 to 42.4 dB, 232.4 to 268.7 MHz and 6.56 to 8.99 uA with the code held over the
15 corners, and 122.0 MHz at sf -40 C and 1.62 V, in 1356.4 um2. The cost is the gate
capacitance, 295 fF at tt 27 C against 95 fF (run study-2026-12-22-1959). That load lowers the
integrators' feedback factor, which the open-loop AC bench does not see, so the choice belongs to
part 1, where the capacitor budget and the required UGF are set with the amplifier's input
capacitance. Until then the regular-Vt inverters stay, because their held current spread is the
one figure that threatens a binding
row (see Trim range below), and that row is not measured yet.

## Trim range

`doc/trim-sweep.md` (run sweep-2026-12-22-2002) gives I(VDDA) of the schematic in the static state of
the search for every code with both legs at one code, at every corner's own temperature. At
27 C the codes nearest the 8 uA target run from 2 (ff) to 12 (ss) out of 0 to 15, so four bits a
leg with nine base units leave at least two codes of margin at each end. The same table is a
second simulation of the amp bench's search: at tt 27 C the bench picks 6 on both legs and reads
7.96 uA, the sweep's figure for code 6.

With the code held, the extracted amplifier draws 3.61 uA at sf -40 C and up to 10.89 uA at
sf 85 C (run variant-chosen-2026-12-22-2002). Note that this spread matters for the supply_current
row once `idsm` exists. It uses 7.3 uA of the 8 uA window of 12 to 20 uA, so with a constant 8 uA
for the rest of the modulator the total would sit at 11.6 uA at sf -40 C, under the 12 uA
minimum. The 8 uA allowance is an estimate until part 2 measures it (`arctrim:amp-target` in
`signoff/pending`), and the lvt inverter alternative above holds the spread to 2.4 uA.

## Trim search

The search runs in one static state: phi1 high, INV1 setting the bias and INV2 amplifying with
its DC loop closed. It reads I(VDDA) at each step and changes the TRIM sources with `alter`, so
the netlist is never parsed again and a mismatch sample keeps its mismatch.

1. The corner's temperature and supply are read, and the bench moves to 27 C and 1.8 V with
   the search's own tolerances (`doc/budget.md`, Bench tolerances).
2. Both legs are set together, bit by bit from the top. A bit stays on while the current is at
   or below the target.
3. With the MP code held, the MN leg is searched again from zero in the same way. This gives
   steps of about half the size of step 2.
4. Where every visited point lies above the target, the lowest code is measured as well, since
   neither pass visits it.
5. The visited point nearest the target wins, with ties to the lower code word (MP code plus 16
   times the MN code). `trim_ok` is 1 only where the visited points bracket the target.
6. The bench returns to the corner's temperature and supply with the code held.

So one search takes 2n operating points for n bits a leg (8 here), and 2n + 1 only in step 4.
`make bench-trim` counted 8 at tt_27, ss_m40 and ff_85 (run bench-trim-2026-12-22-2002).
`tests/test_trim.py` runs the rendered loop in ngspice on a stand-in circuit and checks it against
the Python twin in `arctrim/trim.py`.

## Hand check of gain and UGF

`python3 -m arctrim hand-check` sets up the amp bench at tt 27 C with the code that the search
picks and compares three figures of the amplifying inverter (INV2, phi1 high) with simulation.
Each ratio of simulation to hand figure has a bound, and the step exits non-zero with one line
naming any figure outside its bound. In run hand-2026-12-22-2002 the operating point gives gm = 153 uS
in total and gds = 1.09 uS on the schematic.

| figure | hand or operating point | simulation | ratio | bound |
|---|---|---|---|---|
| DC gain, (gmn + gmp)/(gdsn + gdsp), against the AC at 1 kHz | 42.95 dB | 42.95 dB | 1.000 in V/V | 0.99 to 1.01 |
| UGF, gm / 2 pi C with the 45 fF load alone | 541 MHz | 411 MHz | 0.76 | none |
| UGF, with the drain junctions and gate-drain overlaps (12.2 fF) added to the load | 426 MHz | 411 MHz | 0.965 | 0.90 to 1.01 |
| gate capacitance of INV2, op parameter cgg against the gate current in AC at the same bias | 95.1 fF | 105.4 fF | 1.108 | 1.00 to 1.20 |

The bounds follow from what each hand figure leaves out.

- **Gain.** At 1 kHz the AC and the operating point linearise INV2 at the same point, and apart
  from the off role switches nothing else loads OUT2, so the two gains agree to the third decimal.
  We allow 1%.
- **UGF.** The hand figure takes VSP and VSN as still. At the UGF the output current returns
  through them, so they move and take some of the drive, and the AC lands 3.5% under the hand
  figure. This loss grows with the output current and so with the load. A second 45 fF load on
  OUT2 brings the AC to 192 MHz and the ratio to 0.452 (the second-load case in
  `tests/test_handcheck.py`), where gm over the doubled load and the drain junctions gives 238 MHz.
  The lower bound of 0.90 leaves room for that loss at other sizings. The only effect that speeds
  the AC is feed-forward through the gate-drain overlaps, which is well under 1%, so the upper
  bound is 1.01 and a hand figure with too much capacitance fails.
- **Gate capacitance.** cgg is the intrinsic gate capacitance. The gate current in AC also
  carries the gate-source and gate-drain overlaps, 10.3 fF here, which is the whole gap
  (95.1 + 10.3 = 105.4 fF). The AC must therefore read above cgg, and we allow the overlaps up to
  a fifth of cgg.

A factor of 2 in any figure fails its bound. The extracted cell adds the wiring and the couplings
of OUT to VSP and IN (about 10 fF an output), which brings the AC to 307 MHz at tt 27 C on the
extracted netlist (run variant-chosen-2026-12-22-2002). The hand check runs on the schematic only.
The gate capacitance that `doc/trim-study.md` quotes for each variant is the operating point's
cgg, so those figures compare variants but understate the load by the overlaps, a tenth here.

## Low supply

The stretch rows at 1.62 V are not met. The amplifier stack needs Vtn + |Vtp| of the regular-Vt
inverters plus the drop across the legs, and with the 27 C code held the extracted UGF falls to
36.4 MHz at sf -40 C (run variant-chosen-2026-12-22-2002) and 53.6 MHz at ss -40 C at the
crossing of `doc/crossings.md`. Three attempts are recorded, each from `doc/trim-study.md` (run
study-2026-12-22-1959, at the study's points) and, where drawn, from `doc/variants/`.

| attempt | worst UGF at 1.62 V | gain at 1.8 V | why it was not kept |
|---|---|---|---|
| regular-Vt inverters, VCM 0.38 VDD (chosen) | 55 MHz schematic at fs -40 C; 47.4 MHz schematic and 36.4 MHz extracted at sf -40 C (variant chosen) | 41.9 to 43.9 dB | best input capacitance and gain margin |
| lvt pfet inverters at L = 1 um (lvt-pfet-1um) | 65 MHz schematic | 36.6 to 37.7 dB | misses the gain row |
| lvt inverters at L = 1.5 um (lvt-1v5um) | 149 MHz schematic at ss -40 C | 39.3 to 39.8 dB | keeps the gain row by 1.3 dB, with 207 fF of gate capacitance |
| lvt inverters at L = 2 um (lvt-2um) | 169 MHz schematic at ss -40 C; 156.0 MHz schematic and 122.0 MHz extracted at sf -40 C (variant lvt-2um) | 41.2 to 42.4 dB | three times the gate capacitance, for part 1 to weigh |

This miss stays in `signoff/pending`, and so does the crossing at ss -40 C and 1.62 V
(`doc/crossings.md`).

## gm/ID tables

`python3 -m arctrim gmid` sweeps VGS of `nfet_01v8`, `pfet_01v8` and their lvt variants at the 15
corners of the specification, with one ngspice a corner that loads the models once, and writes
`tables/gmid/DEVICE/CORNER.tsv` (run gmid-2026-12-22-2053, 11 s on 8 cores). Each row holds
ID/W, gm/ID, gm/gds, fT and Cgg/W at one L, VDS, VSB and VGS. For a pfet the voltages are
magnitudes. Cgg is the model's cgg plus the gate-source and gate-drain overlaps, because BSIM4's
cgg leaves the overlaps out, and fT is gm / (2 pi Cgg).

| axis | points | reason |
|---|---|---|
| VGS | 0 to 1.8 V in 50 mV steps | the whole supply |
| VDS | 0.05, 0.15, 0.45, 0.9 and 1.8 V | the legs sit in triode at 50 to 160 mV, the inverters near 0.6 to 1 V |
| VSB | 0 and 0.4 V | the inverters' sources sit up to 0.1 V from their rails |
| L | 0.15, 0.18, 0.25, 0.5, 1, 2, 4 and 8 um (0.35, 0.5, 1, 1.5, 2, 4 and 8 um for the lvt pfet) | the edges of the bins of the kit's continuous models, from the least L to 8 um, which are the lengths the models were fitted at |
| W | 3 um (nfet_01v8), 5 um (pfet_01v8), 1 um (both lvt devices) | sbamp's finger widths |

W is fixed per device because the kit's threshold depends on W (the narrow-width terms of the
models and the W term of each device's `delvto`), so a table stands only for its own width and a
wider device is counted in fingers. The lookup (`arctrim.gmid`) fits a cubic spline in VGS, a
monotone cubic in log VDS, and straight lines in VSB and in log L. ID/W, gm/gds, fT and Cgg/W
are interpolated as logarithms.

`python3 -m arctrim gmid-check` sets the lookup against a direct `op` of the same device at
points off the grid. The first point is the cross-check: sbamp's inverter nfet near its
operating point at tt 27 C, moved off every axis of the grid, L included. Its gm/ID must agree
within 2%, and `tests/test_gmid.py` runs it in CI. The other points show where the tables are
weak. Run gmid-check-2026-12-22-2101, error of the table in %:

| device | L um | VGS V | VDS V | VSB V | op gm/ID | ID/W | gm/ID | gm/gds | fT | Cgg/W |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 (cross-check) | 0.7 | 0.63 | 0.62 | 0.06 | 20.17 | -8.10 | -0.60 | -10.56 | -8.94 | +0.08 |
| nfet_01v8 | 0.5 | 0.63 | 0.62 | 0.06 | 21.00 | +0.25 | -0.77 | -0.09 | -0.44 | -0.18 |
| pfet_01v8 | 0.5 | 0.96 | 0.96 | 0.16 | 17.41 | +2.67 | -1.55 | -0.64 | +1.48 | -0.43 |
| nfet_01v8_lvt | 8 | 0.9 | 0.06 | 0 | 2.35 | +2.22 | -0.82 | -12.17 | +0.36 | +0.05 |
| pfet_01v8_lvt | 8 | 0.9 | 0.16 | 0 | 3.38 | -0.95 | -0.01 | +2.79 | -0.85 | +0.49 |
| pfet_01v8 | 0.7 | 0.95 | 0.9 | 0.1 | 17.40 | +12.56 | -0.46 | -11.18 | +10.57 | +1.30 |
| nfet_01v8_lvt | 5.6 | 0.55 | 0.08 | 0 | 12.07 | -2.90 | +5.21 | +82.14 | +2.84 | -2.05 |
| pfet_01v8_lvt | 5.6 | 0.8 | 0.12 | 0 | 4.04 | +3.62 | +0.63 | -6.67 | +4.95 | -1.66 |
| nfet_01v8 | 0.35 | 0.42 | 0.3 | 0.2 | 26.79 | -15.46 | -0.92 | -2.42 | -17.74 | +1.77 |
| pfet_01v8 | 0.21 | 0.7 | 1.2 | 0 | 15.39 | +6.46 | +3.71 | +4.66 | +9.57 | +0.69 |
| nfet_01v8_lvt | 1.4 | 1.23 | 0.3 | 0.3 | 1.72 | +2.33 | +5.62 | +10.38 | +8.79 | -1.91 |
| pfet_01v8_lvt | 0.7 | 0.52 | 0.7 | 0 | 9.96 | +8.75 | -2.77 | +0.98 | +2.21 | +2.65 |
| nfet_01v8 | 8 | 0.47 | 0.07 | 0 | 23.49 | -1.98 | -0.31 | +29.71 | -0.70 | -1.54 |

The cross-check passes at -0.60%. At a bin-edge length, with VGS, VDS and VSB between grid
points, ID/W stays within 2.7% and gm/ID within 1.6% (rows 2 to 5). Between two bin edges gm/ID
still stays within 6%, but ID/W at a fixed VGS misses by up to 15%. The threshold does not follow
log L between the edges, and in weak and moderate inversion a few millivolts of threshold move
the current by that much. gm/gds is poor wherever VDS lies in deep triode between two grid
points (up to +82% at 80 mV), since gds changes steeply there. A sizing read from the tables
therefore takes its lengths at bin edges and does not trust gm/gds of a device in triode.

## Starting point from the tables

`python3 -m arctrim start` runs the amp bench (schematic, code searched at 27 C and held) at
tt 27, sf -40 and ff 85 C, and estimates the same figures from the tables alone at the code the
bench picked. The estimate solves the bias loop as the bench sets it up. INV1, with its input on
VCM, drives VB, INV2 sits at its trip point, and the MP and MN legs, with the held code, carry
the current of both inverters. The gain is (gmn + gmp) / (gdsn + gdsp) of INV2, and the UGF is
gm / (2 pi 45 fF). Below the tables' least VDS of 50 mV the legs are treated as resistors. Run
start-2026-12-22-2101, estimate / bench:

| corner | code | I(VDDA) uA | gain dB | UGF MHz | VB V | VSP V | VSN V | trip point V |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 102 | 8.01 / 7.96 | 42.9 / 43.0 | 539 / 411 | 0.779 / 0.781 | 1.641 / 1.642 | 0.056 / 0.056 | 0.685 / 0.685 |
| sf -40 C | 152 | 3.61 / 3.61 | 43.5 / 43.5 | 304 / 238 | 0.570 / 0.568 | 1.761 / 1.762 | 0.066 / 0.066 | 0.683 / 0.683 |
| ff 85 C | 50 | 10.15 / 9.98 | 41.9 / 41.9 | 595 / 422 | 0.780 / 0.784 | 1.546 / 1.545 | 0.094 / 0.095 | 0.685 / 0.685 |

| corner | current ratio | gain ratio (V/V) | UGF ratio, 45 fF alone | UGF ratio, with INV2's own 11.7 to 12.3 fF |
|---|---|---|---|---|
| tt 27 C | 1.01 | 1.00 | 1.31 | 1.03 |
| sf -40 C | 1.00 | 1.00 | 1.28 | 1.00 |
| ff 85 C | 1.02 | 1.00 | 1.41 | 1.12 |

The current and the gain come within 2%, and every bias node within 4 mV, so the tables carry
the held current over process and temperature as well as the bench does. The UGF is the one
ratio more than 20% from 1, and the reason is the capacitance that the tables do not hold.
OUT2 carries INV2's own drain junctions and gate-drain overlaps besides the 45 fF load, 11.7 to
12.3 fF by the bench's operating point (`capbd` and `cgdo`, printed by the step). With that
capacitance added the ratio falls to 1.00 to 1.03 at tt 27 and sf -40 C and to 1.12 at ff 85 C.
The remaining 12% at ff 85 C is most likely the loss through the moving source nodes VSP and
VSN that the hand check describes, which grows with the output current, but we have not
measured it there. A sizing read from the tables should therefore add about 12 fF to each
output's load and keep a tenth of UGF margin at the fast corners.
