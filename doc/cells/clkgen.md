# clkgen

clkgen makes the two non-overlapping phases phi1 and phi2 from CLK, with their complements for
the transmission gates (sbamp's role switches among them). It is the classic pair of
cross-coupled NOR2 gates. Each NOR2 takes the gated clock and the other phase's output, and
drives two delay inverters and two drivers. The gap between the phases is the delay of one side's
loop, from the other phase falling at its driver to this phase rising, so it holds whatever the
phase lines carry. phi1 is high while CLK is high and phi2 while CLK is low, at 50 ns (fs = 20 MHz).

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| CLK | in | clock at fs |
| RST | in | held high, forces phi1 high and phi2 low |
| PHI1, PHI1B | out | phi1 and its complement |
| PHI2, PHI2B | out | phi2 and its complement |

## Sizes

Every device is a kit `nfet_01v8` or `pfet_01v8`. The gates are of minimum logic devices
(nfet 0.42/0.15, pfet 0.84/0.15), as the current estimate of the rest of the modulator assumes,
except for one long device in each delay inverter. Two minimum inverters would give a gap far
below 1 ns, so the first delay inverter has a long nfet that slows the falling edge and
the second a long pfet that slows the rising edge, both 0.42/3 um. Only the edge that opens the
next phase is slowed, and the edge that ends a phase passes the same gates quickly. The sizes
are in the table `[clkgen]` of `design/sizing.toml`.

| instance | gate | sizes (W/L in um) |
|---|---|---|
| G1, G2 | NOR2 of CLK and RST (STOP1), and its inverse (STOP2) | minimum |
| L1, L2 | NOR2 of STOPk and the other phase | minimum |
| D1, D2 | delay inverter, slow falling edge | pfet 0.84/0.15, nfet 0.42/3 |
| E1, E2 | delay inverter, slow rising edge | pfet 0.42/3, nfet 0.42/0.15 |
| B1, B2 | driver of PHIkB | minimum |
| F1, F2 | driver of PHIk, from PHIkB | minimum |

PHIkB leads PHIk by one driver, so at the end of a phase the pfet of each switch opens before its
nfet, and at the start the pfet closes first. The next phase is fed back from PHIk, so the gap
seen by the switches is the loop delay less one driver.

## Reset

RST drives the second input of G1. While RST is high, STOP1 is low and STOP2 high whatever CLK
does, so L2 holds phi2 low and L1 then holds phi1 high. This is the state a conversion starts
from, phi1 of the first period with C11 sampling while C12 and C22 are cleared. RST should be
released while CLK is high, so the first phi1 ends at the next falling edge of CLK. Released
while CLK is low, phi1 ends as soon as RST falls, and the first phi1 is then the whole time RST
was held.

Note that the reference loads keep switching during RST (design review R2), because the taps of
the ladder must settle before the next conversion. With RST holding the phases, the reference
capacitor's switches would stop if they took phi1 and phi2 from this cell. The phase table of a
later step fixes which clock drives them during RST, and this cell does not yet provide a free
running pair.

## Bench

`python3 -m arctrim cell clkgen` runs `benches/clkgen.sp` at the 15 corners. CLK has 100 ps
edges, RST is held for the first 1.75 periods and released while CLK is high. Each phase line
carries 10 transmission gates of sbamp's switch sizes (half of the 20 that the budget counts in
phi1 or phi2), with the nfet gate on PHIk and the pfet gate on PHIkB and their channels at VCM.
The figures are taken in the fourth period, the current over the fourth and fifth.

| figure | how it is measured | limit |
|---|---|---|
| gap12, gap21 | phi1 falling to phi2 rising and phi2 falling to phi1 rising, both at VDD/2 | at least 1 ns |
| switch gap12, switch gap21 | from the later of PHIk falling through 0.1 VDD and PHIkB rising through 0.9 VDD, to the earlier of the other phase's PHI rising through 0.1 VDD and PHIB falling through 0.9 VDD | at least 1 ns |
| duty1, duty2 | time high at VDD/2 over the period | |
| skew1, skew2 | the larger of PHIk against PHIkB at VDD/2, over both edges | |
| idd | mean I(VDD) of the cell, which drives the 20 gates | |
| C V f | switched capacitance at the RST operating point (gates on the nets that swing, their drain and source junctions, and the 20 gates of the load) times VDD and fs | |
| RST state | phi1 at least 0.9 VDD and phi2 at most 0.1 VDD while RST is held | must hold |
| sense | PHIk above 0.9 VDD and PHIkB below 0.1 VDD in the middle of phase k, the reverse in the other phase | must hold |

The switch gap is the one that matters. An nfet switch passing VSS turns off below Vtn and a
pfet switch passing VDD above VDD - |Vtp|, and 0.1 and 0.9 VDD lie beyond both at every corner,
so a phase counts as on from the first of its two devices to reach these levels.

Run cell-clkgen-2026-12-23-0622 gave the table below, on the schematic.

| corner | gap12 ns | gap21 ns | switch gap12 ns | switch gap21 ns | duty1 | duty2 | skew1 ps | skew2 ps | idd uA | C V f uA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 2.103 | 2.103 | 1.859 | 1.857 | 0.459 | 0.457 | 93 | 93 | 2.910 | 2.003 |
| tt_27 | 2.322 | 2.322 | 2.059 | 2.059 | 0.454 | 0.453 | 88 | 88 | 3.058 | 2.019 |
| tt_85 | 2.482 | 2.482 | 2.201 | 2.201 | 0.451 | 0.450 | 81 | 81 | 3.242 | 2.053 |
| ss_m40 | 2.468 | 2.468 | 2.182 | 2.183 | 0.452 | 0.449 | 116 | 116 | 2.855 | 2.000 |
| ss_27 | 2.742 | 2.742 | 2.430 | 2.429 | 0.446 | 0.444 | 110 | 110 | 2.976 | 2.000 |
| ss_85 | 2.932 | 2.932 | 2.602 | 2.602 | 0.442 | 0.441 | 102 | 102 | 3.095 | 2.027 |
| ff_m40 | 1.812 | 1.814 | 1.596 | 1.598 | 0.465 | 0.463 | 79 | 79 | 2.997 | 2.016 |
| ff_27 | 1.999 | 1.999 | 1.767 | 1.767 | 0.461 | 0.459 | 73 | 73 | 3.202 | 2.050 |
| ff_85 | 2.139 | 2.139 | 1.886 | 1.886 | 0.458 | 0.457 | 69 | 69 | 3.544 | 2.087 |
| sf_m40 | 2.149 | 2.147 | 1.885 | 1.884 | 0.459 | 0.456 | 108 | 108 | 2.932 | 2.009 |
| sf_27 | 2.338 | 2.339 | 2.060 | 2.060 | 0.454 | 0.452 | 102 | 101 | 3.056 | 1.996 |
| sf_85 | 2.481 | 2.481 | 2.188 | 2.188 | 0.451 | 0.449 | 95 | 95 | 3.215 | 2.019 |
| fs_m40 | 2.091 | 2.091 | 1.846 | 1.845 | 0.459 | 0.458 | 85 | 85 | 2.900 | 2.022 |
| fs_27 | 2.333 | 2.333 | 2.070 | 2.071 | 0.454 | 0.453 | 77 | 78 | 3.071 | 2.060 |
| fs_85 | 2.510 | 2.510 | 2.227 | 2.227 | 0.450 | 0.450 | 78 | 78 | 3.334 | 2.090 |

The least switch gap is 1.596 ns at ff -40 C, which is the fastest corner (cold is faster than
hot for these devices at 1.8 V), so the gap has 0.6 ns of margin over its limit. RST held the
phases and the complements had the right sense at every corner.

The current is higher than the estimate of the rest of the modulator allows for. The cell with its
20 gates draws 2.86 to 3.54 uA, while the estimate's whole driver part, which also holds the
reference switches and their gating, is 2.56 to 2.88 uA over the same corners. idd exceeds C V f
by about a half. We expect most of the excess to be crowbar current in B1 and B2 while the slow
rising edge of E1 and E2 crosses their threshold, but the bench does not separate it.

## Hand comparison

At tt 27 C the bench compares two figures with a calculation of its own.

The gap from phi1 falling to phi2 rising is compared with the sum of the one-gate delays of the
loop (L2, D2, E2, B2 and F2). The deck holds a copy of each gate, driven by a copy of the gate
before it from an ideal edge, so that it sees the cell's input slope, and loaded as its node is
in the cell. The sum misses only the slope that the slowed stages hand on, and the bound is 0.95
to 1.05. A gap measured on the wrong edge or at a wrong threshold falls well outside it.

| gate | L2 | D2 | E2 | B2 | F2 | sum | gap | ratio |
|---|---|---|---|---|---|---|---|---|
| delay ns | 0.114 | 0.478 | 1.485 | 0.170 | 0.061 | 2.307 | 2.322 | 1.006 |

The mean supply current is compared with C V f. C is 56.1 fF, so C V f is 2.019 uA against an
idd of 3.058 uA, a ratio of 1.514. The bound is 1.0 to 1.6, because the gate capacitances are
taken at one operating point, where half of each inverter is off, and the crowbar current comes
on top. The ratio grows with the crowbar current at the fast and hot corners (1.70 at ff 85 C),
which is why the comparison is made at tt 27 C only.
