# clkgen

clkgen makes the modulator's two non-overlapping phases from CLK, together with the lines that idsm
derives from them. phi1 is high while CLK is high and phi2 while CLK is low, at 50 ns a period
(fs = 20 MHz), and both run freely whatever RST does. Each phase is a NOR2 followed by a slow
falling and a slow rising delay stage, and each NOR2 takes the other phase's last line as its
second input, so one phase can only start once every line of the other has ended. Around the two
phases the cell holds a static master-slave flip-flop for the reset, two NAND2 gates that steer
phi1 to C21 or to the reset switches, two that steer phi2 by the bit, and the comparator's reset.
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
| PHI2, PHI2B | out | phi2, PHI2B is also the comparator's STROBE | S11c, S11d and sbamp's R2I and R2O |
| PHI2D, PHI2DB | out | falls one slow stage after PHI2 | S21a, S21b, S2 |
| PHI2DD, PHI2DDB | out | falls one slow stage after PHI2D, and phi1 waits for it | S12a, S12b |
| PHI1C, PHI1CB | out | PHI1 and not RA | S21d |
| CLR, CLRB | out | PHI1 and RA | S12r, S22r |
| PHI2H, PHI2HB | out | PHI2 and BIT | SR1I (R1 to IN1), SR2V (R2 to VCS) |
| PHI2L, PHI2LB | out | PHI2 and not BIT | SR1V, SR2I |
| CMPRST | out | RA, the comparator's reset, which forces DOUT high | |

## Phases

G1 inverts CLK into STOP1 and G2 inverts it back into STOP2. L1 is the NOR2 of STOP1 and PHI2DD,
so N1 rises when CLK is high and the last line of phi2 has fallen. D1 has a long nfet and slows
N1's rise, and E1 has a long pfet and slows D1's fall, so phi1 starts two slow edges after its
condition is met. When CLK falls, N1 falls and both edges pass D1 and E1 quickly. E1 drives
PHI1EB and PHI1E through B1 and F1. It also drives H1_0, a third slow-rise stage, whose output is
inverted by K1_0 and drives PHI1B and PHI1 through BL1_0 and FL1_0. H1_0 passes E1's rise quickly
and delays only its fall, so PHI1 opens together with PHI1E and closes one slow stage after it.

Phase 2 is built the same way from L2, the NOR2 of STOP2 and PHI1, and gives PHI2 from E2. Two
slow-rise stages follow in a chain, H2_0 for PHI2D and H2_1 for PHI2DD, so at the end of phi2 the
lines close in the order PHI2, PHI2D, PHI2DD. The strobe is the rise of PHI2B, one driver after
E2, so it comes before S2 and C21 (PHI2D) open, and C12 (PHI2DD) opens after both of them have
taken Vo1. At the end of phi1 the order is PHI1E, PHI1, then phi2 opens.

For example, at tt 27 C (run cell-clkgen-2026-12-23-0823) the phi1 lines are off 4.47 ns before
the first phi2 line conducts, and the phi2 lines are off 4.43 ns before phi1 starts. PHI1E is off 0.87 ns
before PHI1 starts to open, and PHI2D starts to open 0.91 ns after the strobe.

## Sizes

Every device is a kit `nfet_01v8` or `pfet_01v8` from the table `[clkgen]` of
`design/sizing.toml`. The gates are minimum logic devices (nfet 0.42/0.15, pfet 0.84/0.15)
except the long device of each slow stage, 0.42/3 um.

| instance | gate | sizes (W/L in um) |
|---|---|---|
| G1, G2 | inverters of CLK (STOP1) and of STOP1 (STOP2) | minimum |
| L1, L2 | NOR2 of STOPk and the other phase's last line | minimum |
| D1, D2 | delay stage, slow fall | pfet 0.84/0.15, nfet 0.42/3 |
| E1, E2, H1_0, H2_0, H2_1 | delay stage, slow rise | pfet 0.42/3, nfet 0.42/0.15 |
| K1_0, K2_0, K2_1 | inverters after the H stages | minimum |
| B1, F1, B2, F2, BL, FL | drivers of each line and its complement | minimum |
| flip-flop, gating, select, RI | see below | minimum |

XB leads X by one driver on every line, so at the end of a phase a switch's pfet opens before its
nfet and at the start the pfet closes first.

Note that E1 and E2 drive the long pfet of H1_0 and H2_0 besides their drivers. E2's slow rise
takes 4.04 ns at tt 27 C, against 1.49 ns in the cell before these stages were added (run
cell-clkgen-2026-12-23-0622), so the switch gaps are 3.5 to 5.6 ns, the gap at VDD/2 is 5.07 ns
at tt 27 C, and each phase is high for 35% to 41% of the period.

## Reset flip-flop

RA decides whether a period is a reset period. RST passes the master's transmission gate TM into
M while PHI2D is high, and IM, IK and TK hold it while PHI2D is low. The slave gate TS passes MB to
SN while PHI2D is low, and TL holds SN from RAB while PHI2D is high. RA is the NAND2 (NS) of SN and
RSTB, so at the fall of PHI2D, the start of a period, RA takes the RST that the master held, and a
period that starts with RA high is a reset period. The last reset period before a conversion is
its period 0.

Because RSTB is also an input of NS, RST high sets RA at once, whatever the clock does. The DC
operating point with CLK and RST high is then defined, with RA high, phi1 high and phi2 low.
The same path also means that RA rises as soon as RST does, not where PHI2D falls. idsm's bench
raises RST where CLK falls, half a period before the reset period. PHI1 is still high then,
because it falls one slow stage after CLK, so CLR pulses high until PHI1 has fallen, and S12r and
S22r would briefly close in the period before the reset period. CMPRST rises at the same moment and
stays high through that period's phi2, so DOUT is forced high before the strobe that ends it.
The bench lists both as misses (see Results). A RST that rises after PHI1 has fallen would avoid
the CLR pulse, but CMPRST would still rise ahead of PHI2D.

## Gating and feedback select

CL is the NAND2 of PHI1 and RA, inverted by CI into CLR, and CV is the NAND2 of PHI1 and RAB,
inverted by CW into PHI1C. In phi1 of a reset period CLR is high and PHI1C low, so C12 and C22 are
cleared while C21 is held off IN2, and in every other period the reverse holds. SH and SL are the
NAND2 of PHI2 with BIT and with BITB (BI), inverted by SI and SM into PHI2H and PHI2L. BIT changes
a few nanoseconds after phi2 falls, when both NANDs already hold their outputs high through PHI2,
so neither select can glitch. RI inverts RAB into CMPRST.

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
| PHI2 | 4 (2 tgates and sbamp's 2), and PHI2B also the comparator's tail nfet (2/0.15) and four precharge pfets (0.84/0.15) |
| PHI2D | 3 |
| PHI2DD | 2 |
| PHI1C | 1 |
| CLR | 2 |
| PHI2H, PHI2L | 2 each |
| CMPRST | the comparator's two RST gates (0.84/0.15 and 0.42/0.15) |

CLK starts high, with 100 ps edges, so the operating point is phi1 with RST held. RST is held
over periods 0 and 1 and released where CLK falls in period 1. It rises again where CLK falls in
period 5 and falls where CLK falls in period 6, so it covers the start of period 6 alone, as
idsm's bench drives it. The reset periods are then 0, 1 and 6. BIT changes 4 ns after CLK rises,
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
| strobe lead | PHI2B rising through VDD/2 to PHI2D starting to open | at least 0.5 ns |
| levels | every output in each half of periods 0 to 7, at most 0.1 VDD where it must be low and at least 0.9 VDD where high (below) | must hold |
| reset periods | CLR high in phi1 of the pulse's period and of no other period after the release | exactly one |
| CMPRST lag | CMPRST at VDD/2 after PHI2D at VDD/2, at each start where RA changes (periods 2, 6 and 7) | at least 0 |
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
before BIT changes, after the last phi2's select has ended.

C counts every gate on a net of the cell that swings, the drain and source junctions on those
nets, and the gates of the loads, each weighted by how often its net swings over periods 3 and 4.
RA, CMPRST and the flip-flop do not move there, PHI1C swings in both periods and CLR in neither,
and PHI2H, PHI2L, BITB and the series nodes of SH and SL swing once in two periods.

## Results

Run cell-clkgen-2026-12-23-0823 gave the table below, on the schematic.

| corner | switch gap12 ns | switch gap21 ns | PHI1E lead ns | PHI2D lag ns | PHI2DD lag ns | strobe lead ns | CMPRST rise lag ns | CMPRST fall lag ns | duty1 | duty2 | skew ps | idd uA | C V f uA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 4.083 | 4.009 | 0.786 | 0.733 | 0.757 | 0.829 | -26.251 | 0.171 | 0.393 | 0.391 | 147 | 5.424 | 3.805 |
| tt_27 | 4.474 | 4.427 | 0.866 | 0.807 | 0.833 | 0.910 | -26.350 | 0.172 | 0.386 | 0.381 | 129 | 5.905 | 3.790 |
| tt_85 | 4.723 | 4.679 | 0.892 | 0.827 | 0.868 | 0.936 | -26.390 | 0.177 | 0.382 | 0.375 | 110 | 6.616 | 3.816 |
| ss_m40 | 4.645 | 4.317 | 0.903 | 0.843 | 0.859 | 0.961 | -26.473 | 0.212 | 0.376 | 0.375 | 185 | 5.261 | 3.813 |
| ss_27 | 5.207 | 5.137 | 1.019 | 0.957 | 0.974 | 1.084 | -26.624 | 0.217 | 0.365 | 0.361 | 166 | 5.576 | 3.778 |
| ss_85 | 5.551 | 5.492 | 1.058 | 0.989 | 1.019 | 1.123 | -26.686 | 0.221 | 0.359 | 0.353 | 140 | 6.010 | 3.787 |
| ff_m40 | 3.581 | 3.542 | 0.689 | 0.626 | 0.668 | 0.714 | -26.074 | 0.141 | 0.408 | 0.404 | 120 | 5.733 | 3.810 |
| ff_27 | 3.864 | 3.830 | 0.746 | 0.684 | 0.726 | 0.771 | -26.144 | 0.143 | 0.403 | 0.397 | 105 | 6.517 | 3.823 |
| ff_85 | 4.021 | 3.994 | 0.763 | 0.701 | 0.758 | 0.790 | -26.175 | 0.145 | 0.400 | 0.392 | 92 | 7.886 | 3.866 |
| sf_m40 | 4.163 | 4.092 | 0.805 | 0.735 | 0.767 | 0.845 | -26.273 | 0.168 | 0.391 | 0.387 | 190 | 5.413 | 3.827 |
| sf_27 | 4.490 | 4.445 | 0.848 | 0.783 | 0.814 | 0.889 | -26.322 | 0.167 | 0.386 | 0.379 | 172 | 5.926 | 3.774 |
| sf_85 | 4.683 | 4.664 | 0.864 | 0.801 | 0.838 | 0.905 | -26.343 | 0.167 | 0.384 | 0.374 | 153 | 6.605 | 3.777 |
| fs_m40 | 3.997 | 3.910 | 0.769 | 0.712 | 0.743 | 0.821 | -26.261 | 0.178 | 0.395 | 0.394 | 117 | 5.448 | 3.811 |
| fs_27 | 4.447 | 4.398 | 0.884 | 0.817 | 0.856 | 0.933 | -26.402 | 0.186 | 0.385 | 0.382 | 95 | 5.943 | 3.826 |
| fs_85 | 4.741 | 4.691 | 0.927 | 0.851 | 0.909 | 0.976 | -26.470 | 0.191 | 0.380 | 0.375 | 90 | 6.901 | 3.867 |

Every corner meets the gap and order limits, and ff -40 C, the fastest corner, has the least of
each: switch gap12 3.581 ns, switch gap21 3.542 ns, PHI1E lead 0.689 ns, PHI2D lag 0.626 ns,
PHI2DD lag 0.668 ns and strobe lead 0.714 ns. RA was high at the operating point, the complements
had the right sense, the selects followed BIT without a glitch, PHI1C and CLR were low in phi2,
and the pulse gave exactly one reset period (period 6) at every corner. CMPRST fell at least
0.141 ns after PHI2D where RA cleared (ff -40 C).

The reset path misses at every corner, with one cause, the set of RA by RST described under
Reset flip-flop:

- CMPRST rises 26.07 to 26.69 ns before PHI2D falls at the start of period 6, and is high in
  phi2 of period 5 (1.81 V), which is not a reset period.
- CLR reaches 1.86 to 1.93 V (CLRB down to about 0 V) just after CLK falls in period 5, while
  PHI1 is still high, so S12r and S22r would close briefly in a period that is not a reset
  period.

The supply current is 5.26 to 7.89 uA, about twice the 2.86 to 3.54 uA of the cell before
(run cell-clkgen-2026-12-23-0622). The extra slow stages add their crowbar current, and the
outputs now carry 25 switches (21 tgates and sbamp's 4 role switches) and the comparator's
strobe. idd is 1.38 to 2.04 times C V f, the most at ff 85 C.

## Hand comparison

At tt 27 C the bench compares two figures with a calculation of its own.

The gap at VDD/2 from PHI1 falling to PHI2 rising, in period 3, is compared with the sum of the
one-gate delays of its path (L2, D2, E2, B2 and F2). The deck holds a copy of each gate, driven by
a copy of the gate before it from an ideal edge, so that it sees the cell's input slope, and
loaded as its node is in the cell and in idsm. PHI1 and PHI2 carry their tgate nfets and the two
NAND2 inputs of the gating or the select (one with its other input high, one low), E2 carries
H2_0, and PHI2B its tgate pfets and the comparator's strobe gates. The sum misses only the slope
that the slowed stages hand on, and the bound is 0.95 to 1.05, so a gap taken on a wrong edge or
at the switch levels (4.47 ns against 5.07 ns) falls outside it.

| gate | L2 | D2 | E2 | B2 | F2 | sum | gap | ratio |
|---|---|---|---|---|---|---|---|---|
| delay ns | 0.122 | 0.478 | 4.037 | 0.312 | 0.067 | 5.015 | 5.066 | 1.010 |

The mean supply current over periods 3 and 4 is compared with C V f. C is 105.3 fF, so C V f is
3.790 uA against an idd of 5.905 uA, a ratio of 1.558. The bound stays 1.0 to 1.6, because the
gate capacitances are taken at one operating point, where half of each inverter is off, and the
crowbar current of the slow stages comes on top. Half or twice the capacitance falls well outside
it. The ratio grows with the crowbar current at the fast and hot corners (2.04 at ff 85 C), which
is why the comparison is made at tt 27 C only.
