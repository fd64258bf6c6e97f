# Switch-level circuit of idsm

`idsm` is a single-ended second-order CIFF loop without input feedforward, built around the one
shared amplifier `sbamp`, as the paper describes in Sections II and III ("A Low-power Incremental
Delta-Sigma ADC for CMOS Image Sensors"). Its figures are not in the text copy, so the circuit
below is reconstructed from those sections and from what part 1 fixed (`doc/study.md`, The
integrators around sbamp). INV1 amplifies for the first integrator in phi2 and INV2 for the second
in phi1. The inverter that does not amplify sets the bias with its input on VCM and its output
on VB. The comparator decides on Vo1 + Vo2, which the level shift through C22 forms, against
OUT2, which sbamp holds on VB while INV2 sets the bias, at the falling edge of phi2. The netlist is `templates/cells/idsm.spice.j2`, rendered into
`cells/idsm.spice`, and `doc/cells/idsm.md` describes its ports and its bench.

## Nodes

| node | what it is |
|---|---|
| IN1, OUT1 | INV1's input (the first integrator's summing node) and output (Vo1), OUT1 on VB in phi1 |
| IN2, OUT2 | INV2's input (the second integrator's summing node) and output (Vo2), OUT2 on VB in phi2 and the comparator's INN |
| VB | sbamp's bias node, where the idle inverter's output sits, 0.66 to 0.96 V over the corners at 1.8 V |
| VCM | sbamp's bias tap of the ladder, 0.38 VDD, which only the idle inverter's input sees |
| VCS | the sampling node of C11, C21 and the reference capacitor, on a string of its own at 0.38 VDD with its own MiM plate (`doc/cells/ladder.md`) |
| VREFP, VREFN | the reference taps, 0.58 and 0.18 VDD |
| R1, R2 | the plates of the reference capacitor |
| C11I, C11S | C11's input plate and summing plate |
| C12I, C12O | C12's plates on the IN1 and the OUT1 side |
| C21O, C21S | C21's plate on the OUT1 side and its plate on the summing side |
| B22, T22 | C22's plate on the summing side and its plate on the output side, T22 being the comparator's INP |
| D | the bit fed back, the comparator's DOUT, which idsm puts out as its DOUT |

## Phases

A period is 50 ns at fs = 20 MHz and begins where CLK rises. `clkgen` (`doc/cells/clkgen.md`)
makes five phase lines that never stop, RST included. phi1 and phi2 do not overlap, with a gap of
at least 1 ns at every corner, and the derived lines keep edges apart where the order matters:

| phase | edges | use |
|---|---|---|
| phi1 | high in the first half period | sampling of C11, precharge of the reference capacitor, the second integrator's transfer |
| phi1e | falls one slow stage before phi1 | the switch on C11's summing side opens first, so the charge it injects does not depend on VIN (bottom-plate sampling) |
| phi2 | high in the second half period | the first integrator's inputs; the comparator's strobe rises where it falls |
| phi2d | falls one slow stage after phi2 | C21's sample of Vo1; the comparator resets where it falls |
| phi2dd | falls one slow stage after phi2d, and phi1 waits for it | C12, INV1's feedback, the level shift S2 and INV2's role switches, which open last |

The order at the end of phi2 matters twice. The comparator's strobe is high from phi2's fall to
phi2d's, while S2 and INV2's role switches open only on phi2dd, so T22 still holds Vo1 + Vo2 - VCM
and OUT2 still sits on VB while the latch regenerates, and the latch resets while S2 still holds
B22. The charge that the comparator's input pair takes from the floating T22 at the strobe then
goes back to T22 at the reset, and C22 keeps its charge. The comparator must decide within the
strobe, which the clkgen bench holds to the 1.5 ns of the comparator's bench (`doc/cells/cmp.md`). C12 opens on
phi2dd, after C21 and S2 have taken Vo1, because INV1 without its feedback would move OUT1 while C21
still samples it, and INV2 keeps VB until then, so INV1 amplifies on a held bias while C12 is on.

## Phase table

Each row is a switch, a transmission gate (`tgate`) named XS followed by the row's name in the
netlist. A period is a reset period where RST is high at its start, which `clkgen` samples where
phi2d falls. The last reset period is period 0 of a conversion, so RST is sampled once a period
and a conversion is periods 0 to 63. The last column gives the switch's state in a reset period
where it differs from a conversion's period.

| switch | from | to | phi1 | phi2 | in a reset period |
|---|---|---|---|---|---|
| S11a | C11 input plate | VIN | on | off | |
| S11b | C11 summing plate | VCS | on, opens on phi1e | off | |
| S11c | C11 input plate | VCS | off | on | |
| S11d | C11 summing plate | IN1 | off | on | |
| SRP | R1 | VREFP | on | off | |
| SRN | R2 | VREFN | on | off | |
| SR1I, SR1V | R1 | IN1 where D = 1, VCS where D = 0 | off | on | |
| SR2I, SR2V | R2 | IN1 where D = 0, VCS where D = 1 | off | on | |
| S12a | C12 | IN1 | off | on, opens on phi2dd | |
| S12b | C12 | OUT1 | off | on, opens on phi2dd | |
| S12ri | C12 | IN1 | off | off | on in phi1 (CLR) |
| S12ro | C12 | OUT1 | off | off | on in phi1 (CLR) |
| S21a | C21 plate O | OUT1 | off | on, opens on phi2d | |
| S21b | C21 plate S | VCS | off | on, opens on phi2d | |
| S21c | C21 plate O | OUT1, on VB in phi1 | on | off | |
| S21d | C21 plate S | IN2 | on | off | off |
| S22 | B22 | IN2 | on | off | |
| S1 | T22 | OUT2 | on | off | |
| S2 | B22 | OUT1 | off | on, opens on phi2dd | |
| S22r | across C22 | | off | off | on in phi1 (CLR) |
| R1I, R1O | IN1 to VCM, OUT1 to VB (in sbamp) | | on | off | |
| R2I, R2O | IN2 to VCM, OUT2 to VB (in sbamp) | | off | on, opens on phi2dd | |

The comparator's output is forced high over every reset period (CMPRST), so D = 1 feeds phi2 of
period 0. The switches go on switching while RST is held, so the reference capacitor is precharged
every phi1 and the taps see the same charge a period as in a conversion, and sbamp's roles keep
swapping so that its bias stays where it runs (design review R2). A long RST is a row of period 0s:
each sets C12 across VCM and VB, clears C22, integrates once with D = 1, and holds C21 out of the
second integrator.

| role | phi1 | phi2 |
|---|---|---|
| INV1 | sets the bias (IN1 on VCM, OUT1 on VB); C12 floats and holds Vo1 | amplifies: C11 and the reference capacitor into C12 |
| INV2 | amplifies: C21 into C22 | sets the bias (IN2 on VCM, OUT2 on VB); C22 floats on S1 and is shifted by S2 |
| comparator | holds D | decides on T22 against OUT2 from the fall of phi2, resets at the fall of phi2d |

## How the loop runs

In period n, phi1 samples VIN on C11 against VCS, precharges the reference capacitor across VREFP
and VREFN, and turns C21 over into IN2 with INV2 amplifying. C21 holds Vo1 of period n - 1
against VCS, and its plate O goes to OUT1, which sits on VB in phi1, so C22 takes the charge of
C21 (Vo1 - VB). In phi2, C11 and the reference capacitor, connected with the polarity of D from
period n - 1, give their charge to C12 with INV1 amplifying, C21 samples Vo1 of period n, and S2
puts OUT1 on B22 with S1 open, so T22 sits at Vo1 + Vo2 - VCM. The comparator decides at the
falling edge of phi2, and its SR hold keeps that bit, which feeds phi2 of period n + 1. A conversion is
exactly 64 periods and feeds back exactly 64 bits, the first of them the one that RST forces.

## Sense and the first bit

The first integrator samples with the input plate on VIN and the summing plate on VCS, then moves
the input plate to VCS and the summing plate to IN1, which is the non-inverting parasitic-insensitive
integrator, so Vo1 rises with VIN. With D = 1 the plate precharged to VREFP reaches IN1 and Vo1 falls
by Cref (VREFP - VREFN) / C12, with D = 0 the plate precharged to VREFN does and Vo1 rises by as much.
With Cref = C11 / 2, Vo1 moves by a1 (VREFP - VREFN) (x - D) a period, where x is VIN as a fraction of
the span from VREFN, exactly as the state of `arctrim.hand`'s loop. C21 samples Vo1 between OUT1 and
VCS and is turned over in phi1 (plate O to OUT1 on VB, plate S to IN2), so the second integrator
does not invert either, and Vo2 follows the second state. T22 - OUT2 is the sum of both states,
Vo1 taken from VB and Vo2 from VCM, and the comparator (T22 on INP, OUT2 on INN) puts out D = 1
where it is positive.

RST forces the comparator's DOUT high, so the first bit fed back is 1. A first bit of 1 gives the
states of `arctrim.hand`'s loop turned over against a first bit of 0 (`doc/study.md`, Swing), so
the second integrator's larger excursion, that of inputs near the bottom of the range, lies below
its rest level, as `[loop] larger_swing = -1` of `design/sizing.toml` commits and `arctrim hand`
judges. The conversions of `doc/cells/idsm.md` are compared with `arctrim.hand`'s loop run with
the first bit at 1.

## Points from part 1

- **C11 samples against VCS, not VCM.** If C11 sampled against VCM, its charge of C11 (VIN - VCM)
  a period would load the tap that biases sbamp, and the bias current moves a decade for 0.1 V of
  VCM (architecture section 1, References). C11's summing plate therefore reaches VCS, while
  INV1's input is shorted to VCM by its role switch exactly as the paper's Section III does, which
  resets INV1's input parasitic every period. VCM then carries the idle inverter's gate only, whose
  charge does not follow the signal. VCS carries a charge that follows VIN and the bit density, up
  to about fs Cref (VREFP - VREFN), 0.13 uA either way. It is linear in both, so on a string of its
  own it compresses the converter's gain, which the two-point calibration removes. On a joint of the
  reference string it would move VREFP and VREFN by different amounts and give an error quadratic in
  the bit density (`doc/cells/ladder.md`).
- **The reference capacitor (design review D9).** It is precharged across VREFP and VREFN in every
  phi1 and turned over by D in phi2, between IN1 and VCS. Each tap then gives the charge of
  Cref (VREFP - VREFN) less what the plates kept from phi2, which is the summing node's error of
  under 1 mV, whatever VIN and D are (0.019 LSB on VREFP with the 5 uA ladder, run
  hand-2026-12-23-0508).
- **The first integrator is held around VB.** In phi2 INV1's input settles where its output is
  Vo1, about (VB - Vo1) / A above VCM with A the amplifier's gain, and in phi1 its role switch
  returns it to VCM, so every period the first integrator loses INV1's gate charge, and that of
  C11 and the reference capacitor, at that offset. The loop holds the mean of Vo1 where the second
  integrator's input averages zero. C21's plate O therefore goes to OUT1 in phi1, which sits on
  VB, and C12 starts at VB, so that mean is VB at every corner, where VB lies from 0.662 V at
  sf -40 C to 0.963 V at fs 85 C against a VCM of 0.684 V (run cell-cmp-2026-12-24-0347,
  `doc/cells/cmp.md`). The comparator then compares T22 with VB, which OUT2 carries until phi2dd,
  so Vo2 keeps its place near VCM.
- **C12 and C22 are set in phi1 of period 0** while C11 samples, C12 across VCM and VB by S12ri
  and S12ro and C22 cleared by S22r, so no 65th reset period is needed (design review D8). RST also forces the comparator's hold, which is the
  feedback select's bit, and holds C21 out of the second integrator in period 0, so the first bit
  and both states start from the same point whatever the previous conversion was (D6).

## Switch count

Per period 21 transmission gates switch: C11's four, the reference capacitor's precharge pair and
the two of its four polarity switches that the bit closes, C12's pair, C21's four, S22, S1, S2 and
sbamp's four role switches. The three reset switches switch once a conversion.
`templates/rest/parts.toml` counts 20 gates closed in phi1 or phi2 and the four polarity switches
at half a rise a period, 22 in all (`doc/budget.md`).
