# clkgen

clkgen makes the modulator's two non-overlapping phases from CLK, together with the lines that idsm
derives from them. phi1 is high while CLK is high and phi2 while CLK is low, at 50 ns a period
(fs = 20 MHz), and both run freely whatever RST does. Each phase is a NOR2 followed by a slow
falling and a slow rising delay stage, and each NOR2 takes the other phase's last line as its
second input, so one phase can only start once every line of the other has ended. Around the two
phases the cell holds a static master-slave flip-flop for the reset, two NAND2 gates that steer
phi1 to C21 or to the reset switches, two that steer phi2 by the bit, and the comparator's reset and strobe.
Every output that drives a switch comes with its complement (XB), which goes to the pfet of the
transmission gate while X goes to its nfet.

## Ports

| port | direction | function | gates in idsm |
|---|---|---|---|
| VDD, VSS | supply | | |
| CLK | in | clock at fs | |
| RST | in | reset request, sampled where PHI2D falls and setting RA at once | |
| BIT | in | the comparator's DOUT | |
| PHI1, PHI1B | out | phi1 | S11a, SRP, SRN, S21c, S22, S1 and sbamp's R1I and R1O |
| PHI1E, PHI1EB | out | falls one slow stage before PHI1, rises with it | S11b |
| PHI2, PHI2B | out | phi2 | S11c, S11d |
| PHI2D, PHI2DB | out | falls one slow stage after PHI2, through the longest pfet of the cell | S21a, S21b |
| PHI2DD, PHI2DDB | out | falls one slow stage after PHI2D, and phi1 waits for it | S12a, S12b, S2 and sbamp's R2I and R2O |
| PHI1C, PHI1CB | out | PHI1 and not RA | S21d |
| CLR, CLRB | out | PHI1 and RA | S12ri, S12ro, S22r |
| PHI2H, PHI2HB | out | PHI2 and BIT | SR1I (R1 to IN1), SR2V (R2 to VCS) |
| PHI2L, PHI2LB | out | PHI2 and not BIT | SR1V, SR2I |
| CMPRST | out | RA, the comparator's reset, which forces DOUT high | |
| STROBE | out | the comparator's STROBE, high from PHI2's fall to PHI2D's | |

## Phases

G1 inverts CLK into STOP1 and G2 inverts it back into STOP2. L1 is the NOR2 of STOP1 and PHI2DD,
so N1 rises when CLK is high and the last line of phi2 has fallen. D1 has a long nfet and slows
N1's rise, and E1 has a long pfet and slows D1's fall, so phi1 starts two slow edges after its
condition is met. When CLK falls, N1 falls and both edges pass D1 and E1 quickly. E1 drives
PHI1EB and PHI1E through B1 and F1. PHI1E drives H1_0, a third slow-rise stage, whose output is
inverted by K1_0 and drives PHI1B and PHI1 through BL1_0 and FL1_0. H1_0 passes PHI1E's rise
quickly and delays only its fall, so PHI1 opens a few gates after PHI1E and closes one slow stage
after it. The slow stage hangs on the driven line rather than on E1, so its long gate does not load
the loop's slow edge.

Phase 2 is built the same way from L2, the NOR2 of STOP2 and PHI1, and gives PHI2 from E2. Two
slow-rise stages follow in a chain from PHI2, H2_0 for PHI2D and H2_1 for PHI2DD, so at the end of phi2 the
lines close in the order PHI2, PHI2D, PHI2DD, and C12 opens after C21 and S2 have taken Vo1. At
the end of phi1 the order is PHI1E, PHI1, then phi2 opens.

STROBE is SZ, the NOR2 of PHI2 and PHI2DB, so it rises one gate after PHI2 falls and falls one
gate after PHI2D starts to fall. The comparator decides while it is high and resets when it falls,
before S2, S22 and S1 change (`doc/circuit.md`), so the charge that its input pair takes from the
floating T22 at the strobe goes back to T22 at the reset. H2_0's pfet is longer than the other
slow stages' (`window_p_l`), so that the strobe lasts the 1.5 ns in which the comparator's bench
judges its decisions (`doc/cells/cmp.md`).

For example, at tt 27 C (run i36-clkgen) the phi1 lines are off 1.990 ns before the first phi2
line conducts, and the phi2 lines are off 2.026 ns before phi1 starts. PHI1E is off 0.885 ns
before PHI1 starts to open, and PHI2D starts to open 2.497 ns after the strobe.

## Sizes

Every device is a kit `nfet_01v8` or `pfet_01v8` from the table `[clkgen]` of
`design/sizing.toml`. The gates are minimum logic devices (nfet 0.42/0.15, pfet 0.84/0.15)
except the long device of each slow stage, 0.42/3 um, and 0.42/8 um in H2_0.

| instance | gate | sizes (W/L in um) |
|---|---|---|
| G1, G2 | inverters of CLK (STOP1) and of STOP1 (STOP2) | minimum |
| L1, L2 | NOR2 of STOPk and the other phase's last line | minimum |
| D1, D2 | delay stage, slow fall | pfet 0.84/0.15, nfet 0.42/3 |
| E1, E2, H1_0, H2_1 | delay stage, slow rise (H1_0 on PHI1E, H2_1 on K2_0) | pfet 0.42/3, nfet 0.42/0.15 |
| H2_0 | delay stage on PHI2, slow rise, which sets the strobe's length | pfet 0.42/8, nfet 0.42/0.15 |
| K1_0, K2_0, K2_1 | inverters after the H stages | minimum |
| B1, F1, B2, F2, BL, FL | drivers of each line and its complement | minimum |
| flip-flop, gating, select, RI, SZ | see below | minimum |

XB leads X by one driver on every line, so at the end of a phase a switch's pfet opens before its
nfet and at the start the pfet closes first.

With the H stages on the driven lines E2's slow rise takes 1.48 ns at tt 27 C. phi1 is high for
37% to 42% of the period and phi2 for 42% to 45% (run i36-clkgen), as phi1 waits for PHI2DD, which
H2_0's long pfet holds back.

## Reset flip-flop

RA decides whether a period is a reset period. RST passes the master's transmission gate TM into
M while PHI2D is high, and IM, IK and TK hold it while PHI2D is low. The slave gate TS passes MB to
SN while PHI2D is low, and TL holds SN from RAB while PHI2D is high. RA is the NAND2 (NS) of SN and
RSTB, so at the fall of PHI2D, the start of a period, RA takes the RST that the master held, and a
period that starts with RA high is a reset period. The last reset period before a conversion is
its period 0.

Because RSTB is also an input of NS, RST high sets RA at once, whatever the clock does. The DC
operating point with CLK and RST high is then defined, with RA high, phi1 high and phi2 low.
The same path also means that RA rises as soon as RST does, not where PHI2D falls. RST must
therefore rise with CLK at the start of the reset period, after the strobe that ends the period
before. Raised earlier, while PHI1 is still high, it would pulse CLR and close S12ri, S12ro and S22r in the
last period of the conversion before, and CMPRST would force DOUT before that period's strobe. The
bench and idsm's bench both raise RST with CLK, and only CMPRST's sampled fall is judged against
PHI2D.

## Gating and feedback select

CL is the NAND2 of PHI1 and RA, inverted by CI into CLR, and CV is the NAND2 of PHI1 and RAB,
inverted by CW into PHI1C. In phi1 of a reset period CLR is high and PHI1C low, so C12 and C22 are
cleared while C21 is held off IN2, and in every other period the reverse holds. SH and SL are the
NAND2 of PHI2 with BIT and with BITB (BI), inverted by SI and SM into PHI2H and PHI2L. BIT changes
a few nanoseconds after phi2 falls, when both NANDs already hold their outputs high through PHI2,
so neither select can glitch. RI inverts RAB into CMPRST, and SZ makes STROBE (Phases).

## Bench

`python3 -m arctrim cell clkgen` runs `benches/clkgen.sp` (from `templates/benches/clkgen.sp.j2`)
at the 15 corners of `signoff/idsm.limits.toml`. The cell's outputs carry the gates that idsm
puts on them, which the bench reads from the rendered idsm, tgate, sbamp and cmp netlists. These
are the transmission gates at the tgate's sizes (nfet 0.42/0.15 on X, pfet 0.84/0.15 on XB, the
same as sbamp's switch_* sizes) with their channels at VCM, and the comparator's gates with their
channels on the rails where their sources are.

| line | loads |
|---|---|
| PHI1 | 8 gates (6 tgates and sbamp's 2 role switches) |
| PHI1E | 1 |
| PHI2 | 4 (2 tgates and sbamp's 2) |
| PHI2D | 2 |
| PHI2DD | 3 |
| PHI1C | 1 |
| CLR | 2 |
| PHI2H, PHI2L | 2 each |
| CMPRST | the comparator's two RST gates (0.84/0.15 and 0.42/0.15) |
| STROBE | the comparator's strobe inverter (0.84/0.15 and 0.42/0.15) |

CLK starts high, with 100 ps edges, so the operating point is phi1 with RST held. RST is held
over periods 0 and 1 and released where CLK falls in period 1. It rises again with CLK at the
start of period 6 and falls where CLK falls in that period, so it covers the start of period 6
alone, as idsm's bench drives it. The reset periods are then 0, 1 and 6. BIT changes 4 ns after CLK rises,
3.4 ns after phi2 falls at tt 27 C, and is 1, 1, 0, 1, 0, 1, 1, 0 in periods 0 to 7. Periods begin
where CLK rises, and phi1 and phi2 are taken as the halves of the period that CLK sets.

The switch levels are 0.1 and 0.9 VDD. An nfet switch passing VSS is off below Vtn and a pfet
switch passing VDD above VDD - |Vtp|, and both levels lie beyond these at every corner. A line is
on from the first of its two devices to cross these levels, off from the last, and starts to
open when the first of them leaves its on level (X below 0.9 VDD or XB above 0.1 VDD). The gaps
and orders are timed in periods 3, 4 and 5, and the least of the three is kept.

| figure | how it is measured | limit |
|---|---|---|
| switch gap12 | from PHI1, PHI1E and the phi1 select (PHI1C or CLR) off to the first of PHI2, PHI2D, PHI2DD and the phi2 select (PHI2H or PHI2L) on | at least 1 ns |
| switch gap21 | from PHI2, PHI2D, PHI2DD and the phi2 select off to the first of PHI1, PHI1E and the next period's phi1 select on | at least 1 ns |
| PHI1E lead | PHI1E off to PHI1 starting to open | at least 0.5 ns |
| PHI2D lag, PHI2DD lag | PHI2 off to PHI2D starting to open, and PHI2D off to PHI2DD starting to open | at least 0.5 ns |
| strobe lead | STROBE rising through VDD/2 to PHI2D starting to open, the time that the comparator has to decide | at least 1.5 ns, the window of the comparator's bench |
| levels | every output in each half of periods 0 to 7, at most 0.1 VDD where it must be low and at least 0.9 VDD where high (below) | must hold |
| reset periods | CLR high in phi1 of the pulse's period and of no other period after the release | exactly one |
| CMPRST lag | CMPRST at VDD/2 after PHI2D at VDD/2, at each start where RA changes (periods 2, 6 and 7); RST sets RA at once, so only the falls (periods 2 and 7) are judged | at least 0 |
| RA at the operating point | with CLK and RST high, before the transient | at least 0.9 VDD |
| duty1, duty2 | PHI1 and PHI2 high at VDD/2 over the period, in period 3 | |
| skew | the largest of X against XB at VDD/2 over both edges of the five phase lines, in period 3 | |
| idd | mean I(VDD) over periods 3 and 4 | |
| C V f | switched capacitance at the operating point times VDD and fs | |

The expected levels are PHI1 and PHI1E high in phi1, PHI2, PHI2D and PHI2DD high in phi2, CLR
high in phi1 of a reset period and PHI1C in phi1 of any other, PHI2H high in phi2 where BIT is 1
and PHI2L where it is 0, CMPRST high over both halves of a reset period, every complement the
reverse, and everything else low. A net that keeps its level across the start of a half is
watched over the whole half, which catches a pulse at the edges of the phases, and one that
changes there from the middle of the half on. PHI2H and PHI2L are watched in phi1 from 1 ns
before BIT changes, after the last phi2's select has ended. STROBE is low in both halves and
pulses at the start of phi1, where the strobe lead times it, so in phi1 it is watched from the
middle of the half.

C counts every gate on a net of the cell that swings, the drain and source junctions on those
nets, and the gates of the loads, each weighted by how often its net swings over periods 3 and 4.
RA, CMPRST and the flip-flop do not move there, PHI1C swings in both periods and CLR in neither,
and PHI2H, PHI2L, BITB and the series nodes of SH and SL swing once in two periods.

## Results

Run i36-clkgen (`python3 -m arctrim cell clkgen --run i36-clkgen`) gave the table below, on the
schematic. CMPRST's rise lag is negative because RST sets RA at once, with CLK, ahead of PHI2D.

| corner | switch gap12 ns | switch gap21 ns | PHI1E lead ns | PHI2D lag ns | PHI2DD lag ns | strobe lead ns | CMPRST rise lag ns | CMPRST fall lag ns | duty1 | duty2 | skew ps | idd uA | C V f uA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 1.781 | 1.818 | 0.809 | 2.255 | 0.823 | 2.277 | -2.806 | 0.174 | 0.404 | 0.439 | 178 | 5.708 | 4.382 |
| tt_27 | 1.990 | 2.026 | 0.885 | 2.443 | 0.915 | 2.497 | -3.047 | 0.176 | 0.395 | 0.434 | 149 | 6.226 | 4.366 |
| tt_85 | 2.138 | 2.171 | 0.904 | 2.488 | 0.986 | 2.569 | -3.135 | 0.180 | 0.389 | 0.430 | 145 | 6.919 | 4.389 |
| ss_m40 | 2.092 | 2.139 | 0.931 | 2.607 | 0.938 | 2.630 | -3.279 | 0.214 | 0.388 | 0.429 | 213 | 5.578 | 4.395 |
| ss_27 | 2.344 | 2.385 | 1.038 | 2.910 | 1.064 | 2.974 | -3.659 | 0.219 | 0.375 | 0.422 | 174 | 5.950 | 4.357 |
| ss_85 | 2.524 | 2.561 | 1.070 | 2.972 | 1.141 | 3.074 | -3.781 | 0.225 | 0.368 | 0.418 | 168 | 6.369 | 4.365 |
| ff_m40 | 1.532 | 1.567 | 0.708 | 1.960 | 0.736 | 1.981 | -2.431 | 0.143 | 0.416 | 0.447 | 160 | 5.978 | 4.384 |
| ff_27 | 1.707 | 1.739 | 0.761 | 2.092 | 0.818 | 2.140 | -2.602 | 0.146 | 0.409 | 0.443 | 137 | 6.758 | 4.396 |
| ff_85 | 1.831 | 1.860 | 0.773 | 2.128 | 0.886 | 2.198 | -2.676 | 0.149 | 0.403 | 0.439 | 136 | 8.155 | 4.437 |
| sf_m40 | 1.794 | 1.843 | 0.842 | 2.321 | 0.809 | 2.311 | -2.841 | 0.172 | 0.403 | 0.437 | 221 | 5.712 | 4.400 |
| sf_27 | 1.979 | 2.022 | 0.878 | 2.400 | 0.869 | 2.420 | -2.953 | 0.172 | 0.397 | 0.433 | 185 | 6.168 | 4.347 |
| sf_85 | 2.114 | 2.156 | 0.888 | 2.412 | 0.917 | 2.458 | -2.994 | 0.171 | 0.392 | 0.430 | 178 | 6.730 | 4.348 |
| fs_m40 | 1.778 | 1.810 | 0.782 | 2.219 | 0.850 | 2.275 | -2.834 | 0.182 | 0.403 | 0.441 | 156 | 5.714 | 4.391 |
| fs_27 | 2.006 | 2.035 | 0.890 | 2.499 | 0.996 | 2.591 | -3.189 | 0.189 | 0.390 | 0.434 | 133 | 6.339 | 4.408 |
| fs_85 | 2.167 | 2.195 | 0.928 | 2.613 | 1.103 | 2.736 | -3.365 | 0.193 | 0.382 | 0.429 | 131 | 7.410 | 4.435 |

Every corner meets every limit, and ff -40 C, the fastest corner, has the least of each gap and
order: switch gap12 1.532 ns, switch gap21 1.567 ns, PHI1E lead 0.708 ns, PHI2D lag 1.960 ns,
PHI2DD lag 0.736 ns and strobe lead 1.981 ns, against the comparator's window of 1.5 ns. RA was
high at the operating point, the complements had the right sense, the selects followed BIT without
a glitch, PHI1C, CLR and STROBE were low where they must be, and the pulse gave exactly one reset
period (period 6) at every corner. CMPRST fell at least 0.143 ns after PHI2D where RA cleared
(ff -40 C).

The supply current is 5.58 to 8.16 uA. The outputs carry 26 switches (22 tgates and sbamp's 4
role switches) and the comparator's strobe inverter, the cell has five slow stages whose long
devices pass a crowbar current on their slow edges, H2_0's the longest, and the flip-flop, gating,
select and strobe add 44 devices. idd is 1.27 to 1.84 times C V f, the most at ff 85 C.

## Hand comparison

At tt 27 C the bench compares two figures with a calculation of its own.

The gap at VDD/2 from PHI1 falling to PHI2 rising, in period 3, is compared with the sum of the
one-gate delays of its path (L2, D2, E2, B2 and F2). The deck holds a copy of each gate, driven by
a copy of the gate before it from an ideal edge, so that it sees the cell's input slope, and
loaded as its node is in the cell and in idsm. PHI1 and PHI2 carry their tgate nfets and the two
NAND2 inputs of the gating or the select (one with its other input high, one low), PHI2 also
H2_0's gates and an input of SZ, and PHI2B its tgate pfets. The sum misses only the slope
that the slowed stages hand on, and the bound is 0.95 to 1.05, so a gap taken on a wrong edge or
at the switch levels (1.99 ns against 2.32 ns) falls outside it.

| gate | L2 | D2 | E2 | B2 | F2 | sum | gap | ratio |
|---|---|---|---|---|---|---|---|---|
| delay ns | 0.122 | 0.478 | 1.484 | 0.096 | 0.109 | 2.289 | 2.322 | 1.015 |

The mean supply current over periods 3 and 4 is compared with C V f. C is 121.3 fF, so C V f is
4.366 uA against an idd of 6.226 uA, a ratio of 1.426 (run i36-clkgen). The bound stays 1.0 to 1.6, because the
gate capacitances are taken at one operating point, where half of each inverter is off, and the
crowbar current of the slow stages comes on top. Half or twice the capacitance falls well outside
it. The ratio grows with the crowbar current and the leakage at the fast and hot corners (1.84 at
ff 85 C), which is why the comparison is made at tt 27 C only.
