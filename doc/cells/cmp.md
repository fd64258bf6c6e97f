# Comparator

`cmp` is the modulator's clocked comparator. A StrongARM latch decides while STROBE is high, and
an SR hold keeps the bit on DOUT while the latch is reset. The strobe rises at the falling edge of
phi2. The comparator's input T22 holds Vo1 + Vo2 only until phi1 starts to close S22 and S1, which
move T22 through C22, so every decision must be over within that hold: at least 4.11 ns at the
corners that `idsm`'s bench runs (`doc/cells/idsm.md`), of which the bench here takes 4 ns.

## Ports

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | the modulator's supply |
| INP, INN | in | the differential input: T22 and VCS in idsm, within -100 and +50 mV of VCM (0.38 VDD of [bias]) at the decisions |
| STROBE | in | low resets the latch, the rising edge starts a decision |
| RST | in | high forces DOUT high, whatever the latch decides |
| DOUT | out | high when INP was above INN at the last decision |

## Circuit

An inverter turns STROBE into STROBEB, which is low while the latch decides. The input pair (XM1,
XM2) is of pfets on a pfet tail switch (XM0) to VDD, because its input sits at VCS and below, 0.5 to
0.7 V, where an nfet pair runs near its threshold at -40 C. When STROBEB falls the pair charges the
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
| input pair, pfet_01v8 | 2 / 0.15 | a small gate, because T22 floats in phi2 and the charge that the pair takes at the strobe moves it (see Forming Vo1 + Vo2), and the overdrive of VDD less VCS |
| tail, pfet_01v8 | 4 / 0.15 | a switch, so the pair sets the current |
| latch pfets, pfet_01v8_lvt | 1 / 0.35 | the inner nodes reach the outputs through them, at a Vsg that starts from zero, so a low threshold speeds the slow corners |
| latch nfets, nfet_01v8 | 0.42 / 0.15 | |
| discharge nfets | 0.42 / 0.15 | |
| inverters, hold and buffer | 0.42 / 0.15 and 0.84 / 0.15 | minimum logic devices |

### Forming Vo1 + Vo2

The loop decides on Vo1 + Vo2. The phase table (`doc/circuit.md`) forms the sum by level-shifting
C22 through S1 and S2, so B22 carries Vo1 during phi2 and INP (T22) sees Vo2 + Vo1 less the
summing node's level, with INN on VCS. The alternative is a second input pair on Vo1, which costs a second
offset and the input capacitance twice. Either way the comparator's gate loads the summing node.
The pair's gate of 0.3 um2 a side is small against C22's 148 fF, but the charge that it takes when
the tail turns on still moves the floating T22 while the latch decides (`doc/cells/idsm.md`,
Decisions). The strobe must not share an edge with the opening of S2.

## Bench

`templates/benches/cmp.sp.j2`, rendered into `benches/cmp.sp`, drives INP - INN = +-1 LSB of the
corner's VDD (0.703 mV at 1.8 V, the 0.40 VDD span over 1024 codes) around a common mode with ideal
sources, and a strobe that is high for 24 ns of each 50 ns period. STROBE and RST swing to the
corner's VDD. It runs these, in one ngspice a corner:

1. An op with STROBE high and both inputs on VCM. By symmetry the latch rests at its metastable
   point, where the hand comparison reads gm and the capacitances.
2. A transient of five decisions around VCM: below, above, below, below with RST high, below. The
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
5. The first three decisions again with the common mode 100 mV under VCM and then 50 mV over it,
   the span that VCS covers at the decisions while idsm converts (its bench checks that span at
   every decision, `doc/cells/idsm.md`). A pfet pair decides slowest at the top of it.
6. The offset, by 18 bisection steps over +-60 mV on the first decision after RST.

The slowest of the six decision times at a corner is judged against the 4 ns hold. `python3 -m
arctrim cell cmp` runs the 15 corners, the three crossings of `signoff/crossings.toml` whose
supply is not 1.8 V (the comparator has no resistor or capacitor, so the passives' crossings are
ss 27 C and ff 27 C again), and 40 mismatch samples at tt 27 C (seeds 1 to 40,
`kit.model_lines(corner, seed=N)`, each sample with the `tt_mm` section).

## Results

`python3 -m arctrim cell cmp`, run cell-cmp-2026-12-23-2336, on the schematic. The decision times are
on 1 LSB, at VCM and at 100 mV under and 50 mV over it (low, high), the window is T of the noise
weighting, and RST and released are DOUT at the end of the forced decision and of the one after it.

| corner | VDD V | rise ns | fall ns | rise low ns | fall low ns | rise high ns | fall high ns | tau ps | window ns | noise uV | I(VDD) uA | RST V | released V |
| tt_m40 | 1.80 | 0.50 | 0.62 | 0.44 | 0.56 | 0.58 | 0.70 | 40 | 0.39 | 823.3 | 1.106 | 1.800 | 0.000 |
| tt_27 | 1.80 | 0.44 | 0.56 | 0.42 | 0.53 | 0.47 | 0.58 | 38 | 0.34 | 1656.9 | 1.248 | 1.800 | 0.000 |
| tt_85 | 1.80 | 0.44 | 0.55 | 0.43 | 0.54 | 0.45 | 0.56 | 38 | 0.33 | 2345.9 | 1.431 | 1.800 | 0.000 |
| ss_m40 | 1.80 | 0.72 | 0.87 | 0.59 | 0.74 | 0.88 | 1.03 | 54 | 0.54 | 913.4 | 1.043 | 1.800 | 0.000 |
| ss_27 | 1.80 | 0.58 | 0.72 | 0.54 | 0.68 | 0.62 | 0.76 | 49 | 0.43 | 1898.5 | 1.159 | 1.800 | 0.000 |
| ss_85 | 1.80 | 0.56 | 0.69 | 0.54 | 0.67 | 0.57 | 0.71 | 49 | 0.41 | 2660.2 | 1.285 | 1.800 | 0.000 |
| ff_m40 | 1.80 | 0.38 | 0.48 | 0.34 | 0.44 | 0.41 | 0.51 | 31 | 0.30 | 847.9 | 1.193 | 1.800 | 0.000 |
| ff_27 | 1.80 | 0.36 | 0.45 | 0.34 | 0.44 | 0.37 | 0.47 | 31 | 0.28 | 1595.0 | 1.403 | 1.800 | 0.000 |
| ff_85 | 1.80 | 0.37 | 0.46 | 0.36 | 0.45 | 0.37 | 0.47 | 32 | 0.28 | 2238.9 | 1.811 | 1.800 | 0.000 |
| sf_m40 | 1.80 | 0.67 | 0.80 | 0.49 | 0.62 | 0.88 | 1.01 | 54 | 0.51 | 585.6 | 1.046 | 1.800 | 0.000 |
| sf_27 | 1.80 | 0.48 | 0.60 | 0.44 | 0.56 | 0.52 | 0.64 | 39 | 0.36 | 1127.5 | 1.192 | 1.800 | 0.000 |
| sf_85 | 1.80 | 0.45 | 0.56 | 0.43 | 0.55 | 0.47 | 0.58 | 38 | 0.33 | 1819.7 | 1.334 | 1.800 | 0.000 |
| fs_m40 | 1.80 | 0.46 | 0.57 | 0.42 | 0.54 | 0.48 | 0.60 | 38 | 0.35 | 1388.7 | 1.168 | 1.800 | 0.000 |
| fs_27 | 1.80 | 0.44 | 0.55 | 0.42 | 0.53 | 0.45 | 0.56 | 40 | 0.34 | 2232.4 | 1.399 | 1.800 | 0.000 |
| fs_85 | 1.80 | 0.45 | 0.56 | 0.44 | 0.55 | 0.46 | 0.56 | 42 | 0.35 | 2874.2 | 1.879 | 1.800 | 0.000 |
| x_ss_m40_1v62 | 1.62 | 1.54 | 1.75 | 0.93 | 1.14 | 2.51 | 2.71 | 117 | 1.17 | 546.4 | 0.891 | 1.620 | 0.000 |
| x_ff_85_1v62 | 1.62 | 0.43 | 0.54 | 0.41 | 0.52 | 0.44 | 0.55 | 39 | 0.34 | 2043.3 | 1.542 | 1.620 | 0.000 |
| x_ff_85_1v98 | 1.98 | 0.33 | 0.41 | 0.32 | 0.40 | 0.33 | 0.41 | 28 | 0.25 | 2409.6 | 2.107 | 1.980 | 0.000 |

The slowest decision is the fall at the top of the common modes at ss -40 C and 1.62 V, 2.71 ns,
against the 4 ns hold. At 1.8 V every decision is over within 1.03 ns (ss -40 C). The fall is the
slower sense because QB rises through the NOR3's three pfets in series. RST forces DOUT high at
every corner, and DOUT follows the input again in the next decision.

The offset over the 40 samples at tt 27 C has a mean of 2.279 mV, a sigma of 30.103 mV and a
greatest value of -75.195 mV, which is 106.94 LSB against the limit of 5 LSB below. This is a miss,
listed as `arctrim:cell:cmp` in `signoff/pending`. Most of the sigma is the lvt latch pfets'
(Hand comparisons). The 5 LSB were taken at the comparator's input without credit for the loop's
suppression of the offset, and the loop's own tolerance of a fixed threshold is measured in `idsm`
(`doc/cells/idsm.md`, Decisions) and by the noise and conv benches of part 3.

The input-referred noise of the pair over the integration window is 546 to 2874 uV rms (0.78 to
4.09 LSB at 1.8 V), largest at fs 85 C, because the window is a few hundred picoseconds. It enters
the loop where the quantization error does, so it is shaped as well.

The comparator draws 0.89 to 2.11 uA from VDD at one decision a period over the corners and the
crossings (1.04 to 1.88 uA over the 15 corners), most of it the charge of
the inner nodes and the latch. That is more than the 0.64 to 0.71 uA that
`templates/rest/parts.toml` estimates for a latch of minimum devices (`doc/budget.md`).

## Hand comparisons

At tt 27 C, from the same run:

| comparison | bench | hand | ratio | bound |
|---|---|---|---|---|
| regeneration tau | 38 ps | C/gm = 4.09 fF / 169.9 uS = 24 ps | 1.571 | 0.80 to 1.60 |
| offset sigma | 30.103 mV over 40 samples | sqrt(2 x ((5.856 mV um / sqrt(2 um x 0.15 um))^2 + (1.124 x 10.89 mV um / sqrt(1 um x 0.35 um))^2)) = 32.940 mV | 0.914 | 0.75 to 1.35 |

C is every capacitance on one output at the metastable point: the drain junctions and gate-drain
overlaps of the latch pfet, the latch nfet and the discharge nfet, and the gates of the other
side's latch pfet and nfet and of the first output inverter. gm is that of the cross-coupled pfet
and nfet less their gds. Both count, because the outputs sit at 0.91 V, above the nfets'
threshold, where the split is 50 mV. The bench's tau comes out higher because the pfet's source
sits on an inner node that the input pair holds up, and the outputs' common mode still moves. A
missing factor of 2 in C or gm, or the nfet's gm left out (ratio 0.54), leaves the bound.

The sigma counts the pair's threshold mismatch and the latch pfets', the second referred to the
input by the latch pfet's gm over the pair's at the metastable point (63.5 over 56.5 uS, 1.124),
for both sides. The Pelgrom coefficients are the kit's `sw_mm_vth0_sky130_fd_pr__pfet_01v8` (5.856
mV um) and `sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt` (10.89 mV um), which the kit applies to both
pfets with no geometry factor. The latch pfets pass the inner nodes' split to the outputs while the
outputs are still below the nfets' threshold, so the latch nfets, which join later, are left out.
Forty samples give sigma to about 11%. The pair alone (15.120 mV) would put the ratio outside the
bound.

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

The decision time is judged against the 4 ns in which idsm holds the input, at every corner and
at the crossings of another supply.
