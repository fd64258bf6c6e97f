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
| input pair, nfet_01v8 | 4 / 3 | offset sigma of 1.43 mV by the kit's Pelgrom coefficient, see below |
| tail, nfet_01v8 | 2 / 0.15 | a switch, so the pair sets the current |
| latch nfets, nfet_01v8_lvt | 1 / 0.5 | with regular-Vt nfets the latch stalls at ss -40 C, where Vtn + \|Vtp\| is about VDD |
| latch pfets, pfet_01v8 | 2 / 0.5 | |
| precharge pfets | 0.84 / 0.15 | |
| inverters, hold and buffer | 0.42 / 0.15 and 0.84 / 0.15 | minimum logic devices |

Note that at ss -40 C the pair runs close to threshold with its gates at 0.68 V, so the regular-Vt
pair is slow there but still decides well within the window.

### Forming Vo1 + Vo2

The loop decides on Vo1 + Vo2. This cell takes a plain differential input, and how the sum reaches
INP and INN is an open point for the phase table. The architecture forms the sum by level-shifting
C22 through S1 and S2, so the bottom plate of C22 carries Vo1 during phi2 and INP sees Vo2 + Vo1
less VCM, with INN on VCM. The alternative is a second input pair on Vo1, which costs a second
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
5. The offset, by 16 bisection steps over +-20 mV on the first decision after RST.

`python3 -m arctrim cell cmp` runs the 15 corners and 40 mismatch samples at tt 27 C (seeds 1 to
40, `kit.model_lines(corner, seed=N)`, each sample with the `tt_mm` section).

## Results

`python3 -m arctrim cell cmp`, run cell-cmp-full, on the schematic at 1.8 V. The decision times
are on 1 LSB, the window is T of the noise weighting, and RST and released are DOUT at the end of
the forced decision and of the one after it.

| corner | rise ns | fall ns | tau ps | window ns | noise uV | I(VDD) uA | RST V | released V |
|---|---|---|---|---|---|---|---|---|
| tt_m40 | 5.47 | 7.45 | 456 | 6.35 | 314.9 | 1.867 | 1.800 | 0.000 |
| tt_27 | 3.38 | 4.55 | 300 | 3.86 | 426.6 | 2.361 | 1.800 | 0.000 |
| tt_85 | 2.69 | 3.52 | 260 | 2.99 | 521.4 | 2.869 | 1.800 | 0.000 |
| ss_m40 | 7.63 | 10.14 | 637 | 8.53 | 302.7 | 1.573 | 1.800 | 0.000 |
| ss_27 | 4.30 | 5.72 | 368 | 4.81 | 413.3 | 1.988 | 1.800 | 0.000 |
| ss_85 | 3.26 | 4.27 | 301 | 3.58 | 507.9 | 2.390 | 1.800 | 0.000 |
| ff_m40 | 4.04 | 5.61 | 342 | 4.81 | 327.9 | 2.320 | 1.800 | 0.000 |
| ff_27 | 2.70 | 3.66 | 251 | 3.13 | 440.5 | 2.903 | 1.800 | 0.000 |
| ff_85 | 2.25 | 2.92 | 226 | 2.51 | 535.1 | 3.605 | 1.800 | 0.000 |
| sf_m40 | 3.87 | 5.17 | 396 | 4.25 | 339.3 | 1.881 | 1.800 | 0.000 |
| sf_27 | 2.76 | 3.51 | 267 | 2.96 | 446.7 | 2.385 | 1.800 | 0.000 |
| sf_85 | 2.38 | 2.81 | 230 | 2.45 | 534.4 | 2.858 | 1.800 | 0.000 |
| fs_m40 | 8.61 | 11.83 | 626 | 10.36 | 300.3 | 1.819 | 1.800 | 0.000 |
| fs_27 | 4.46 | 6.18 | 384 | 5.30 | 418.0 | 2.413 | 1.800 | 0.000 |
| fs_85 | 3.25 | 4.48 | 324 | 3.79 | 517.3 | 2.971 | 1.800 | 0.000 |

The slowest decision is the fall at fs -40 C, 11.83 ns, and at ss -40 C it is 10.14 ns, against
the 24 ns that the phases leave. The fall is the slower sense because QB rises through the NOR3's
three pfets in series. RST forces DOUT high at every corner, and DOUT follows the input again in
the next decision.

The offset over the 40 samples at tt 27 C has a mean of -0.015 mV, a sigma of 1.749 mV and a
greatest value of -3.423 mV, which is 4.87 LSB against the limit of 5 LSB below. The margin is
thin, so a smaller input pair needs the loop's suppression of the offset to be counted first.

The input-referred noise of the pair over the integration window is 300 to 535 uV rms (0.43 to
0.76 LSB), largest at the hot corners, where the window is shortest.

The comparator draws 1.57 to 3.61 uA from VDD at one decision a period, which changes the hold
every period. That is two to five times the 0.64 to 0.71 uA that doc/budget.md estimated for a
latch of minimum devices, mostly the charge of the large input pair and its inner nodes. At
ff 85 C the difference of 2.9 uA puts the whole modulator at about 20.0 uA by that document's
figures, at the max of row supply_current, so the current window must be rerun with this cell.

## Hand comparisons

At tt 27 C, from the same run:

| comparison | bench | hand | ratio | bound |
|---|---|---|---|---|
| regeneration tau | 300 ps | C/gm = 9.48 fF / 40.9 uS = 232 ps | 1.295 | 0.80 to 1.60 |
| offset sigma | 1.749 mV over 40 samples | 3.356 mV um x sqrt(2 / (4 um x 3 um)) x 1.044 = 1.430 mV | 1.223 | 0.75 to 1.35 |

C is every capacitance on one output at the metastable point: the drain junctions and gate-drain
overlaps of the latch nfet, the latch pfet and the precharge pfet, and the gates of the other
side's latch nfet and pfet and of the output inverter. gm is that of the cross-coupled nfet less
its gds. Only the nfet counts, because the split grows from 50 to 500 mV while both outputs are
still above VDD - |Vtp| and the latch pfets are off. The bench's tau comes out higher because the
nfet's source sits on an inner node that the input pair holds up, and the common mode is still
falling. A missing factor of 2 in C or gm, or the pfet's gm added, leaves the bound.

The Pelgrom coefficient is the kit's `sw_mm_vth0_sky130_fd_pr__nfet_01v8` (3.356 mV um for one
device's threshold), with the geometry factor that the kit's nfet_01v8 applies to it (1.044 at
4/3) and sqrt(2) for the pair. Forty samples give sigma to about 11%, and the latch's mismatch,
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
