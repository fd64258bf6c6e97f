# idsm

`idsm` is the whole modulator: the ladder, the clock generator, sbamp, the capacitor bank, the
comparator and the 23 transmission gates of the phase table in `doc/circuit.md`, wired by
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
the phases, and writes the nets that the checks read on the step's grid.

| run | corner | inputs | step |
|---|---|---|---|
| nine-1, nine-2, nine-3 | tt 27 C | the nine inputs of `specs/idsm.toml`, three a run | 0.5 ns |
| reset | tt 27 C | 0.9, 0.5, 0.1, 0.5 | 0.5 ns |
| fine | tt 27 C | 0.1 | 0.05 ns |
| ss_m40, ff_85 | ss -40 C, ff 85 C | 0.5 | 0.5 ns |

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
| phases inside idsm | the switch levels of 0.1 and 0.9 VDD on the phase lines with their loads, in the first period after period 0 | gaps of at least 1 ns, phi1e's lead, the lags of phi2d and phi2dd, and the strobe before S2 of at least 0.5 ns |
| fine step | the conversion of 0.1 at 0.05 ns against the same one in nine-1 | the same 64 bits, and final Vo1 and Vo2 within 1% of their swing |
| cost | core-seconds of the 0.5 ns runs over their conversions, and of the fine run | printed |

The step exits non-zero with one line naming every miss.

## Results

`python3 -m arctrim cell idsm`, run cell-idsm-2026-12-23-0900, on the schematic. It took about 14 min on 8 cores. Each
tt 27 C run held code 136, ss -40 C held 220 and ff 85 C 101, each picked at 27 C in its own
process. VREFP and VREFN were 1.0442 and 0.3241 V at tt 27 C.

### Conversions at tt 27 C

| input | code | behavioural code | ideal | bits in agreement | circuit mV | behavioural mV | why |
|---|---|---|---|---|---|---|---|
| 0.1 | 460 | 210 | 208 | 2 | +20.1 | -90.0 | states |
| 0.2 | 584 | 417 | 416 | 4 | +26.2 | -79.2 | states |
| 0.3 | 731 | 624 | 624 | 4 | +31.3 | -28.8 | states |
| 0.4 | 895 | 832 | 832 | 2 | +16.6 | -36.0 |  |
| 0.5 | 1026 | 1040 | 1040 | 6 | +12.7 | +18.0 | threshold |
| 0.6 | 1172 | 1248 | 1248 | 5 | +5.6 | +36.0 | threshold |
| 0.7 | 1312 | 1456 | 1456 | 2 | +14.5 | +18.0 | threshold |
| 0.8 | 1449 | 1663 | 1664 | 2 | +10.3 | +36.0 | threshold |
| 0.9 | 1575 | 1870 | 1872 | 2 | +2.8 | +54.0 | threshold |

The code is the cascade-of-integrators sum of the 64 bits, from 0 to 2080, and the ideal is the
input times 2080. The codes rise with the input. Against a line they have a gain of 0.6806 and an
offset of +314.8 counts, and they leave it by -10.10 to +10.05 LSB of the fitted span. VCS, whose charge follows the bit density and which moves with it,
compresses the gain as `doc/circuit.md` expects, and the comparator's threshold moves the codes as
well; this run does not separate the two. The residue is ten times the conversion_error row's
1 LSB, and a two-point calibration removes only the line, so it is listed with the other misses
below for the conv bench of part 3 to judge.

The first bits agree with `arctrim.hand`'s loop run with the first bit at 1, from two to six bits.
The columns give both loops' comparator inputs at the decision before the first bit that differs:
the circuit's T22 - VCS half a nanosecond before the strobe, and a1 (VREFP - VREFN) times the sum
of the behavioural loop's states. At 0.1 to 0.3 the circuit's input lies on the other side of zero from the
behavioural one (states), because the compressed gain has moved the circuit's states. From 0.5 to
0.9 both lie on the same side, and the circuit's input lies below its own threshold of +20.0 mV,
the midpoint of the band below (threshold). At 0.4 the circuit decided 1 on +16.6 mV, inside that
band, which neither explains, and the step lists it.

### Decisions

The greatest input decided 0 was +23.4 mV and the least decided 1 +16.6 mV, over the tt 27 C runs,
so the comparator in the loop decides about +20 mV above T22 = VCS, and not on its input alone
within a band of 7 mV. The comparator on its own bench has its threshold within a few mV of zero
(`doc/cells/cmp.md`). The difference is the charge that the floating T22 and the input pair's gate
exchange at the strobe and while the latch regenerates. Both the threshold, past the comparator's
5 LSB, and the band are misses. The loop tolerates a fixed threshold, which only moves its states,
and the swing check below shows that it keeps the states inside the range.

### Frame and reset

Every conversion at every corner fed back 64 bits, the first of them forced to 1, with CLR high in
period 0 only (D8). The same input after different inputs did not give the same bits (D6):

| input | after | and after | bits that differ | from period | codes |
|---|---|---|---|---|---|
| 0.1 | RST (eight reset periods) | 0.5 | 22 | 2 | 460 and 419 |
| 0.5 | 0.4 | 0.9 | 45 | 3 | 1026 and 1000 |
| 0.5 | 0.4 | 0.1 | 44 | 2 | 1026 and 1048 |
| 0.9 | 0.8 | RST | 4 | 16 | 1575 and 1575 |

The bit and the integrators start from the same point in every conversion, but VCS does not. Its
charge follows the bit density, its string and plate give it a time constant of about 208 ns, four
periods, and one reset period lets it settle by only a quarter. A conversion therefore starts from
a VCS that the one before left, and a loop of 64 decisions carries a millivolt into a different
bitstream. After eight reset periods, as before the first conversion of each run, VCS is within
e^-2 of its reset level. This is the pause of design review R2, and with back-to-back conversions
of one reset period it costs up to 41 counts. It is listed below.

### Swing at the range's ends

Over the conversions of 0.1 and 0.9, Vo1 stays within 0.5916 to 0.7905 V and Vo2 within 0.6561
to 0.7173 V, against the 0.3302 to 1.0916 V where INV2's gain holds 38 dB (swing run cell-idsm-2026-12-23-0900-swing),
so both keep at least 260 mV of room against the 30 mV that part 1 set. Vo2 swings far less than
the hand equations predict (up to 172 mV from its rest), because the loop's gain is compressed and
the comparator's threshold moves the states.

### Phases inside idsm

| corner | gap12 ns | gap21 ns | phi1e lead ns | phi2d lag ns | phi2dd lag ns | strobe to S2 ns | code of the first conversion |
|---|---|---|---|---|---|---|---|
| tt_27 | 2.027 | 2.017 | 0.836 | 0.948 | 0.827 | 2.107 | 460 |
| ss_m40 | 2.160 | 1.906 | 0.888 | 1.028 | 0.815 | 2.214 | 1016 |
| ff_85 | 1.863 | 1.807 | 0.747 | 0.810 | 0.757 | 1.874 | 1070 |

The tt 27 C row is run nine-1, whose first conversion is 0.1, and the other two rows convert 0.5.
The gaps are at least 1.807 ns and the orders at least 0.747 ns at the three corners, with the
switches that idsm hangs on the lines. At ss -40 C and ff 85 C the conversion of 0.5 kept its frame
and forced first bit. Its decisions missed as at tt 27 C: at ss -40 C two inputs 0.7 mV apart were
decided both ways around +15 mV, and at ff 85 C the threshold lay at +24.5 mV.

### Fine step and cost

The conversion of 0.1 at 0.05 ns parted from the same conversion at 0.5 ns in period 12 and
differed in 14 bits (codes 468 and 460), and its final Vo1 and Vo2 differed by 16.1 and 1.0 mV,
more than 1% of their swings of 91.2 and 35.1 mV. A loop whose decisions lie within millivolts of
the threshold turns a small difference of the integration into another bitstream, so the 0.5 ns
step is not yet shown to be fine enough. The miss is listed.

The four 0.5 ns runs at tt 27 C took 2354.8 core-s for 13 conversions, 181.1 core-s a conversion
with its share of the trim search and of the eight reset periods. The fine run took 457.9 core-s
for one conversion with its own trim search and reset. `doc/budget.md` sets this against the CI
budget.

Over the conversions of nine-1 the modulator drew 13.957 uA from VDD and 7.866 uA from VDDA,
21.823 uA in all, over the 20 uA of row supply_current (`arctrim:window:cells`).

### Misses

The step exited non-zero with these misses, which `signoff/pending` lists as `arctrim:cell:idsm`:

- the decisions' threshold and band (above), at tt 27 C, ss -40 C and ff 85 C;
- the same input after different inputs (D6 with one reset period);
- the fine step's bits and final states;
- the partings that neither the states nor the threshold explains (the why column left empty).
