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

To be filled from the run.
