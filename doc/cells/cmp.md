# Comparator

`cmp` is the modulator's clocked comparator. A StrongARM latch decides while STROBE is high, and
an SR hold keeps the bit on DOUT while the latch is reset. The strobe rises at the falling edge of
phi2, so the phases leave the comparator half a period less the non-overlap gap (24 ns at 20 MHz
and a 1 ns gap) before the bit is needed.

## Ports

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | the modulator's 1.8 V supply |
| INP, INN | in | the differential input, around VCM (0.38 VDD of [bias]) |
| STROBE | in | low resets the latch, the rising edge starts a decision |
| RST | in | high forces DOUT high, whatever the latch decides |
| DOUT | out | high when INP was above INN at the last decision |

## Circuit

The input pair (XM1, XM2) sits on a tail switch (XM0). When STROBE rises the pair discharges the
inner nodes XN and XP, the cross-coupled nfets (XM3, XM4) take over once the inner nodes fall, and
the cross-coupled pfets (XM5, XM6) finish the regeneration. Four pfets precharge the outputs and
the inner nodes to VDD while STROBE is low. OUTN falls when INP is above INN.

Each latch output drives an inverter, and the inverters set and reset a hold of two NOR gates. The
inverters are there because a hold driven directly by the latch gave the outputs a load that
depended on the hold's state, which favoured the last decision by more than one LSB at ss -40 C.
Before every decision both inverter outputs are low, so both latch outputs see the same load. RST
enters the NOR3 on the QB side, so it forces QB low and DOUT high, both during a decision and
while the latch is reset.

Sizes are in `[cmp]` of `design/sizing.toml`.

| device | W/L um | why |
|---|---|---|
| input pair, nfet_01v8_lvt | 1 / 0.35 | a small gate, because T22 floats in phi2 and the charge that the pair takes at the strobe moves it (see Forming Vo1 + Vo2) |
| tail, nfet_01v8 | 2 / 0.15 | a switch, so the pair sets the current |
| latch nfets, nfet_01v8_lvt | 1 / 0.5 | with regular-Vt nfets the latch stalls at ss -40 C, where Vtn + \|Vtp\| is about VDD |
| latch pfets, pfet_01v8 | 2 / 0.5 | |
| precharge pfets | 0.84 / 0.15 | |
| inverters, hold and buffer | 0.42 / 0.15 and 0.84 / 0.15 | minimum logic devices |

The first pair, a regular-Vt 4 / 3, was sized for an offset sigma of 1.43 mV. In `idsm` its gate
took enough charge from the floating T22 at every strobe to move the loop's decision threshold far
from zero. Smaller regular-Vt pairs took less, but with their gates at 0.68 V they run below
threshold at -40 C and did not decide 1 LSB within the window there. Those were exploratory runs
on working copies, which this page does not record. The lvt pair of 1 / 0.35 decides at every
corner in under 5.2 ns and draws less current, at an offset sigma ten times the first one's
(Results).

### Forming Vo1 + Vo2

The loop decides on Vo1 + Vo2. The phase table (`doc/circuit.md`) forms the sum by level-shifting
C22 through S1 and S2, so B22 carries Vo1 during phi2 and INP (T22) sees Vo2 + Vo1 less the
summing node's level, with INN on VCS. The alternative is a second input pair on Vo1, which costs a second
offset and the input capacitance twice. Either way the comparator's gate loads the summing node.
The pair's gate of 12 um2 a side is comparable to the amplifier's 45 fF load while the latch
decides, and much less while it is reset with the tail off, and the phase table must count it. The strobe must not share an edge with the opening of S2.

## Bench

`templates/benches/cmp.sp.j2`, rendered into `benches/cmp.sp`, drives INP - INN = +-1 LSB
(0.703 mV, the 0.40 VDD span over 1024 codes) around VCM with ideal sources and a strobe that is
high for 24 ns of each 50 ns period. It runs these, in one ngspice a corner:

1. An op with STROBE high and both inputs on VCM. By symmetry the latch rests at its metastable
   point, where the hand comparison reads gm and the capacitances.
2. A transient of five decisions: below, above, below, below with RST high, below. The decision
   time is from the strobe's rising edge to DOUT crossing VDD/2, the slower of the rise (second
   decision) and the fall (third). DOUT must be above 0.9 VDD at the end of the fourth decision,
   which the input alone would make low, and below 0.1 VDD after RST is released.
3. The regeneration time constant from the growth of |OUTP - OUTN| from 50 to 500 mV in the
   second decision, and the mean I(VDD) over the second and third periods.
4. A `.noise` run of a copy of the input pair and tail, with the tail on and the drains held at
   the inner nodes' voltage at the moment the outputs have split by 50 mV (the decision point).
   Its input-referred density is weighted by the integrate-and-dump window sinc^2(pi f T), with T
   from the strobe edge to the same moment, and integrated from fs/64 (one conversion) to 100 GHz.
   Slower noise is common to a conversion and acts as offset. Only the pair and the tail are in
   the copy, so the latch's own noise, which the pair's gain divides, is left out.
5. The offset, by 18 bisection steps over +-60 mV on the first decision after RST.

`python3 -m arctrim cell cmp` runs the 15 corners and 40 mismatch samples at tt 27 C (seeds 1 to
40, `kit.model_lines(corner, seed=N)`, each sample with the `tt_mm` section).

## Results

`python3 -m arctrim cell cmp`, run cell-cmp-2026-12-23-0828, on the schematic at 1.8 V. The decision
times are on 1 LSB, the window is T of the noise weighting, and RST and released are DOUT at the end
of the forced decision and of the one after it.

| corner | rise ns | fall ns | tau ps | window ns | noise uV | I(VDD) uA | RST V | released V |
|---|---|---|---|---|---|---|---|---|
| tt_m40 | 1.59 | 2.86 | 283 | 2.11 | 909.3 | 1.073 | 1.800 | 0.000 |
| tt_27 | 1.09 | 2.03 | 213 | 1.47 | 897.9 | 1.291 | 1.800 | 0.000 |
| tt_85 | 0.92 | 1.75 | 194 | 1.25 | 913.6 | 1.573 | 1.800 | 0.000 |
| ss_m40 | 2.91 | 4.71 | 412 | 3.62 | 690.3 | 1.003 | 1.800 | 0.000 |
| ss_27 | 1.69 | 2.90 | 279 | 2.15 | 735.5 | 1.163 | 1.800 | 0.000 |
| ss_85 | 1.32 | 2.34 | 243 | 1.70 | 784.7 | 1.380 | 1.800 | 0.000 |
| ff_m40 | 0.96 | 1.92 | 209 | 1.37 | 1129.5 | 1.186 | 1.800 | 0.000 |
| ff_27 | 0.74 | 1.52 | 170 | 1.08 | 1059.4 | 1.481 | 1.800 | 0.000 |
| ff_85 | 0.66 | 1.37 | 160 | 0.97 | 1042.3 | 1.901 | 1.800 | 0.000 |
| sf_m40 | 1.04 | 2.05 | 254 | 1.39 | 1820.3 | 1.066 | 1.800 | 0.000 |
| sf_27 | 0.82 | 1.60 | 192 | 1.10 | 1480.8 | 1.297 | 1.800 | 0.000 |
| sf_85 | 0.74 | 1.43 | 174 | 1.00 | 1354.0 | 1.569 | 1.800 | 0.000 |
| fs_m40 | 3.03 | 5.19 | 420 | 4.15 | 411.0 | 1.174 | 1.800 | 0.000 |
| fs_27 | 1.68 | 3.06 | 290 | 2.32 | 530.4 | 1.398 | 1.800 | 0.000 |
| fs_85 | 1.27 | 2.42 | 255 | 1.78 | 621.6 | 1.738 | 1.800 | 0.000 |

The slowest decision is the fall at fs -40 C, 5.19 ns, against the 24 ns that the phases leave.
The fall is the slower sense because QB rises through the NOR3's three pfets in series. RST forces
DOUT high at every corner, and DOUT follows the input again in the next decision.

The offset over the 40 samples at tt 27 C has a mean of -2.122 mV, a sigma of 14.797 mV and a
greatest value of -30.743 mV, which is 43.72 LSB against the limit of 5 LSB below. This is a miss,
listed as `arctrim:cell:cmp` in `signoff/pending`. The 5 LSB were taken at the comparator's input
without credit for the loop's suppression of the offset, and the loop's own tolerance of a fixed
threshold is measured in `idsm` (`doc/cells/idsm.md`, Decisions) and by the noise and conv benches
of part 3.

The input-referred noise of the pair over the integration window is 411 to 1820 uV rms (0.58 to
2.59 LSB), largest at sf -40 C. It enters the loop where the quantization error does, so it is
shaped as well.

The comparator draws 1.00 to 1.90 uA from VDD at one decision a period, against 1.57 to 3.61 uA
with the first pair, most of it still the charge of the inner nodes and the latch. That is still
more than the 0.64 to 0.71 uA that `templates/rest/parts.toml` estimates for a latch of minimum
devices (`doc/budget.md`).

## Hand comparisons

At tt 27 C, from the same run:

| comparison | bench | hand | ratio | bound |
|---|---|---|---|---|
| regeneration tau | 213 ps | C/gm = 9.69 fF / 52.2 uS = 186 ps | 1.146 | 0.80 to 1.60 |
| offset sigma | 14.797 mV over 40 samples | 5.456 mV um x sqrt(2 / (1 um x 0.35 um)) = 13.042 mV | 1.135 | 0.75 to 1.35 |

C is every capacitance on one output at the metastable point: the drain junctions and gate-drain
overlaps of the latch nfet, the latch pfet and the precharge pfet, and the gates of the other
side's latch nfet and pfet and of the output inverter. gm is that of the cross-coupled nfet less
its gds. Only the nfet counts, because the split grows from 50 to 500 mV while both outputs are
still above VDD - |Vtp| and the latch pfets are off. The bench's tau comes out higher because the
nfet's source sits on an inner node that the input pair holds up, and the common mode is still
falling. A missing factor of 2 in C or gm, or the pfet's gm added, leaves the bound.

The Pelgrom coefficient is the kit's `sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt` (5.456 mV um for one
device's threshold), which the kit applies to the lvt device with no geometry factor, and sqrt(2)
for the pair. Forty samples give sigma to about 11%, and the latch's mismatch,
divided by the pair's gain, adds its share on top, so the ratio sits above 1. Leaving out the
sqrt(2) or the square root of the area would put it outside the bound.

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

The decision time is judged against the 24 ns that the phases leave, at every corner.
