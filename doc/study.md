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
| INV1, INV2 pfet | pfet_01v8_lvt | 5/3 | 2 fingers |
| INV1, INV2 nfet | nfet_01v8_lvt | 3/2 | 1 finger |
| MP unit | pfet_01v8_lvt | 1/8 | 2 base units, plus 1, 2, 4 and 8 switched |
| MN unit | nfet_01v8_lvt | 1/8 | 2 base units, plus 1, 2, 4 and 8 switched |
| role switches and trim selectors | nfet_01v8, pfet_01v8 | 0.42/0.15 and 0.84/0.15 | transmission gates |
| trim inverters and tie-offs | nfet_01v8, pfet_01v8 | 0.42/0.15 and 0.84/0.15 | one inverter a bit, on VDDA |

An enabled segment's gate joins VB through a transmission gate. A disabled one's gate is tied to
its rail (VDDA for an MP segment, VSS for an MN segment) by a small device, so it is off. The
binary ratios come from `m` on the kit's device, never from `m=` on a subcircuit.

The inverters are of lvt devices since the supply-current window below. The sections up to it
tell how the regular-Vt sizing before it was reached, which stays as the variant
`regular-inverters`.

## What changed from the trim probe, and why

We started from the trim probe (inverters of 120/0.5 and 24/0.5, MP 2/4 and MN 1/4 repeated,
VCM near 0.72 V). Three changes were needed, and each was checked by a run.

**Legs of lvt devices.** The trim is set once per die, at 27 C and 1.8 V, and then held (design
review R1). The probe's regular-Vt legs sit near threshold, so with the code held their current
follows temperature. The held tt code gives 2.85 uA and 179 MHz at -40 C against 8.02 uA at 27 C,
and 12.75 uA at ff 85 C (run trim-study-2026-12-23-0523, `doc/trim-study.md`, variant regular-legs). Legs of lvt
devices at W/L = 1/8 have more gate overdrive, act more like resistors and follow temperature much
less (4.19 to 9.98 uA over the same points, variant regular-inverters).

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
units to keep the codes centred, which gives 178.0 MHz at sf -40 C (variant regular-inverters, run
variant-regular-inverters-2026-12-23-0527). The narrow inverters also cut the gate capacitance that the
amplifier puts on an integrator from 242 fF to 95 fF at tt 27 C (run trim-study-2026-12-23-0523).

Each figure in the table comes from `python3 -m arctrim variant NAME` (or `make variant
NAME=...`), which lays `design/variants/NAME.toml` over the committed sizing, draws it, runs
signoff's drc, lvs, pex and spec checks on it and a schematic sim, and writes
`doc/variants/NAME.md`. Runs of 2026-12-22 at 20:02 and 20:03.

| sizing | worst UGF at 1.8 V, schematic | extracted | worst gain at 1.8 V | I(VDDA) at 1.8 V | area | gate capacitance |
|---|---|---|---|---|---|---|
| regular-inverters (8 and 3 fingers, base 9) | 237.8 MHz (sf -40 C) | 178.0 MHz (sf -40 C) | 41.9 dB (ff 85 C) | 3.61 to 10.89 uA | 1224.5 um2 | 95 fF |
| wide (24 and 8, base 6) | 249.5 MHz (sf -40 C) | 129.1 MHz (sf -40 C) | 41.7 dB (ff 85 C) | 4.47 to 10.18 uA | 1384.8 um2 | 242 fF |
| narrow-12-4 (base 6) | 249.0 MHz (sf -40 C) | 170.9 MHz (sf -40 C) | 41.9 dB (ff 85 C) | 3.98 to 10.71 uA | 1276.8 um2 | |
| narrow-8-3 (base 6) | 237.5 MHz (sf -40 C) | 177.6 MHz (sf -40 C) | 41.9 dB (ff 85 C) | 3.61 to 10.89 uA | 1224.5 um2 | 95 fF |
| narrow-6-2 (base 6) | 213.9 MHz (fs -40 C) | 174.1 MHz (fs -40 C) | 41.9 dB (ff 85 C) | 3.30 to 11.11 uA | 1120.2 um2 | |
| lvt-2um (lvt inverters at L = 2 um, base 2) | 309.4 MHz (sf -40 C) | 232.4 MHz (ff 85 C) | 41.2 dB (fs 85 C) | 6.56 to 8.99 uA | 1356.4 um2 | 295 fF |

The gate capacitances come from `doc/trim-study.md` (run trim-study-2026-12-23-0523), which does not run the
narrow-12-4 and narrow-6-2 steps. The extracted UGF is 0.74 to 0.76 times the schematic's at
every corner of the regular-inverters sizing, and the gain and current are the same, since the extraction
adds capacitance only. narrow-8-3 differs from regular-inverters only in its leg base. Its figures nearly
repeat those of regular-inverters, but the ss code is 255, both legs at the top of their range, which is why
the leg base went to 9.

The gain margin at ff 85 C is 3.9 dB over the 38 dB row, against 2.4 dB in the probe.

## The lvt inverter alternative

Inverters of lvt devices at L = 2 um (8 and 3 fingers, leg base 2) follow temperature and supply
far less. Drawn and extracted (run variant-lvt-2um-2026-12-22-2003, `doc/variants/lvt-2um.md`),
they give 41.2 to 42.4 dB, 232.4 to 268.7 MHz and 6.56 to 8.99 uA with the code held over the
15 corners, and 122.0 MHz at sf -40 C and 1.62 V, in 1356.4 um2. The cost is the gate
capacitance, 295 fF at tt 27 C against 95 fF (run trim-study-2026-12-23-0523), which lowers the
integrators' feedback factor. The supply-current window below takes up an lvt amplifier with
far less gate.

## The supply-current window

The trim is set at 27 C and 1.8 V and held (design review R1), and the supply_current row asks
12 to 20 uA for the whole modulator at every corner. We aim for 0.5 uA of room to each end, which
leaves 7 uA for the spread of the amplifier and of the rest together. With the code held, the
regular-Vt sbamp drew 3.61 uA at sf -40 C and 10.89 uA at sf 85 C on the extracted cell (run
variant-regular-inverters-2026-12-23-0527), a spread of 7.3 uA, because its inverters and legs share a
headroom of VDD less both thresholds, and both move with temperature. So no rest of the
modulator could close the window around it.

The rest of the modulator draws 3.2 to 3.6 uA besides the ladder at the 15 corners (drivers and
comparator, `doc/budget.md`), and the ladder does not move with temperature there. We weighed
these candidates, each a committed variant run through `python3 -m arctrim variant NAME`:

| candidate | held I(VDDA), extracted | least gain | least UGF, extracted | least UGF at 1.62 V | INV2 gate at tt 27 C | run |
|---|---|---|---|---|---|---|
| regular-inverters, 8 uA | 3.61 to 10.89 uA | 41.9 dB | 178.0 MHz (sf -40 C) | 36.4 MHz | 100.3 fF | variant-regular-inverters-2026-12-23-0527 |
| regular-7ua, the same trimmed to 7 uA | 3.26 to 9.52 uA | 41.9 dB | 156.9 MHz (sf -40 C) | 34.1 MHz | | variant-regular-7ua-2026-12-23-0429 |
| p-lvt-p30-n20-2-1, lvt pfets 2 of 5/3 um, an nfet of 3/2 um, leg base 2 | 6.67 to 8.91 uA | 42.6 dB | 178.2 MHz (fs 85 C) | 115.8 MHz | 165.0 fF | variant-p-lvt-p30-n20-2-1-2026-12-23-0428 |
| lvt-w2-p30-n20, the same with pfets of 2/3 and an nfet of 1/2 um | 3.13 to 7.46 uA, the trim short of 8 uA at every process | 39.2 dB | 86.9 MHz (ss 85 C) | 47.0 MHz | | variant-lvt-w2-p30-n20-2026-12-23-0533 |
| lvt-w2-p30-n20-base5, the same with a leg base of 5 | 3.22 to 7.74 uA, the trim short of 8 uA at every process | 39.1 dB | 89.4 MHz (ss 85 C) | 48.2 MHz | | variant-lvt-w2-p30-n20-base5-2026-12-23-0534 |

The regular-Vt sbamp at 7 uA would need the rest within 9.24 to 9.98 uA at sf -40 C and
sf 85 C, which a ladder of 6.0 to 6.5 uA gives at the 15 corners. That leaves 0.3 uA beside the
aim, which the ladder's resistor corners (-13% and +18%) take many times over at the crossings,
and its UGF keeps only 4.6% over the amp_ugf row. Narrower lvt fingers cut the gate further, but
they need more gate overdrive, so the trim can no longer reach 8 uA and the UGF falls far under
the row. We took p-lvt-p30-n20-2-1 at the 8 uA trim target of `specs/idsm.toml`, with the ladder
at 5 uA. `python3 -m arctrim window` adds the rest to the held current of the sign-off's own amp
runs, and gives 14.86 uA (ss -40 C) to 17.37 uA (sf 85 C), at least 2.63 uA from either end
(`doc/budget.md`).

What the lvt amplifier costs the integrators comes from `python3 -m arctrim hand --extracted`, run
hand-2026-12-23-0508, which passed every judged figure:

- INV2's gate is 165.0 fF at tt 27 C, so the committed capacitors need 39 dB for the yield, and
  the amplifier's least gain is 42.6 dB (fs 85 C).
- The least swing room is 38 mV above the rest level at fs 85 C, against the 30 mV aim, with the
  second integrator's larger excursion below the rest level as committed. C12 halved now leaves
  the gain range at eight corners, by up to 103 mV, so it can show in the conversion itself
  (design review D4).
- The fit of the settle deck meets the hand model at 0.991 to 1.035 on the schematic. The output
  settles more slowly than with the regular-Vt inverters (fast tau 6.05 to 8.24 ns, and a VB tail
  of 14 to 21 ns whose share is 25% at tt 27 C and up to 115% at ff 85 C). What matters is the
  difference between the rising and the falling step, which now costs up to 0.50 LSB (sf -40 C,
  schematic) against 0.31 LSB before. That is half of the conversion_error row's 1 LSB, so the
  conv bench of part 3 must show the total inside the row.
- The hand check's UGF needed INV1's role switches in its model, because with 164 fF of gate on
  INV1 their resistance puts a pole near the UGF (see Hand check below).

## Trim range

`python3 -m arctrim trim-range --variant regular-inverters` (run trim-range-2026-12-23-0517,
`doc/trim-range.md` and `doc/trim-range.png`) sweeps I(VDDA) of the schematic in the static state
of the search for every code, with both legs at one code, at the 15 corners and at VCM from 0.34
to 0.42 VDD, for the committed lvt sbamp and for the regular-Vt inverters before it. For each
process it takes the code nearest the 8 uA target at 27 C and holds it at -40 and 85 C, as the
die's trim would. The step exits non-zero because at some ratios a process can't reach the
target with any code, which the document lists.

At the committed 0.38 VDD the held codes of the lvt sbamp run from 5 (ff) to 13 (ss) out of 0 to
15, so four bits a leg with a base of two units leave two codes of margin at the top. The held
current runs from 6.56 uA (sf -40 C) to 9.02 uA (ss 85 C), a spread of 2.45 uA, so the rest of the
modulator may draw anything from 5.44 to 10.98 uA at every corner. VCM is less critical than with
the regular-Vt inverters. Every process reaches the target from 0.38 to 0.42 VDD, with spreads of
2.45 to 2.99 uA, while 0.36 VDD puts ss and fs out of reach. The regular-Vt inverters spread by
7.11 uA at 0.38 VDD, which left the rest only 8.41 to 9.30 uA, and by 9.33 uA at 0.40 VDD, wider
than the window.

The trim sets the 27 C level only, so no number of bits and no unit size narrows the spread over
temperature. With a base of two units one code moves the lvt sbamp's current by 0.34 (ss) to
0.86 uA (ff) near the target, so after the first pass the held currents at 27 C lie between 7.60 and 8.12 uA, and the
bench's second pass on the MN leg halves that step. That error of a few tenths of a uA is small
against the 2.6 uA of room that the window leaves (`doc/budget.md`), so the lvt sbamp keeps four
bits a leg, the 1/8 unit and the base of two. A finer unit would need a fifth bit a leg, which
changes sbamp's trim ports and the sign-off's port list, and the window does not ask for it.

The amp bench agrees with the sweep. At tt 27 C and 0.38 VDD its search picks 8 on both legs and
reads 7.921 uA, the sweep's figure for code 8. Its second pass, on the MN leg alone, can move the
code by one fine step, as at 0.42 VDD, where it holds MP 6 and MN 8 at 8.010 uA against the
sweep's 8.255 uA at code 7.

With the code held, the extracted amplifier draws 6.67 to 8.91 uA (run
variant-chosen-2026-12-23-0504), close to the schematic's range above. The rest of the modulator
is estimated part by part until part 2 draws it (`doc/budget.md`).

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
`make bench-trim` counted 8 at tt_27, ss_m40 and ff_85 (run bench-trim-2026-12-23-0533).
`tests/test_trim.py` runs the rendered loop in ngspice on a stand-in circuit and checks it against
the Python twin in `arctrim/trim.py`.

## Hand check of gain and UGF

`python3 -m arctrim hand-check` sets up the amp bench at tt 27 C with the code that the search
picks and compares three figures of the amplifying inverter (INV2, phi1 high) with simulation.
Each ratio of simulation to hand figure has a bound, and the step exits non-zero with one line
naming any figure outside its bound. In run hand-check-2026-12-23-0505 the operating point gives
gm = 83.8 uS in total and gds = 0.534 uS on the schematic.

| figure | hand or operating point | simulation | ratio | bound |
|---|---|---|---|---|
| DC gain, (gmn + gmp)/(gdsn + gdsp), against the AC at 1 kHz | 43.91 dB | 43.91 dB | 0.999 in V/V | 0.99 to 1.01 |
| UGF, gm / 2 pi C with the 45 fF load alone | 296 MHz | 218 MHz | 0.74 | none |
| UGF, with the drain junctions and gate-drain overlaps (2.7 fF) added to the load | 280 MHz | 218 MHz | 0.78 | none |
| UGF of the small-signal model with VSP, VSN, VB and INV1's role switches | 217 MHz | 218 MHz | 1.004 | 0.97 to 1.03 |
| gate capacitance of INV2, op parameter cgg against the gate current in AC at the same bias | 164.0 fF | 165.9 fF | 1.011 | 1.00 to 1.20 |

The bounds follow from what each hand figure leaves out.

- **Gain.** At 1 kHz the AC and the operating point linearise INV2 at the same point, and apart
  from the off role switches nothing else loads OUT2, so the two gains agree to the third decimal.
  We allow 1%.
- **UGF.** The model (`open_loop_gain` in `arctrim/settle.py`) drives IN2 and leaves OUT2, VSP,
  VSN, VB, IN1 and OUT1 free, with every device's conductances and charges from the operating
  point and INV1's role switches as the conductances that the op gives them. The switches are what
  the single pole of INV2 missed. INV1 sets the bias through a minimum transmission gate from IN1
  to VCM and another from OUT1 to VB, and with 164 fF of gate on INV1 their resistance puts a pole
  near the UGF, which takes a quarter of the drive. With the regular-Vt inverters of 95 fF the
  single pole had landed within 3.5%. A second 45 fF load on OUT2 brings the AC to 94 MHz and the
  ratio to 0.433 (the second-load case in `tests/test_handcheck.py`), while the model with the
  doubled load gives 92.5 MHz, so the model follows the load as well. Leaving the switches out
  fails the bound, and so does a factor of 2.
- **Gate capacitance.** cgg is the intrinsic gate capacitance. The gate current in AC also
  carries the gate-source and gate-drain overlaps, 1.9 fF here, which is the whole gap. The AC must
  therefore read above cgg, and we allow the overlaps up to a fifth of cgg.

The extracted cell adds the wiring and the couplings of OUT to VSP and IN, which brings the AC to
199.2 MHz at tt 27 C on the extracted netlist (run variant-chosen-2026-12-23-0504). The hand check
runs on the schematic only. The gate capacitance that `doc/trim-study.md` quotes for each variant
is the operating point's cgg, so those figures compare variants but understate the load by the
overlaps.

## Low supply

The stretch rows at 1.62 V are not met. The amplifier stack needs Vtn + |Vtp| of the inverters
plus the drop across the legs, and with the 27 C code held the extracted UGF of the lvt sbamp
falls to 115.8 MHz at fs -40 C (run variant-chosen-2026-12-23-0504), and to 118.0 and 139.9 MHz
at the crossings of `doc/crossings.md` (ss -40 C and ff 85 C). The regular-Vt inverters before it
gave 36.4 MHz at sf -40 C. The attempts are recorded from `doc/trim-study.md` (run
trim-study-2026-12-23-0523, at the study's points) and, where drawn, from `doc/variants/`.

| attempt | worst UGF at 1.62 V | gain at 1.8 V | why it was not kept |
|---|---|---|---|
| lvt inverters, pfets 2 of 5/3 um and an nfet of 3/2 um (committed) | 124.1 MHz schematic and 115.8 MHz extracted at fs -40 C (variant chosen) | 42.6 to 44.3 dB | kept for the supply-current window |
| regular-Vt inverters, VCM 0.38 VDD (regular-inverters) | 55 MHz schematic at fs -40 C; 47.4 MHz schematic and 36.4 MHz extracted at sf -40 C (run variant-regular-inverters-2026-12-23-0527) | 41.9 to 43.9 dB | a held current spread of 7.3 uA |
| lvt pfet inverters at L = 1 um (lvt-pfet-1um) | 65 MHz schematic | 36.6 to 37.7 dB | misses the gain row |
| lvt inverters at L = 1.5 um (lvt-1v5um) | 149 MHz schematic at ss -40 C | 39.3 to 39.8 dB | keeps the gain row by 1.3 dB, with 207 fF of gate capacitance |
| lvt inverters at L = 2 um (lvt-2um) | 169 MHz schematic at ss -40 C; 156.0 MHz schematic and 122.0 MHz extracted at sf -40 C (variant lvt-2um) | 41.2 to 42.4 dB | 295 fF of gate capacitance |

This miss stays in `signoff/pending`, and so do the crossings at 1.62 V (`doc/crossings.md`).

## gm/ID tables

`make tables` runs `python3 -m arctrim gmid`, which sweeps VGS of `nfet_01v8`, `pfet_01v8` and
their lvt variants at each width of the grid and the 15 corners of the specification, and writes
`build/tables/gmid/DEVICE/wW/CORNER.tsv` with W in um (`nfet_01v8_lvt/w3/tt_27.tsv`). The tables
are a view of the installed kit, so they are built and never committed. Make sweeps them again
when `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, the grid in
`templates/gmid/grid.toml` or the sweep deck changes, and `make gmid-check` and `make start` build
them first. Each device has one ngspice a width and corner, which loads the models once. Run
gmid-2026-12-23-0504 took 1019 core-s, 9.1 min on 2 cores, with at most 0.79 GB for one ngspice.

Each row holds ID/W, gm/ID, gm/gds, fT and Cgg/W at one L, VDS, VSB and VGS. For a pfet the
voltages are magnitudes. Cgg is the model's cgg plus the gate-source and gate-drain overlaps,
because BSIM4's cgg leaves the overlaps out, and fT is gm / (2 pi Cgg).

| axis | points | reason |
|---|---|---|
| VGS | 0 to 1.8 V in 50 mV steps | the whole supply |
| VDS | 0.05, 0.15, 0.45, 0.6, 0.9 and 1.8 V | the legs sit in triode at 50 to 160 mV, the inverters near 0.55 to 1 V, and the gds of the lvt inverters' pfet bends too sharply between 0.45 and 0.9 V for one interval |
| VSB | 0, 0.1, 0.2, 0.4 and 0.6 V | the regular inverters' sources sit up to 0.16 V from their rails and the lvt inverters' VSP up to 0.49 V under VDD, and the body effect bends too much for a straight line from 0 to 0.4 V |
| L | the kit's bin edges, 0.15, 0.18, 0.25, 0.5, 1, 2, 4 and 8 um (0.35, 0.5, 1, 1.5, 2, 4 and 8 um for the lvt pfet), and three points between each pair, evenly spaced in 1/L | inside a bin the models' parameters are linear in 1/L |
| W | 3 um (nfet_01v8), 5 um (pfet_01v8), 1 and 3 um (nfet_01v8_lvt), 1 and 5 um (pfet_01v8_lvt) | sbamp's finger widths, those of the lvt devices in the legs and in the lvt inverters |

Each table holds one W, because the kit bins its models in W as well as L and its threshold
depends on W (the narrow-width terms of the models and the W term of each device's `delvto`). A
table therefore stands only for its own width, and a wider device is counted in fingers. In run
gmid-2026-12-23-0504 at tt 27 C, with VGS = VDS = 0.9 V and L = 8 um, nfet_01v8_lvt draws 13% more
ID/W at 3 um than at 1 um. `start` reads each role's table at the role's own W and fails with one
line where the grid holds no table of that width, and a table whose second line gives another W
than its folder is refused.

The lookup (`arctrim.gmid`) fits a cubic spline in VGS, a monotone cubic in log VDS, a cubic
spline in VSB and a cubic spline in 1/L through the five lengths of the bin that holds L. The
spline in L stops at the bin edges, because the models' slopes change there. ID/W, gm/gds, fT and
Cgg/W are interpolated as logarithms. A table lists its bin edges in its third line, and
`gmid-check` and `start` refuse a table whose grid differs from `grid.toml`, so tables left from
another grid fail rather than mislead.

### The check point

`python3 -m arctrim gmid-check` sets the lookup against a direct `op` of the same device at
points off the grid. The check point is sbamp's inverter nfet near its operating point at tt
27 C, moved off every axis, L included (L = 0.7 um, VGS = 0.63 V, VDS = 0.62 V, VSB = 0.06 V). Each
of the four figures that the starting point reads has a bound there, and the step exits non-zero
with one line naming each figure past its bound. The starting point holds its current and gain to
3% of the bench (below), so the tables may take a third of that. gm/gds moves fastest with VDS and
gets 2%, which is 0.17 dB of gain.

| figure | bound | run gmid-check-2026-12-22-2101, bin edges alone | run gmid-check-2026-12-23-0328 | run gmid-check-2026-12-23-0517, VDS point at 0.6 V |
|---|---|---|---|---|
| ID/W | 1% | -8.10% | +0.03% | -0.00% |
| gm/ID | 1% | -0.60% | +0.01% | -0.02% |
| gm/gds | 2% | -10.56% | +0.46% | +0.06% |
| fT | 1% | -8.94% | +0.10% | -0.02% |

The earlier tables held the bin edges alone and were interpolated straight in log L. At the
same VGS, VDS and VSB with L on the edge at 0.5 um, the same run was within 0.8% in all four
figures, so the errors at 0.7 um came from L. Inside a bin the models' parameters, the threshold
shift among them, follow 1/L, which a straight line in log L between edges a factor of 2 apart
does not. With gm/ID at 20 /V the 8.1% of ID/W is only 4 mV of gate voltage, and gm/gds and fT
move with it. The straight line in VSB over 0 to 0.4 V added most of the rest, about 0.8% of
gm/ID at the edge.

`tests/test_gmid.py` runs the check point in CI against the fixture
`tests/cases/gmid_nfet_01v8_tt_27.tsv`, the table of `nfet_01v8` at tt 27 C over the bin from 0.5
to 1 um, which `python3 -m arctrim gmid-fixture` writes. `tests/test_gmid_tables.py` sweeps that
bin afresh and holds the fixture to it, so CI never needs the full tables.

### Between the bin edges

Run gmid-check-2026-12-23-0517 also sets each device at each of its widths against the tables at
the middle in 1/L of every interval of its L grid, where a lookup lies furthest from a grid
point. The inverter nfet sits at the check point's VGS, VDS and VSB, and each other device at a
saturated bias of its own in moderate inversion. The largest error of any bin, in %:

| device | W um | VGS V | VDS V | VSB V | ID/W | gm/ID | gm/gds | fT |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 3 | 0.63 | 0.62 | 0.06 | -0.06 (4 to 8 um) | +0.06 (4 to 8 um) | +0.54 (0.18 to 0.25 um) | +0.10 (0.18 to 0.25 um) |
| pfet_01v8 | 5 | 0.96 | 0.96 | 0.16 | +0.07 (0.18 to 0.25 um) | +0.04 (0.18 to 0.25 um) | +0.55 (0.25 to 0.5 um) | -0.06 (0.25 to 0.5 um) |
| nfet_01v8_lvt | 1 | 0.55 | 0.62 | 0.06 | -0.06 (2 to 4 um) | -0.04 (1 to 2 um) | -0.06 (0.25 to 0.5 um) | -0.10 (0.25 to 0.5 um) |
| nfet_01v8_lvt | 3 | 0.55 | 0.62 | 0.06 | +0.22 (0.25 to 0.5 um) | -0.08 (2 to 4 um) | -0.57 (0.25 to 0.5 um) | +0.18 (0.25 to 0.5 um) |
| pfet_01v8_lvt | 1 | 0.6 | 0.96 | 0.06 | +0.06 (0.35 to 0.5 um) | -0.06 (4 to 8 um) | +0.40 (0.35 to 0.5 um) | +0.11 (0.5 to 1 um) |
| pfet_01v8_lvt | 5 | 0.6 | 0.96 | 0.06 | +0.05 (0.35 to 0.5 um) | -0.05 (1.5 to 2 um) | +0.33 (0.5 to 1 um) | +0.07 (0.35 to 0.5 um) |

So in saturation the tables stay within the check point's bounds at every L from the least to
8 um, and not only near the bin edges. A sizing read from them may take any length.

### Where the tables are weak

The other points of the run show what is left. At a bin edge, with VGS, VDS and VSB between grid
points, sbamp's inverter devices are within 0.1% in every figure. VDS has six points only, and
between them the tables are weak in triode and near the edge of saturation, where gds changes
steeply.

| device | W um | L um | VGS V | VDS V | VSB V | op gm/ID | ID/W | gm/ID | gm/gds | fT | Cgg/W |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 3 | 0.5 | 0.63 | 0.62 | 0.06 | 21.00 | +0.00 | -0.05 | -0.03 | +0.00 | +0.01 |
| pfet_01v8 | 5 | 0.5 | 0.96 | 0.96 | 0.16 | 17.41 | +0.02 | -0.01 | -0.07 | -0.01 | +0.01 |
| nfet_01v8_lvt | 1 | 8 | 0.9 | 0.06 | 0 | 2.35 | +2.22 | -0.82 | -12.17 | +0.36 | +0.05 |
| pfet_01v8_lvt | 1 | 8 | 0.9 | 0.16 | 0 | 3.38 | -0.96 | -0.03 | +2.49 | -0.87 | +0.49 |
| pfet_01v8 | 5 | 0.7 | 0.95 | 0.9 | 0.1 | 17.40 | +0.01 | -0.01 | -0.01 | +0.01 | +0.01 |
| nfet_01v8_lvt | 1 | 5.6 | 0.55 | 0.08 | 0 | 12.07 | -2.16 | +4.83 | +80.67 | +3.24 | -2.05 |
| pfet_01v8_lvt | 1 | 5.6 | 0.8 | 0.12 | 0 | 4.04 | +3.45 | +0.78 | -6.41 | +5.07 | -1.81 |
| nfet_01v8 | 3 | 0.35 | 0.42 | 0.3 | 0.2 | 26.79 | +0.45 | -0.02 | -1.43 | +0.44 | +0.08 |
| pfet_01v8 | 5 | 0.21 | 0.7 | 1.2 | 0 | 15.39 | +0.50 | +0.02 | +0.04 | +0.44 | +0.06 |
| nfet_01v8_lvt | 1 | 1.4 | 1.23 | 0.3 | 0.3 | 1.72 | +0.80 | +3.14 | +4.21 | +3.45 | -1.54 |
| pfet_01v8_lvt | 1 | 0.7 | 0.52 | 0.7 | 0 | 9.96 | +0.03 | +0.05 | -0.27 | +0.03 | +0.00 |
| nfet_01v8 | 3 | 8 | 0.47 | 0.07 | 0 | 23.49 | -1.98 | -0.31 | +29.71 | -0.70 | -1.54 |
| pfet_01v8_lvt | 5 | 3 | 0.63 | 0.63 | 0.49 | 14.72 | +0.00 | -0.03 | -0.13 | +0.05 | +0.02 |
| nfet_01v8_lvt | 3 | 2 | 0.57 | 0.57 | 0.11 | 15.22 | -0.02 | +0.00 | +0.04 | +0.01 | -0.01 |

The legs at 60 to 160 mV read their current within 3.5%, and gm/gds in triode is off by up to 81%
(80 mV). A sizing read from the tables therefore does not trust gm/gds of a device in triode, and
a leg's current from the tables carries a few percent. More VDS points below 0.45 V would close
both, at the cost of a longer sweep.

The VDS point at 0.6 V came with the lvt inverters. At ff 85 C their pfet (5 um, L = 3 um) sits
at VGS = VDS = 0.63 V, near the edge of saturation, where the spline between 0.45 and 0.9 V alone
read gm/gds so low that `start` put the gain under its bound. The last two rows above are the
lvt inverters at that trip point. The VSB point at 0.6 V is there for the same pfet, whose
source lies 0.49 V under VDD at that corner.

## Starting point from the tables

`python3 -m arctrim start` (or `make start`) runs the amp bench (schematic, code searched at 27 C
and held) at tt 27, sf -40 and ff 85 C, and estimates the same figures from the tables alone at
the code the bench picked. It reads the sizing and every table it needs before the bench runs.
The estimate solves the bias loop as the bench sets it up. INV1, with its input on VCM, drives
VB, INV2 sits at its trip point, and the MP and MN legs, with the held code, carry the current of
both inverters. The gain is (gmn + gmp) / (gdsn + gdsp) of INV2, and the UGF is gm / 2 pi C, once
with the 45 fF load alone and once with INV2's own drain junctions and gate-drain overlaps added
(`capbd` and `cgdo` of the bench's operating point, printed by the step), which the tables do not
hold. Below the tables' least VDS of 50 mV the legs are treated as resistors. The bias point is
solved with VDD - VSP and VSN inside the tables' VSB range, and where it lies outside the step
fails with one line naming that range. Each role's table is the one at the role's own W, so the
lvt inverters read nfet_01v8_lvt at 3 um and pfet_01v8_lvt at 5 um, and their legs the same
devices at 1 um. Run start-2026-12-23-0529 (`make start`) on the committed lvt sbamp, estimate /
bench:

| corner | code | I(VDDA) uA | gain dB | UGF MHz, 45 fF alone | VB V | VSP V | VSN V | trip point V | INV2's own fF |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 C | 136 | 8.06 / 7.92 | 43.9 / 43.9 | 299 / 218 | 0.810 / 0.815 | 1.440 / 1.439 | 0.078 / 0.079 | 0.685 / 0.685 | 2.7 |
| sf -40 C | 169 | 6.66 / 6.73 | 44.2 / 44.2 | 321 / 280 | 0.656 / 0.662 | 1.608 / 1.609 | 0.087 / 0.087 | 0.684 / 0.684 | 2.7 |
| ff 85 C | 101 | 8.51 / 8.52 | 42.9 / 42.9 | 277 / 205 | 0.814 / 0.820 | 1.315 / 1.313 | 0.112 / 0.113 | 0.685 / 0.685 | 2.6 |

Three ratios of estimate to bench have a bound, and the step exits non-zero with one line naming
each ratio and corner outside it.

| corner | current | gain (V/V) | UGF, 45 fF alone | UGF with INV2's own capacitance |
|---|---|---|---|---|
| tt 27 C | 1.017 | 0.999 | 1.374 | 1.296 |
| sf -40 C | 0.990 | 1.000 | 1.149 | 1.083 |
| ff 85 C | 0.999 | 0.997 | 1.353 | 1.280 |
| bound | 0.97 to 1.03 | 0.97 to 1.03 | none | 0.97 to 1.15 |

The current and the gain come within 2%, and every bias node within 6 mV, so the tables carry
the held current over process and temperature as well as the bench does. Their bounds of 3% leave
room for the tables' own share, 1% of ID/W and 2% of gm/gds at the check point, and for the legs'
current in triode. The UGF with the load alone is not judged, because it leaves out INV2's own
drain capacitance.

With the lvt sbamp the UGF with INV2's own capacitance misses its bound at tt 27 C and ff 85 C,
so `make start` exits non-zero, and the miss stands in `signoff/pending`
(`arctrim:start:ugf-switches`). The estimate takes INV1's gate and drain as tied to VCM and VB,
but they reach them through minimum role switches. With 164 fF of gate on INV1 their resistance
puts a pole near the UGF, which takes a quarter of the bench's UGF. The hand check's small-signal
model with those switches meets the bench within 1% (Hand check above), so the cause is known.
Bringing it into the estimate needs tables of the switch devices near zero VDS and the gate's
charge split into Cgs and Cgd, which the tables do not hold yet. With the regular-Vt inverters of
`regular-inverters` (run start-2026-12-23-0514, on the sizing committed then) the same ratio was
0.99 to 1.12, inside the bound, because their 95 fF of gate leaves the switches' pole well above
the UGF.

## The integrators around sbamp

This part fixes the capacitors, the reference span, the swing and the settling that the amplifier
must serve. Every figure below comes from `python3 -m arctrim hand --extracted --candidate
p-lvt-p30-n20-2-1`, run hand-2026-12-23-0246 (7.1 min on 8 cores), which runs the `settle`, `swing` and kT/C decks
besides the hand equations, on the committed sbamp and on the lvt candidate of
`design/variants/p-lvt-p30-n20-2-1.toml`. The hand equations are in `arctrim/hand.py`, the decks in
`arctrim/settle.py`. The step exits non-zero where a judged figure misses its aim.

The two amplifiers are those that the current window chose from. In this part "the committed
sbamp" is the one committed when the run was made, with regular-Vt inverters and 100.3 fF of INV2
gate at tt 27 C, now the variant `regular-inverters`. The lvt candidate (pfets of 2 fingers at
L = 3 um, an nfet at L = 2 um, leg base 2) holds its current far better over temperature, at
165.0 fF of gate and a narrower output range, and it is the sbamp committed since the window. The
capacitors below are chosen so that both of them fit. The ladder ran at 2.5 uA in that run, and
the window took it to 5 uA. The lvt sbamp's own figures and the ladder's at 5 uA are in The
supply-current window above and in `doc/budget.md` (run hand-2026-12-23-0508).

### The loop and its capacitors

We take the loop as the paper's Section II describes it. In phi1 the second integrator takes the
first one's output of the period before, in phi2 the first integrator takes the input less the
bit decided at the end of the period before, and the comparator decides on Vo1 + Vo2, which the
level shift through C22 sums at unit weight. With unit weights NTF = (1 - z^-1)^2 needs
a2 = C21/C22 = 1/2, whatever a1 = C11/C12 is, because a 1-bit loop is blind to a common scale of
both integrators. The reference capacitor is precharged across VREFP and VREFN and connected with
the bit's polarity, so the two bits differ by C11 times the span when it is half of C11.

| capacitor | units of 2 x 2 um | fF | set by |
|---|---|---|---|
| C11 | 2 | 18.5 | kT/C: 13.8 fF at half the noise row's power, and the least even count |
| reference | 1 | 9.2 | half of C11, one unit, the least MiM that the kit's generator draws |
| C12 | 20 | 184.9 | the second integrator's swing inside the lvt candidate's gain range, a1 = 1/10 |
| C21 | 8 | 74.0 | a2 = 1/2 |
| C22 | 16 | 147.9 | the leak of the second integrator through INV2's gate, against the yield |
| total | 47 | 434.5 | |

One unit is 9.245 fF in the kit's combined library (2 fF/um2 on a plate grown by 0.15 um each
way, with no corner or temperature dependence), which the `settle` deck confirms by an AC on
copies of the capacitors. The capacitors are in `design/sizing.toml` ([capbank]). The plates
cover 188 um2. The kit generator's array places a 2 x 2 um unit every 5.06 um by 4.20 um, so the
47 units take about 999 um2 before the ring of dummies, which the MiM layer allows over the
switches and logic (`tests/test_layout.py` holds that pitch against Magic).

The reference span is 0.40 VDD (0.72 V at 1.8 V, LSB 0.703 mV), from VREFN at 0.18 VDD to VREFP at
0.58 VDD, centred on VCM at 0.38 VDD ([bias] of the sizing). A wider span would lower the noise in
LSB but ask for a larger C12 to keep the swing.

The total of 434.5 fF is twice the paper's 0.21 pF, and kT/C does not set it. Noise sets C11
alone, 4% of the total. INV2's gate, 100 to 165 fF, sits on the summing node of whichever
integrator the amplifier serves, so C12 and C22 must be large beside it to keep the leak (below),
and C12 must be large beside C11 to keep the second integrator inside the amplifier's gain range
(Swing). Part 1 first chose C12 = 8, C21 = 4 and C22 = 8 units (212.6 fF) for the committed
amplifier alone. With the lvt candidate's gate that set needs 48 dB for the yield, and its swing
leaves the candidate's range at fs 85 C. Matching does not set any of the capacitors, because a
ratio error of C11:C12 or of the reference is a gain error that the two-point calibration
removes, and a2 off by a few per cent only moves the NTF's zeros slightly (see the overlap below).

### Required gain

Every plate on the summing node except the feedback capacitor returns to VCM in the other phase:
the amplifier's input through its own role switch, and C11 and the reference capacitor when they
sample. Their share of the error voltage, the output over A, is therefore lost each period, and
each integrator leaks

    mu1 = (C11 + Cref + Cin) / (A C12),    mu2 = (C21 + Cin) / (A C22)

where Cin is INV2's gate capacitance to AC ground (cgg + cgso at tt 27 C from the `settle` deck's
operating point). The behavioural loop of `arctrim.hand` converts the nine inputs with these
leaks and the two-point calibration at 0.15 and 0.85 of the span, as the conversion_error row
does. The error of a 1-bit loop at one input is close to a lottery, and each die moves every
input by its own offset. So each input is also moved by a common offset of -5 to +5 LSB in steps
of 1/8 LSB, and a die is taken to draw its offset evenly from these 81. The share of offsets
whose worst error over the nine inputs stays within the conversion_error row's 1 LSB stands for
the mismatch_yield row, which asks 0.95 of the 40 samples. Both figures are read from the locked
limits. The least gain for the yield is the least tabulated gain (1 dB steps) from which the
share stays at 0.95 or more at every greater gain.

With the committed capacitors, at a few of the tabulated gains:

| gain dB | committed sbamp: share | median LSB | 95th percentile LSB | lvt candidate: share | median LSB | 95th percentile LSB |
|---|---|---|---|---|---|---|
| 34 | 0.802 | 0.78 | 1.27 | 0.259 | 1.17 | 1.70 |
| 36 | 0.963 | 0.81 | 0.85 | 0.691 | 0.74 | 1.27 |
| 38 | 0.963 | 0.81 | 0.95 | 0.914 | 0.78 | 1.27 |
| 39 | 0.975 | 0.60 | 0.88 | 0.951 | 0.81 | 0.92 |
| 40 | 0.975 | 0.56 | 0.88 | 0.951 | 0.81 | 0.95 |
| 42 | 1.000 | 0.42 | 0.88 | 0.988 | 0.56 | 0.88 |

The least gain for the yield, for both amplifiers' gates and three sets of C12, C21 and C22:

| C12, C21, C22 units | committed sbamp (100.3 fF) | lvt candidate (165.0 fF) |
|---|---|---|
| 8, 4, 8 (the first choice of part 1) | 42 dB | 48 dB |
| 16, 8, 16 (the same doubled) | 39 dB | 41 dB |
| 20, 8, 16 (committed) | 36 dB | 39 dB |

The median, which part 1 first judged by, stays within 1 LSB from 32 dB (committed) and 35 dB
(lvt) here, so it hides most of the yield's need. With the committed capacitors the yield asks 36 dB of the committed
sbamp and 39 dB of the lvt candidate. The design's own aim for every corner of the extracted
sbamp is therefore the greater of that gain and the amp_gain row's 38 dB: 38 dB for the
committed amplifier and 39 dB for the lvt candidate. The regular-Vt sbamp's worst gain, 41.9 dB
at ff 85 C (run variant-regular-inverters-2026-12-23-0527), meets its aim by 3.9 dB, and the lvt candidate's
42.6 dB at fs 85 C (run variant-chosen-2026-12-23-0504, now committed) meets its own by 3.6 dB. With INV2's
input-to-output overlap added to C12 and C22, a2 falls to 0.483 (committed) and 0.497 (lvt), and
the least gains become 35 and 39 dB. Note that the share moves by a few hundredths from one gain
to the next, which is the lottery, so the least gain is good to about 1 dB.

### Swing

The loop's states scale with a1 times the span. `arctrim.hand` takes both integrators' outputs
over a conversion at the nine inputs, at 801 inputs across the claimed range, and at 801 inputs
across the claimed range widened by the largest offset of the yield study (5 LSB at each end), in
volts from the rest level, with the first bit fed back at 0:

| input | Vo1 low V | Vo1 high V | Vo2 low V | Vo2 high V |
|---|---|---|---|---|
| 0.1 | -0.058 | +0.058 | -0.126 | +0.004 |
| 0.5 | -0.036 | +0.036 | 0.000 | +0.018 |
| 0.9 | -0.065 | +0.065 | -0.004 | +0.162 |
| worst over the claimed range | -0.065 | +0.065 | -0.126 | +0.162 |
| worst over the claimed range and offsets | -0.065 | +0.065 | -0.141 | +0.172 |
| 0.02 (outside the range) | -0.069 | +0.020 | -0.846 | +0.001 |
| 0.98 (outside the range) | -0.020 | +0.071 | 0.000 | +0.882 |

The second integrator swings more than twice as far as the first at the ends of the range, so it
sets a1. It also swings further to one side than to the other. With the first bit at 0 the input
at 0.9 charges the integrators from the first period on and takes Vo2 to +172 mV, while the input
at 0.1 reaches only -141 mV. A first bit of 1 gives the same states turned over, and so does an
integrator of the other sense. Outside the claimed range the loop overloads and the second
integrator runs into the rails, which is expected of a second-order loop near full scale. The
conversion then returns an end code, and no input there is claimed.

The `swing` deck (`templates/benches/swing.sp.j2`) sweeps INV2's input at the held code and finds
the output levels where the gain falls through the amp_gain row's 38 dB, on the schematic,
because extraction adds only capacitance. Its greatest gain at tt 27 C, 43.12 dB, agrees with the
amp bench's AC gain of INV2 at 1 kHz (42.95 dB in run hand-check-2026-12-23-0308 of the hand check above)
within 0.2 dB, which `tests/test_settle.py` holds to 0.5 dB as a second simulation of the deck's
derivative. The edges agree with the second simulation that the review of part 1 made apart from
the project's decks, 673 mV from the slope of its DC transfer and 676 mV from an AC at a held
output against the deck's 674 mV above the rest level at ff 85 C.

Both amplifiers hold their gain further above the rest level than below it at most corners, but
the lvt candidate's range is narrow above it at the fast-nfet corners (+180 mV at fs 85 C). The
room that the worst swing over the claimed range and offsets leaves, at the tightest corners:

| sbamp | corner | gain of 38 dB from | to | larger side below: room below | room above | larger side above: room below | room above |
|---|---|---|---|---|---|---|---|
| committed | sf 85 C | -361 mV | +736 mV | 189 mV | 595 mV | 219 mV | 565 mV |
| committed | ff 85 C | -367 mV | +674 mV | 195 mV | 532 mV | 225 mV | 502 mV |
| lvt | fs 85 C | -327 mV | +180 mV | 155 mV | 38 mV | 185 mV | 8 mV |
| lvt | ff 85 C | -286 mV | +234 mV | 114 mV | 92 mV | 144 mV | 62 mV |
| lvt | sf 85 C | -281 mV | +429 mV | 109 mV | 287 mV | 139 mV | 257 mV |

The aim is 30 mV of room at every corner, for the tens of millivolts by which extraction and
mismatch move the edges. We meet it by a1 and a polarity together:

- **a1 = 1/10 (C12 = 20 units).** The committed amplifier alone would keep 30 mV in either
  polarity down to C12 = 11 units, but the lvt candidate would need 23 units for either polarity,
  because its room above the rest level at fs 85 C is only 180 mV. A lower reference span would
  do the same as a larger C12, but it raises the noise and every fixed error in LSB.
- **The larger side below the rest level.** With it, C12 = 20 units leaves 38 mV to the lvt
  candidate (above the rest level at fs 85 C) and 189 mV to the committed amplifier (below it at
  sf 85 C). With the larger side above, the lvt candidate keeps only 8 mV at fs 85 C.

So the design commits to the polarity, and `design/sizing.toml` records it (`[loop]
larger_swing = -1`), which `arctrim hand` judges. This is a requirement of the phase table of
part 2: the integrators' sense and RST's first bit must put the second integrator's larger
excursion, the one of inputs near the top of the range with the first bit at 0, below its rest
level. For example, integrators whose output falls as the input rises and RST forcing the first
bit to 0 do that. The choice costs nothing in the circuit, because RST's bit is free, and it keeps
C12 and the MiM area smaller.

Note that the edges are taken at 38 dB, while the lvt candidate's yield asks 39 dB at the rest
level. Its gain falls to 38 dB only over the outer part of the swing, where the states spend few
periods, and the leak is a mean over the conversion.

Halving C12 doubles every swing. With the committed amplifier the halved C12 stays inside the
range at every corner, by 18 mV at the least (sf 85 C), so a 1-bit loop blind to the common scale
would hardly show it there. With the lvt candidate it leaves the range at eight corners (every 85 C corner and three at 27 C), by up to
103 mV above the rest level at fs 85 C. This is the hand part of design review D4.

### Settling

The `settle` deck (`templates/benches/settle.sp.j2`) is one integrator on INV2 with the code held.
C11 and the reference capacitor sit on the summing node, C12 across INV2, and C21 on the output,
because C21 samples the integrator's output in this phase. A step of 0.9 of the span on C11's
bottom plate, the first integrator's largest step, goes up and comes back 1 us later. The deck
measures its capacitors by an AC on copies of them, and C21 comes out at 74.0 fF, well over the
45 fF that the amp rows take as the load. The comparator and the level shift will add their own
load once their cells are built.

The deck prints the output at 279 times after each edge, every 0.25 ns for the first 30 ns and
more sparsely out to 950 ns. Each sample is a breakpoint of the transient, so none is interpolated
across a time step, and halving the time step moves no figure or fit by 1% (`tests/test_settle.py`
checks this at tt 27 C). `arctrim.settle` fits the samples from twice the 63%
timing after the edge with a constant and one exponential, or two where one leaves more than
0.05% of the move (rms). Before that start the output is still recovering from the wrong-way kick
through C12 and from the source nodes' own modes. A fit that does not converge in 200 evaluations,
gives a time constant outside the samples or leaves more than 0.05% fails the step. That limit is
half the 0.109% of the largest step per period that costs 1 LSB (below), so what a fit leaves out
can't matter to the conversion. The spread of a fit is how far its fast tau moves when the fit
starts half a timing earlier or later, at most 1.74% in the run below.

Run hand-2026-12-23-0246 gives, rising edge first:

| corner | cell | 63% timing ns | fast tau ns | tail tau ns | tail share % | hand tau ns | fit / hand |
|---|---|---|---|---|---|---|---|
| tt 27 C | schematic | 3.85, 4.22 | 3.275, 3.375 | 47.6, 46.7 | 3.76, 4.17 | 3.377 | 0.970, 0.999 |
| sf -40 C | schematic | 7.11, 6.55 | 5.559, 5.704 | 52.0, 50.2 | 6.68, 6.41 | 5.617 | 0.990, 1.015 |
| ff 85 C | schematic | 3.91, 4.19 | 3.302, 3.362 | 27.3, 26.7 | 8.57, 9.41 | 3.325 | 0.993, 1.011 |
| tt 27 C | extracted | 4.15, 4.51 | 3.627, 3.732 | 51.6, 50.6 | 3.65, 4.03 | 3.377 | 1.074, 1.105 |
| sf -40 C | extracted | 7.58, 7.01 | 6.124, 6.291 | 56.3, 54.4 | 6.50, 6.24 | 5.617 | 1.090, 1.120 |
| ff 85 C | extracted | 4.19, 4.46 | 3.639, 3.710 | 30.5, 29.9 | 7.90, 8.64 | 3.325 | 1.094, 1.116 |

The tail is the VB loop. Its share is its size at the edge in parts of the move, positive because
the output goes past its final level and comes back. Every fit leaves under 0.005% of the move.
The extracted cell is 7 to 12% slower than the schematic's hand figure because of its wiring, and
it is printed without a bound.

The lvt candidate settles more slowly with the same capacitors. At tt 27 C its fast tau is 6.05
and 6.06 ns, and a tail of 21 ns carries 25 to 27% of the move, so 4.7 to 4.9% of the step is
still left at the half period. Its own hand model meets the fit at 0.991 and 0.992. Most of this
is linear in the step like the committed amplifier's tail, but the current-window study must
weigh it, because the rising and falling steps need not settle alike.

#### The hand model

With VSP and VSN held still, INV2 and the capacitors make a single pole:

    beta = Cf / (Cf + Cs + Cin),    Cout = CL + Cj + Cf (Cs + Cin - Ct) / (Cf + Cs + Cin),    tau = Cout / (gm beta)

Here Cf is C12 plus INV2's input-to-output overlap, Cs is C11 plus the reference capacitor, Cin is
INV2's gate (cgg + cgso), CL is C21 and Cj is INV2's drain junctions. Ct (26 to 28 fF) is the
part of the drain charge that follows the gate beyond the overlap, -cdg from the op. It acts as a
capacitor from IN2 into OUT2 that does not load IN2, so it speeds the pole up. The earlier single
pole left Ct out and counted the overlap in the output twice. The naive figure 1 / (2 pi UGF beta0),
with the UGF into C21 and INV2's own capacitance and beta0 = Cf / (Cf + Cs), is 0.59 to 1.15 ns,
five times too fast, because INV2's 100 fF gate nearly halves the feedback factor (0.60 against
0.87).

The sources are not held, though. INV1 and INV2 share VSP and VSN, which the legs hold only
through their triode conductance, so a change of INV2's current moves them and gives part of the
change back. At DC, with INV1's gate on VCM and its drain on a still VB, this alone takes INV2's
gm from 153.1 to 98.9 uS at tt 27 C (85.9 to 57.0 uS at sf -40 C, 166.2 to 101.0 uS at ff 85 C).
VSP and VSN also carry 300 to 590 fF each (402 and 423 fF at tt 27 C), mostly the drain
capacitance of the long legs in triode, and VB follows them through the legs' gate-drain
capacitance. So the degeneration changes
with frequency, and no single pole captures it. `settle.hand_tau` therefore builds the
small-signal model of the five nodes IN2, OUT2, VSP, VSN and VB from the `@m` figures of INV2,
INV1 and the legs (the base unit and the enabled trim segments) at the schematic's op, and takes
the time constants of its modes. The slowest one is the tail (46.7, 50.8 and 26.9 ns against 46.7
to 47.6, 50.2 to 52.0 and 26.7 to 27.3 ns fitted), and the next one is the hand tau of the table.

#### Sources held

The diagnostic deck `settle_held` (`templates/benches/settle_held.sp.j2`) shows where the gap
between the single pole and the bench comes from. It keeps sbamp to find the code and the op, and
adds a copy of INV2's two transistors (the sizing's devices, W, L and fingers) whose sources sit
on ideal sources at sbamp's VSP and VSN, with the same capacitors, load and step. Its output is a
single exponential without a tail:

| corner | VSP V | VSN V | held fit ns | single pole ns | fit / single pole | bench fit / held fit |
|---|---|---|---|---|---|---|
| tt 27 C | 1.6416 | 0.0564 | 1.523, 1.531 | 1.542 | 0.988, 0.992 | 2.15, 2.20 |
| sf -40 C | 1.7615 | 0.0659 | 2.724, 2.741 | 2.760 | 0.987, 0.993 | 2.04, 2.08 |
| ff 85 C | 1.5450 | 0.0947 | 1.374, 1.380 | 1.393 | 0.987, 0.991 | 2.40, 2.44 |

With the sources held the single pole holds within 1.3%, and the whole factor of 2.0 to 2.4
between the bench and the single pole comes from VSP and VSN moving. The DC degeneration accounts
for 1.51 to 1.65 of it, and the source nodes' capacitance and VB for the rest. The wrong-way kick
through C12 does not slow the pole. It only lengthens a time constant that is timed from the rest
level, which the output first leaves the wrong way. In run hand-2026-12-23-0246 the 63% timing is
1.15 to 1.28 times the fitted fast tau on the schematic and 1.11 to 1.24 times it extracted, and it
also picks up part of the tail.

#### The bound

The hand step holds the fitted fast tau against the hand tau within 0.94 to 1.05 on the schematic
(`TAU_BOUND`). We took the least and greatest ratio of the run above, 0.970 and 1.015, widened
them by twice the greatest spread of the schematic's fits (1.54%) and rounded outward to 0.01. The
held deck's bound, 0.97 to 1.01 (`HELD_BOUND`), comes the same way from 0.987 and 0.993 with a
spread of 0.42%. The hand step prints the bounds that its own run would give next to the committed
ones, and it fails where a schematic or held ratio leaves its bound. A factor of 2 either way, the
naive feedback factor and the single pole with the sources held all fall far outside.
`tests/test_settle.py` checks these and runs both decks at tt 27 C.

#### Settling error

| corner | cell | error at one half period % | at one period % | final move short of C11/C12 % |
|---|---|---|---|---|
| tt 27 C | schematic | -2.17, -2.36 | -1.32, -1.43 | 3.7 |
| sf -40 C | schematic | -2.46, -2.37 | -2.53, -2.35 | 3.7 |
| ff 85 C | schematic | -3.36, -3.61 | -1.37, -1.45 | 4.0 |
| tt 27 C | extracted | -2.13, -2.31 | -1.39, -1.50 | 5.1 |
| sf -40 C | extracted | -1.73, -1.71 | -2.63, -2.46 | 5.1 |
| ff 85 C | extracted | -3.35, -3.58 | -1.53, -1.62 | 5.4 |

A negative error means that the output has gone past the value it holds 1 us later. By the half
period the fast part has had four to eight of its time constants, and what is left is the VB
loop's tail. The final move is short of C11/C12 because INV2's input-to-output overlap acts as part
of C12 (and of C22) and because of 1/(A beta), and extraction adds wiring between IN2 and OUT2.

From the decimator's weighting, which sums to one once normalised, an error of e of the span in
every period moves the result by e. One LSB at 10 bits is therefore an error of 0.109% of the
first integrator's largest step in every period. The bench's errors are far larger than that, but
they are almost entirely linear in the step:

- A fixed fraction of every step scales C11/C12, which the 1-bit loop does not see, so the short
  final move and the overshoot at the half period cost nothing by themselves. They only shrink
  the swing, which helps.
- A fraction t of each step carried into the next period filters the integrator's input by
  1 - t + t z^-1, whose gain at DC is one. Over a conversion only the last step's share is
  missing, t times the first state over the sum of the weights. With t up to 2.6% that is at most
  0.012 LSB.
- What is not linear is the difference between a rising and a falling step. Where a rising step
  settles further by delta, the bit density bends by about u (1 - u) delta, and calibration takes
  out only its line. The largest difference, 0.25% at ff 85 C, costs 0.31 LSB.

So the settling leaves at most about 0.31 LSB at the corners run, nearly all of it from the
difference between the edges, and the slowest corner (sf -40 C, extracted) leaves 0.03 LSB. The
bench holds one integrator in one phase, so the tail that the first integrator's step leaves in
the bias node when the roles swap and INV2 integrates is not measured here. It is of the same size
and linear as well, but its effect crosses from one integrator to the other. The `settle` bench on
`idsm` in part 3 measures it in each phase.

### kT/C and the noise budget

C11 takes kT/C when it samples and again when it is discharged into the summing node, and the
reference capacitor does the same, referred to the input through C11. Per period that is
2 kT / C11 (1 + Cref / C11), 896 uV rms at 85 C. The decimator averages a noise sampled once a
period by the sum of its squared weights over the square of their sum, 0.02067 for the weights 64
down to 1, so the input sees 128.8 uV rms, 0.183 LSB. The input_noise row (stretch) allows 0.3
LSB rms, and we give kT/C half of its power (0.212 LSB), leaving the other half to the amplifier's
thermal and 1/f noise and the comparator, which the loop shapes. That asks for 13.8 fF of C11 at
85 C, and two units give 18.5 fF.

As a cross-check, `arctrim.settle.kt_c` runs `.noise` on C11 behind the sampling switch (the
sbamp's transmission gate, held on, from a source at VCM) at tt 27 C and integrates it from 1 Hz
to 10 THz: 440.1 uV rms against sqrt(kT/C) = 463.9 uV rms with the capacitance measured in the
same deck (19.26 fF, the two units and the switch's junctions), a ratio of 0.949. The bound is
10%, and `tests/test_settle.py` runs it in CI.

### The reference ladder (design review D9)

Each column has its own `res_xhigh_po` ladder from VDD to VSS with taps at VREFP, VCM and VREFN.
At 2.5 uA ([ladder] of the sizing, a first figure until the supply-current window is closed) the
ladder is 720 kOhm, and each tap has the resistance of its two sides in parallel: 175 kOhm at
VREFP, 170 kOhm at VCM and 106 kOhm at VREFN.

Were C11 discharged onto VREFP or VREFN by the bit, each tap's charge per period would follow the
bit and VIN. VREFP would sag by R fs C11 (VREFP - VIN) p, VREFN would rise by R fs C11
(VIN - VREFN)(1 - p), and the loop would balance against the moved levels. With equal taps the
error is -k p (1 - p)(1 - 2 p) with k = R fs C11, 0.0649 here, which peaks at 6.4 LSB. With our
unequal taps:

| input | closed form LSB | the loop with the sagged taps LSB | after calibration LSB |
|---|---|---|---|
| 0.1 | -2.66 | -3.45 | +1.11 |
| 0.3 | -1.73 | -1.48 | -0.68 |
| 0.5 | +3.27 | +3.45 | +1.60 |
| 0.7 | +7.23 | +7.38 | +2.84 |
| 0.9 | +5.02 | +5.91 | -2.09 |

The second column is a second calculation: the behavioural loop run with each tap sagged by the
mean charge of the conversion before, until the bit density settles. It agrees with the closed
form within 0.9 LSB, which is the loop's own quantisation. Calibration cannot take out an S curve,
and 2.8 LSB is left, so the design must keep each tap's charge per period fixed. With the
reference capacitor precharged across VREFP and VREFN every period and connected with the bit's
polarity, the taps give the same charge whatever the bit and VIN, and the mean drop is a gain
error that calibration removes. What is left is the summing node's own error, the output over A,
which changes the charge the reference capacitor takes back by Cref times that error. At the
first integrator's largest output of 65 mV and 38 dB the error is 0.82 mV, and the residue is
R fs Cref times it, 0.038 LSB on VREFP.

The VCM tap must not carry the signal either, because the bias current moves a decade for 0.1 V
of VCM. Note that C11's top plate sits on IN1 while C11 samples, and IN1 is tied to VCM by sbamp's
role switch in that phase, so VCM would give C11 (VIN - V) each period. Over the claimed range
that would move VCM by 36 mV. C11 must therefore sample against a node of its own, and the phase
table of part 2 has to provide one.

## The modulator with the extracted amplifier

Part 2 assembles `idsm` from its cells (`doc/circuit.md`, `doc/cells/idsm.md`), and
`python3 -m arctrim cell idsm`, run i36-idsm, converts with it, sbamp as `signoff extract` gives
it and the other cells on the schematic, at the code that the trim search picks at 27 C and
holds. Each check below is printed by that run, and `doc/cells/idsm.md` gives its tables.

- **Nine inputs against the input fraction and the behavioural loop.** The codes of the nine
  inputs rise from 356 (0.1) to 1600 (0.9), a gain of 0.7470 against the ideal and an offset of
  +202.9 counts, and they leave that line by up to 3.86 LSB of the fitted span. The circuit parts
  from `arctrim.hand`'s loop, fed the same input with the first bit at 1, in the first decision
  after the forced bit, with the circuit's comparator input past the comparator's own threshold
  of about -101 mV, where decided 0s and 1s overlap by 19.7 mV. Neither the compression, the
  residue nor the threshold is in the hand equations of part 1, which took VCS as stiff, the
  integrators as centred on their rest level and the comparator as ideal.
- **The frame (D8).** Every conversion fed back exactly 64 bits, with CLR high in period 0 only and
  the first bit forced to 1, at every corner run.
- **The other corners.** The codes rise with the input and stay below the frame's top: 581, 1260
  and 1932 for 0.1, 0.5 and 0.9 at fs -40 C, 682 and 1169 for 0.1 and 0.5 at ss -40 C and 1.62 V,
  584, 1631, 1705 and 1779 for 0.1, 0.8, 0.85 and 0.9 at fs 85 C, and 528 for 0.1 at fs 27 C, with
  the strobe at least 2.185 ns before the comparator's reset. At ss -40 C and 1.62 V OUT2 is not on
  VB at the decisions, which is a miss.
- **The same input after a high and a low one (D6).** Missed with one reset period between
  conversions: 0.5 after 0.9 and after 0.1 gave 967 and 988 against 975 after 0.4, and 0.1 after
  RST and after 0.5 gave 356 and 352. The bit and both integrators start from the same point, but
  VCS, whose charge follows the bit density, settles with about 208 ns and keeps what the previous
  conversion left. Design review R2 asks for a pause before conv converts; with eight reset periods
  VCS is within e^-2 of its reset level.
- **The phases inside idsm.** At every corner run, with the modulator's own switches on the
  lines, the gaps are at least 1.709 ns, phi1e leads phi1 by at least 0.751 ns, phi2d and phi2dd
  lag by at least 2.116 and 0.830 ns, and the comparator resets, where phi2d starts to open, at
  least 2.185 ns after the strobe.
- **Integrators against the swing room.** Over the conversions of 0.1 and 0.9, Vo1 stays within
  0.6783 to 0.8610 V and Vo2 within 0.5661 to 0.7044 V, and INV2's gain on sbamp's schematic holds
  38 dB from 0.3302 to 1.0916 V (swing run i36-idsm-swing), so both keep over 230 mV against the
  30 mV of room that part 1 set. The swing deck does not run on the extracted cell.
- **Cost and the fine step.** A conversion at 0.5 ns cost 852.3 core-s with its share of the trim
  search and the reset, and the conversion of 0.1 at 0.05 ns 2200.1 core-s. The fine step parted
  from the 0.5 ns one in period 31 (8 bits, codes 360 and 356), so the same-bits check misses:
  decisions that lie within millivolts of the threshold turn the small difference of the
  integration into another bitstream.

The misses are listed under `arctrim:cell:idsm` in `signoff/pending`.
