# Comparator

`cmp` is the modulator's clocked comparator. A StrongARM latch decides while STROBE is high, and
an SR hold keeps the bit on DOUT while the latch is reset. In idsm STROBE rises one gate after
phi2 falls and falls one gate after phi2d starts to fall (`doc/cells/clkgen.md`). The comparator
compares T22, which holds Vo1 + Vo2 - VCM until phi1 starts to close S22 and S1, with OUT2, which
sbamp holds on VB until phi2dd starts to open R2I and R2O, so the latch resets before either input
moves. Every decision must be over before the reset. The bench here judges the decision time
against a window of 1.5 ns, and the clkgen bench and `idsm`'s bench check that the strobe lasts it
(`doc/cells/idsm.md`).

## Ports

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | the modulator's supply |
| INP, INN | in | the differential input: T22 and OUT2 in idsm, INN within -100 and +100 mV of VB at the decisions |
| STROBE | in | low resets the latch, the rising edge starts a decision |
| RST | in | high forces DOUT high, whatever the latch decides |
| DOUT | out | high when INP was above INN at the last decision |

## Circuit

An inverter turns STROBE into STROBEB, which is low while the latch decides. The input pair (XM1,
XM2) is of lvt pfets on a pfet tail switch (XM0) to VDD. Its inputs sit at VB, from 0.66 V at
sf -40 C to 0.96 V at fs 85 C at 1.8 V (Results), where an nfet pair runs near its threshold at the
bottom and a regular-Vt pfet pair has little overdrive at the top once VDD is 1.62 V. When STROBEB falls the pair charges the
inner nodes XN and XP, the cross-coupled pfets (XM3, XM4) pass that to the outputs, and once the
outputs pass the nfets' threshold the cross-coupled nfets (XM5, XM6) regenerate with them. Four
nfets discharge the outputs and the inner nodes to VSS while STROBE is low. OUTP rises when INP
is above INN.

Each latch output drives two inverters in series, and the second of each pair sets or resets a
hold of two NOR gates. The first inverter is there because a hold driven directly by the latch
gives the outputs a load that depends on the hold's state, which favours the last decision. The second turns the rising output into
a rising set. Before every decision both latch outputs are low, so both see the same load. RST
enters the NOR3 on the QB side, so it forces QB low and DOUT high, both during a decision and
while the latch is reset.

Sizes are in `[cmp]` of `design/sizing.toml`.

| device | W/L um | why |
|---|---|---|
| input pair, pfet_01v8_lvt | 1.5 / 0.35 | the lvt device's least length, and a small gate, because T22 floats while the latch decides and the charge that the pair takes at the strobe moves it (see Forming Vo1 + Vo2) |
| tail, pfet_01v8 | 4 / 0.15 | a switch, so the pair sets the current |
| latch pfets, pfet_01v8_lvt | 1 / 0.35 | the inner nodes reach the outputs through them, at a Vsg that starts from zero, so a low threshold speeds the slow corners |
| latch nfets, nfet_01v8 | 0.42 / 0.15 | |
| discharge nfets | 0.42 / 0.15 | |
| inverters, hold and buffer | 0.42 / 0.15 and 0.84 / 0.15 | minimum logic devices |

### Forming Vo1 + Vo2

The loop decides on Vo1 + Vo2. The phase table (`doc/circuit.md`) forms the sum by level-shifting
C22 through S1 and S2, so B22 carries Vo1 during phi2 and INP (T22) sees Vo2 + Vo1 less the
summing node's level, with INN on OUT2, which sits on VB. The alternative is a second input pair on Vo1, which costs a second
offset and the input capacitance twice. Either way the comparator's gate loads the summing node.
The pair's gate of 0.53 um2 a side is small against C22's 148 fF, but the charge that it takes when
the tail turns on still moves the floating T22 while the latch decides (`doc/cells/idsm.md`,
Decisions). The latch resets while S2 still holds B22, so the pair gives that charge back to T22
and C22 keeps its own. A reset after S2 opens would leave the charge on C22, a little every
period.

## Bench

`templates/benches/cmp.sp.j2`, rendered into `benches/cmp.sp`, drives INP - INN = +-1 LSB of the
corner's VDD (0.703 mV at 1.8 V, the 0.40 VDD span over 1024 codes) around a common mode with ideal
sources, and a strobe that is high for 24 ns of each 50 ns period, longer than idsm's, so that a
slow decision is timed in full rather than cut by the reset. STROBE and RST swing to the
corner's VDD. The common mode is VB. Before the comparator's deck, `templates/benches/cmp_vb.sp.j2`
(rendered into `benches/cmp_vb.sp`) runs at the same corner or sample: sbamp in phi1 with its DC
loop closed, whose code the search of `arctrim.trim.Loop` picks at 27 C and 1.8 V and holds, as in
idsm's bench, and an op, where its OUT1 sits on VB. The comparator's deck takes that VB in its
header as `.param vb` and runs these, in one ngspice a corner:

1. An op with STROBE high and both inputs on VB. By symmetry the latch rests at its metastable
   point, where the hand comparison reads gm and the capacitances.
2. A transient of five decisions around VB: below, above, below, below with RST high, below. The
   decision time is from the strobe's rising edge to DOUT crossing VDD/2, of the rise (second
   decision) and the fall (third). DOUT must be above 0.9 VDD at the end of the fourth decision,
   which the input alone would make low, and below 0.1 VDD after RST is released.
3. The regeneration time constant from the growth of |OUTP - OUTN| from 50 to 500 mV in the
   second decision, with the inner nodes' and the outputs' common mode where the split is 50 mV,
   and the mean I(VDD) over the second and third periods.
4. A `.noise` run of a copy of the input pair and tail on a supply of their own, with the tail on
   and the drains held at the inner nodes' voltage at the moment the outputs have split by 50 mV
   (the decision point). Its input-referred density is weighted by the integrate-and-dump window
   sinc^2(pi f T), with T from the strobe edge to the same moment, and integrated from fs/64 (one
   conversion) to 100 GHz. Slower noise is common to a conversion and acts as offset. Only the
   pair and the tail are in the copy, so the latch's own noise, which the pair's gain divides, is
   left out.
5. The first three decisions again with the common mode 100 mV under VB and then 100 mV over it,
   the span that OUT2 covers at the decisions while idsm converts (its bench checks that span at
   every decision, `doc/cells/idsm.md`). A pfet pair decides slowest at the top of it.
6. The offset, by 19 bisection steps over +-120 mV on the first decision after RST.

The slowest of the six decision times at a corner is judged against the 1.5 ns window, and the trim
search of every corner and sample must have bracketed its target. `python3 -m
arctrim cell cmp` runs the 15 corners, the three crossings of `signoff/crossings.toml` whose
supply is not 1.8 V (the comparator has no resistor or capacitor, so the passives' crossings are
ss 27 C and ff 27 C again), and 40 mismatch samples at tt 27 C (seeds 1 to 40,
`kit.model_lines(corner, seed=N)`, each sample with the `tt_mm` section).

## Results

`python3 -m arctrim cell cmp`, run cell-cmp-2026-12-24-0347, on the schematic. VB is the cmp_vb deck's
at each corner, the decision times are on 1 LSB, at VB and at 100 mV under and over it (low, high),
the window is T of the noise weighting, and RST and released are DOUT at the end of the forced
decision and of the one after it.

| corner | VDD V | VB V | rise ns | fall ns | rise low ns | fall low ns | rise high ns | fall high ns | tau ps | window ns | noise uV | I(VDD) uA | RST V | released V |
| tt_m40 | 1.80 | 0.789 | 0.46 | 0.58 | 0.44 | 0.56 | 0.50 | 0.62 | 38 | 0.36 | 1883.5 | 1.157 | 1.800 | 0.000 |
| tt_27 | 1.80 | 0.815 | 0.48 | 0.59 | 0.46 | 0.57 | 0.51 | 0.62 | 40 | 0.37 | 1989.9 | 1.293 | 1.800 | 0.000 |
| tt_85 | 1.80 | 0.846 | 0.50 | 0.61 | 0.49 | 0.60 | 0.53 | 0.64 | 42 | 0.38 | 2068.6 | 1.463 | 1.800 | 0.000 |
| ss_m40 | 1.80 | 0.777 | 0.62 | 0.77 | 0.59 | 0.74 | 0.69 | 0.84 | 50 | 0.46 | 2266.6 | 1.077 | 1.800 | 0.000 |
| ss_27 | 1.80 | 0.807 | 0.62 | 0.76 | 0.59 | 0.73 | 0.66 | 0.80 | 52 | 0.47 | 2266.0 | 1.190 | 1.800 | 0.000 |
| ss_85 | 1.80 | 0.840 | 0.63 | 0.77 | 0.61 | 0.74 | 0.67 | 0.81 | 53 | 0.47 | 2282.2 | 1.310 | 1.800 | 0.000 |
| ff_m40 | 1.80 | 0.775 | 0.36 | 0.46 | 0.35 | 0.45 | 0.38 | 0.48 | 29 | 0.29 | 1755.5 | 1.267 | 1.800 | 0.000 |
| ff_27 | 1.80 | 0.795 | 0.39 | 0.48 | 0.38 | 0.47 | 0.41 | 0.50 | 32 | 0.31 | 1914.0 | 1.462 | 1.800 | 0.000 |
| ff_85 | 1.80 | 0.820 | 0.42 | 0.51 | 0.41 | 0.50 | 0.43 | 0.52 | 35 | 0.32 | 2013.4 | 1.851 | 1.800 | 0.000 |
| sf_m40 | 1.80 | 0.662 | 0.46 | 0.59 | 0.44 | 0.58 | 0.49 | 0.63 | 37 | 0.35 | 2053.1 | 1.113 | 1.800 | 0.000 |
| sf_27 | 1.80 | 0.685 | 0.47 | 0.59 | 0.45 | 0.58 | 0.50 | 0.62 | 38 | 0.36 | 2154.2 | 1.250 | 1.800 | 0.000 |
| sf_85 | 1.80 | 0.712 | 0.49 | 0.60 | 0.47 | 0.59 | 0.51 | 0.62 | 40 | 0.36 | 2223.6 | 1.381 | 1.800 | 0.000 |
| fs_m40 | 1.80 | 0.916 | 0.48 | 0.60 | 0.46 | 0.57 | 0.52 | 0.64 | 40 | 0.38 | 1783.2 | 1.212 | 1.800 | 0.000 |
| fs_27 | 1.80 | 0.936 | 0.50 | 0.61 | 0.48 | 0.59 | 0.54 | 0.65 | 43 | 0.40 | 1925.5 | 1.432 | 1.800 | 0.000 |
| fs_85 | 1.80 | 0.963 | 0.54 | 0.64 | 0.52 | 0.62 | 0.57 | 0.67 | 47 | 0.41 | 2027.1 | 1.887 | 1.800 | 0.000 |
| x_ss_m40_1v62 | 1.62 | 0.718 | 0.91 | 1.12 | 0.84 | 1.05 | 1.08 | 1.29 | 76 | 0.65 | 2562.9 | 0.916 | 1.620 | 0.000 |
| x_ff_85_1v62 | 1.62 | 0.763 | 0.48 | 0.59 | 0.47 | 0.58 | 0.51 | 0.62 | 42 | 0.38 | 2078.2 | 1.583 | 1.620 | 0.000 |
| x_ff_85_1v98 | 1.98 | 0.882 | 0.37 | 0.45 | 0.36 | 0.44 | 0.38 | 0.46 | 30 | 0.27 | 1966.6 | 2.138 | 1.980 | 0.000 |

VB runs from 0.662 V (sf -40 C) to 0.963 V (fs 85 C) at 1.8 V, and is 0.718 and 0.763 V at the
crossings of 1.62 V and 0.882 V at 1.98 V. The slowest decision is the fall at the top of the common
modes at ss -40 C and 1.62 V, 1.29 ns, against the 1.5 ns window. At 1.8 V every decision is over
within 0.84 ns (ss -40 C). The fall is the slower sense because QB rises through the NOR3's three
pfets in series. RST forces DOUT high at every corner, and DOUT follows the input again in the next
decision.

The offset over the 40 samples at tt 27 C has a mean of -5.038 mV, a sigma of 39.230 mV and a
greatest value of -99.976 mV, which is 142.19 LSB against the limit of 5 LSB below. This is a miss,
listed as `arctrim:cell:cmp` in `signoff/pending`, and so is the hand comparison of the sigma
(Hand comparisons). The 5 LSB were taken at the comparator's input without credit for the loop's
suppression of the offset, and the loop's own tolerance of a fixed threshold is measured in `idsm`
(`doc/cells/idsm.md`, Decisions) and by the noise and conv benches of part 3.

The input-referred noise of the pair over the integration window is 1756 to 2563 uV rms (2.50 to
3.65 LSB at 1.8 V), largest at ss -40 C and 1.62 V, because the window is a few hundred
picoseconds. It enters the loop where the quantization error does, so it is shaped as well.

The comparator draws 0.92 to 2.14 uA from VDD at one decision a period over the corners and the
crossings (1.08 to 1.89 uA over the 15 corners), most of it the charge of the inner nodes and the
latch. That is more than the 0.64 to 0.71 uA that `templates/rest/parts.toml` estimates for a latch
of minimum devices (`doc/budget.md`).

## Hand comparisons

At tt 27 C, from the same run:

| comparison | bench | hand | ratio | bound |
|---|---|---|---|---|
| regeneration tau | 40 ps | C/gm = 4.07 fF / 162.5 uS = 25 ps | 1.580 | 0.80 to 1.60 |
| offset sigma | 39.230 mV over 40 samples | sqrt(2 x ((10.89 mV um / sqrt(1.5 um x 0.35 um))^2 + (1.893 x 10.89 mV um / sqrt(1 um x 0.35 um))^2)) = 53.668 mV | 0.731 | 0.75 to 1.35 |

C is every capacitance on one output at the metastable point: the drain junctions and gate-drain
overlaps of the latch pfet, the latch nfet and the discharge nfet, and the gates of the other
side's latch pfet and nfet and of the first output inverter. gm is that of the cross-coupled pfet
and nfet less their gds. Both count, because the outputs sit at 0.90 V, above the nfets'
threshold, where the split is 50 mV. The bench's tau comes out higher because the pfet's source
sits on an inner node that the input pair holds up, and the outputs' common mode still moves. A
missing factor of 2 in C or gm, or the nfet's gm left out (ratio 0.54), leaves the bound.

The sigma counts the pair's threshold mismatch and the latch pfets', the second referred to the
input by the latch pfet's gm over the pair's at the metastable point (60.5 over 32.0 uS, 1.893),
for both sides. The Pelgrom coefficient is the kit's `sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt`
(10.89 mV um) for both, which the kit applies with no geometry factor. The latch pfets pass the
inner nodes' split to the outputs while the outputs are still below the nfets' threshold, so the
latch nfets, which join later, are left out. Forty samples give sigma to about 11%. The ratio of
0.731 is under the bound, a miss listed with the offset. At the metastable point the lvt pair sits
in triode, with the inner nodes at 1.66 V and a gds of 111.9 uS over its gm of 32.0 uS, so the gm
ratio there overstates what the latch pfets add while the pair still conducts in saturation, early
in a decision. The pair alone (21.255 mV) would put the ratio at 1.846, outside the bound as well.

## What the loop tolerates

A fixed offset at the comparator shifts the 1-bit quantizer's threshold. It enters the loop where
the quantization error does, so the integrators suppress it like that error, and whatever fixed
shift of the decimated code is left is removed by the two-point calibration. We therefore judge
the offset only against what the yield study has shown to be harmless: a die offset of up to
5 LSB (doc/study.md, Required gain), taken here at the comparator's input without credit for the
loop's suppression, because the weights of the sum come with the phase table. That is 3.52 mV for
the greatest of the 40 samples.

The comparator's noise enters at the same place, so it is shaped as well and no limit is set on it
here. The noise bench of part 3 refers it to VIN through the loop.

The decision time is judged against the 1.5 ns for which idsm's strobe lasts at least, at every corner
and at the crossings of another supply.
