# idsm

`idsm` is the whole modulator: the ladder, the clock generator, sbamp, the capacitor bank, the
comparator and the 21 transmission gates of the phase table in `doc/circuit.md`, wired by
`templates/cells/idsm.spice.j2` into `cells/idsm.spice`. It has no devices of its own, so its
[idsm] table in `design/sizing.toml` is empty and every size comes from its cells' tables.

| port | direction | use |
|---|---|---|
| VDD | supply | ladder, clkgen, comparator and the switches' bodies |
| VDDA | supply | sbamp alone, so that its current is read at a port (design review D1) |
| VSS | supply | ground and substrate |
| VIN | in | the input, sampled on C11 against VCS in phi1 |
| CLK | in | clock at fs, phi1 while it is high |
| RST | in | sampled at the start of every period; a period that starts with it high is a reset period, and the last of them is period 0 |
| TP0 to TP3, TN0 to TN3 | in | sbamp's trim bits of the MP and the MN leg |
| DOUT | out | the bit fed back, high over every reset period and valid from the middle of phi1 of the period it feeds |

The inner nets that a bench reads are named nets of the cell (design review D3): VREFP, VREFN, VCM
and VCS from the ladder, OUT1 and OUT2 (Vo1 and Vo2), IN1 and IN2 (the summing nodes), T22 (the
comparator's input) and the phase lines of clkgen. The layout of part 7 labels them on metal.

## How a conversion runs

RST held for a few periods lets the taps and VCS settle with every switch running, because a
reset period switches as any other (design review R2). In the last reset period, period 0, C12
and C22 are cleared in phi1 while C11 samples, the comparator's output is forced high, and phi2
integrates with D = 1. Periods 1 to 63 follow with D from the comparator, and the next
conversion's period 0 can follow period 63 at once, so a conversion is exactly 64 periods (D8).
The 64 bits are DOUT in the middle of phi1 of periods 0 to 63. The comparator's decision at the
end of period 63 is never fed back, and RST's force covers it.

RST must be high where phi2d falls at the start of period 0 and low at the start of period 1,
which a pulse of one period centred on the start of period 0 does. Because the flip-flop that
samples it is also set by RST at once, a DC operating point with RST high is defined, which the
trim search needs.

## Bench

`python3 -m arctrim cell idsm` renders `templates/benches/idsm.sp.j2` for each run into the run's
folder (`benches/idsm.sp` is the rendering of the reset run) and instantiates the cell from
`cells/`. Each run first runs the trim search of `arctrim.trim.Loop` on I(VDDA) in the static
state of a DC point with CLK and RST high (phi1, INV2 amplifying with C22 shorted by CLR), at
27 C and 1.8 V, and holds the code. An operating point at the held code gives VREFP and VREFN, and
VIN is a fraction of that span. RST is held for eight periods, and every input changes in the
middle of phi2 of the period before its conversion. The run saves only DOUT, the probed nets and
the phases, and writes the nets that the checks read on the step's grid. A `.nodeset` starts every
operating point with the ladder's taps and VCS at their ratios of VDD, and the step fails where the
transient starts with VCM more than 1 mV from the operating point that gave the span, which is
what a transient whose own operating point converged to another solution shows.

| run | corner | inputs | step |
|---|---|---|---|
| nine-1, nine-2, nine-3 | tt 27 C | the nine inputs of `specs/idsm.toml`, three a run | 0.5 ns |
| reset | tt 27 C | 0.9, 0.5, 0.1, 0.5 | 0.5 ns |
| fine | tt 27 C | 0.1 | 0.05 ns |
| ss_m40, ff_85 | ss -40 C, ff 85 C | 0.5 | 0.5 ns |
| race-fs_m40-1 to -3 | fs -40 C | 0.1, 0.5 and 0.9, one a run | 0.5 ns |
| race-x_ss_m40_1v62-1, -2 | ss -40 C at 1.62 V, the crossing of `signoff/crossings.toml` | 0.1 and 0.5, one a run | 0.5 ns |

Beside them the `swing` deck of part 1 runs at tt 27 C for the output range where INV2's gain holds
the amp_gain row's 38 dB.

| check | how | limit |
|---|---|---|
| frame (D8) | CLR in the middle of phi1 of each of the 64 periods, and the first bit | CLR high in period 0 only, 64 bits, the first 1 |
| reset (D6) | the bits of each input converted after different inputs or after RST | the same 64 bits |
| behavioural loop | the bits against `arctrim.hand`'s loop fed the same input with the first bit at 1; where they part, T22 - VCS just before the strobe against a1 (VREFP - VREFN) times the sum of the loop's states | where they part, the two comparator inputs differ by more than the loop's own input from zero |
| decisions | T22 - VCS half a nanosecond before each strobe against the bit decided | one threshold separates the decisions, and it lies within the comparator's offset limit of 5 LSB |
| codes | the decimated code of the nine inputs | rising with the input; gain, offset and residue against a line are printed |
| swing | Vo1 at the end of phi2 and Vo2 at the end of phi1 over the conversions of the range's ends (0.1 and 0.9) | 30 mV inside the swing deck's range, the room of part 1 |
| phases inside idsm | the switch levels of 0.1 and 0.9 VDD on the phase lines with their loads, in the first period after period 0, at every corner run | gaps of at least 1 ns, phi1e's lead, the lags of phi2d and phi2dd, and the strobe before S2 of at least 0.5 ns |
| hold | from the strobe (PHI2B rising at VDD/2) to phi1 starting to close S22 and S1, at every corner run | at least the 4 ns in which the comparator's bench judges its decisions (`doc/cells/cmp.md`) |
| common mode | VCS half a nanosecond before each strobe, in every run | within -100 and +50 mV of VCM, where the comparator's bench decides |
| races | the codes at fs -40 C and at ss -40 C and 1.62 V | rising with the input at each, and no conversion all 1s or all 0s after its forced first bit |
| fine step | the conversion of 0.1 at 0.05 ns against the same one in nine-1 | the same 64 bits, and final Vo1 and Vo2 within 1% of their swing |
| cost | core-seconds of the 0.5 ns runs over their conversions, and of the fine run | printed |

The step exits non-zero with one line naming every miss.

## Results

`python3 -m arctrim cell idsm`, run cell-idsm-2026-12-23-2213, on the schematic. It took about 44 min
on 7 cores, with the clkgen and cmp benches running beside it for part of that time. Each tt 27 C
run held code 136, ss -40 C held 220, ff 85 C 101, fs -40 C 152 (MP 8, MN 9) and ss -40 C at
1.62 V 220 (MP 12, MN 13), each picked at 27 C and 1.8 V in its own process. VREFP and VREFN were
1.0442 and 0.3241 V at 1.8 V, and 0.9398 and 0.2917 V at 1.62 V.

### Conversions at tt 27 C

| input | code | behavioural code | ideal | bits in agreement | circuit mV | behavioural mV | why |
|---|---|---|---|---|---|---|---|
| 0.1 | 634 | 210 | 208 | 1 | -13.2 | -64.8 | threshold |
| 0.2 | 760 | 417 | 416 | 1 | -29.6 | -57.6 | threshold |
| 0.3 | 902 | 624 | 624 | 1 | -32.4 | -50.4 | threshold |
| 0.4 | 1060 | 832 | 832 | 1 | -19.3 | -43.2 | threshold |
| 0.5 | 1195 | 1040 | 1040 | 1 | -26.7 | -36.0 | threshold |
| 0.6 | 1340 | 1248 | 1248 | 1 | -29.4 | -28.8 | threshold |
| 0.7 | 1484 | 1456 | 1456 | 1 | -25.2 | -21.6 | threshold |
| 0.8 | 1621 | 1663 | 1664 | 1 | -31.6 | -14.4 | threshold |
| 0.9 | 1766 | 1870 | 1872 | 1 | -27.8 | -7.2 | threshold |

The code is the cascade-of-integrators sum of the 64 bits, from 0 to 2080, and the ideal is the
input times 2080. The codes rise with the input. Against a line they have a gain of 0.6855 and an
offset of +482.9 counts, and they leave it by -6.18 to +6.14 LSB of the fitted span. This run does
not separate what compresses the gain. The residue is six times the conversion_error row's 1 LSB,
and a two-point calibration removes only the line, so it is listed with the other misses below
for the conv bench of part 3 to judge.

The circuit parts from `arctrim.hand`'s loop, run with the first bit at 1, after the forced bit.
The columns give both loops' comparator inputs at the decision before the first bit that differs:
the circuit's T22 - VCS half a nanosecond before the strobe, and a1 (VREFP - VREFN) times the sum
of the behavioural loop's states. At every input both lie on the same side of zero, and the
circuit's input lies above its own threshold of about -90 mV (Decisions), so the circuit decided 1
where the behavioural loop decided 0 (threshold).

### Decisions

The greatest input decided 0 was -84.7 mV and the least decided 1 -94.9 mV, over the tt 27 C runs,
so the comparator in the loop decides about 90 mV below T22 = VCS, and not on its input alone
within a band of 10 mV. At ss -40 C two inputs 2 mV apart were decided both ways around -61 mV, and
at ff 85 C the threshold lay at -107.5 mV. The pfet pair's gate takes its charge from the floating
T22 when the tail turns on, and the latch decides within about a nanosecond at these corners
(`doc/cells/cmp.md`), while that charge still moves T22. Both the threshold, past the comparator's
5 LSB, and the band are misses. The loop tolerates a fixed threshold, which only moves its states,
and the swing check below shows that it keeps the states inside the range.

### Races at fs -40 C and at ss -40 C and 1.62 V

| corner | input | code | ideal | ones of 64 |
|---|---|---|---|---|
| fs_m40 | 0.1 | 758 | 208 | 22 |
| fs_m40 | 0.5 | 1333 | 1040 | 40 |
| fs_m40 | 0.9 | 1896 | 1872 | 58 |
| x_ss_m40_1v62 | 0.1 | 633 | 208 | 18 |
| x_ss_m40_1v62 | 0.5 | 1292 | 1040 | 39 |

The codes rise with the input at both, and no conversion is stuck after its forced first bit. The
comparator's input holds at least 4.111 ns (fs -40 C, table below), against the 4 ns window of
the comparator's bench, whose slowest decision is at ss -40 C and 1.62 V (`doc/cells/cmp.md`).
VCS at the decisions stayed within -100 and +50 mV of VCM in every run.

### Frame and reset

Every conversion at every corner fed back 64 bits, the first of them forced to 1, with CLR high in
period 0 only (D8). The same input after different inputs did not give the same bits (D6):

| input | after | and after | bits that differ | from period | codes |
|---|---|---|---|---|---|
| 0.1 | RST (eight reset periods) | 0.5 | 31 | 2 | 634 and 601 |
| 0.5 | 0.4 | 0.9 | 46 | 2 | 1195 and 1172 |
| 0.5 | 0.4 | 0.1 | 16 | 3 | 1195 and 1201 |
| 0.9 | 0.8 | RST | 8 | 4 | 1766 and 1762 |

The bit and the integrators start from the same point in every conversion, but VCS does not. Its
charge follows the bit density, its string and plate give it a time constant of about 208 ns, four
periods, and one reset period lets it settle by only a quarter. A conversion therefore starts from
a VCS that the one before left, and a loop of 64 decisions carries a millivolt into a different
bitstream. After eight reset periods, as before the first conversion of each run, VCS is within
e^-2 of its reset level. This is the pause of design review R2, and with back-to-back conversions
of one reset period it costs up to 33 counts. It is listed below.

### Swing at the range's ends

Over the conversions of 0.1 and 0.9, Vo1 stays within 0.5279 to 0.7535 V and Vo2 within 0.5927
to 0.7060 V, against the 0.3302 to 1.0916 V where INV2's gain holds 38 dB (swing run
cell-idsm-2026-12-23-2213-swing), so both keep at least 197 mV of room against the 30 mV that
part 1 set.

### Phases inside idsm

| corner | gap12 ns | gap21 ns | phi1e lead ns | phi2d lag ns | phi2dd lag ns | strobe to S2 ns | hold ns | code of the run's first conversion |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 2.011 | 1.969 | 0.868 | 0.944 | 0.825 | 2.083 | 4.529 | 634 |
| ss_m40 | 2.131 | 1.905 | 0.888 | 1.034 | 0.828 | 2.198 | 4.816 | 1140 |
| ff_85 | 1.708 | 1.852 | 0.748 | 0.812 | 0.758 | 1.857 | 4.121 | 1299 |
| fs_m40 | 1.800 | 1.781 | 0.734 | 0.855 | 0.735 | 1.909 | 4.118 | 758 |
| fs_m40 | 1.814 | 1.700 | 0.763 | 0.855 | 0.745 | 1.920 | 4.111 | 1333 |
| fs_m40 | 1.785 | 1.723 | 0.736 | 0.862 | 0.735 | 1.912 | 4.111 | 1896 |
| x_ss_m40_1v62 | 2.775 | 2.856 | 1.375 | 1.570 | 1.286 | 3.273 | 6.823 | 633 |
| x_ss_m40_1v62 | 2.742 | 2.870 | 1.373 | 1.561 | 1.302 | 3.288 | 6.829 | 1292 |

The tt 27 C row is run nine-1, whose first conversion is 0.1, the ss_m40 and ff_85 rows convert
0.5, and each race run has its row. The gaps are at least 1.700 ns and the orders at least
0.734 ns at every corner run, with the switches that idsm hangs on the lines. At ss -40 C and
ff 85 C the conversion of 0.5 kept its frame and forced first bit.

### Fine step and cost

The conversion of 0.1 at 0.05 ns parted from the same conversion at 0.5 ns in period 4 and
differed in 24 bits (codes 649 and 634), and its final Vo1 and Vo2 differed by 34.9 and 1.3 mV,
more than 1% of their swings of 127.0 and 90.3 mV. A loop whose decisions lie within millivolts of
the threshold turns a small difference of the integration into another bitstream, so the 0.5 ns
step is not yet shown to be fine enough. The miss is listed.

The four 0.5 ns runs at tt 27 C took 8478.5 core-s for 13 conversions, 652.2 core-s a conversion
with its share of the trim search and of the eight reset periods, and the fine run 1822.3 core-s
for one conversion with its own. These runs shared the machine with the clkgen and cmp benches,
so their core-seconds are not comparable with those of an idle machine. `doc/budget.md`
sets them against the CI budget.

Over the conversions of nine-1 the modulator drew 13.731 uA from VDD and 7.910 uA from VDDA,
21.641 uA in all, over the 20 uA of row supply_current (`arctrim:window:cells`).

### Misses

The step exited non-zero with these misses, which `signoff/pending` lists as `arctrim:cell:idsm`:

- the decisions' threshold and band (above), at tt 27 C, ss -40 C and ff 85 C;
- the same input after different inputs (D6 with one reset period);
- the fine step's bits and final states.
