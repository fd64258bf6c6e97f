# Switch-level circuit of idsm

`idsm` is a single-ended second-order CIFF loop without input feedforward, built around the one
shared amplifier `sbamp`, as the paper describes in Sections II and III ("A Low-power Incremental
Delta-Sigma ADC for CMOS Image Sensors"). Its figures are not in the text copy, so the circuit
below is reconstructed from those sections and from what part 1 fixed (`doc/study.md`, The
integrators around sbamp). INV1 amplifies for the first integrator in phi2 and INV2 for the second
in phi1. The inverter that does not amplify sets the bias with its input on VCM and its output
on VB. The comparator decides on Vo1 + Vo2, which the level shift through C22 forms, at the
falling edge of phi2.

## Nodes

| node | what it is |
|---|---|
| IN1, OUT1 | INV1's input (the first integrator's summing node) and output (Vo1) |
| IN2, OUT2 | INV2's input (the second integrator's summing node) and output (Vo2) |
| VCM | sbamp's bias tap of the ladder, 0.38 VDD, which only the idle inverter's input sees |
| VCS | the sampling node of C11 and C21, a tap of its own at 0.38 VDD with its own MiM decoupling |
| VREFP, VREFN | the reference taps, 0.58 and 0.18 VDD |
| R1, R2 | the plates of the reference capacitor |
| B22, T22 | C22's plate on the summing side and its plate on the output side; T22 is the comparator's input |
| D | the bit fed back, the comparator's DOUT inverted, which idsm puts out as its DOUT |

## Phases

A period is 50 ns at fs = 20 MHz. phi1 and phi2 do not overlap, with a gap of at least 1 ns at
every corner (`clkgen`). Two derived phases keep edges apart where the order matters:

| phase | edges | use |
|---|---|---|
| phi1 | high in the first half period | sampling of C11, precharge of the reference capacitor, the second integrator's transfer |
| phi1e | falls about 1 ns before phi1 | the switch on C11's summing side opens first, so the charge it injects does not depend on VIN (bottom-plate sampling) |
| phi2 | high in the second half period | the first integrator's transfer, C21's sampling, the level shift |
| phi2d | falls about 1 ns after phi2 | S2 and the switches of C21's sample open after the comparator's strobe |

The comparator strobes at the falling edge of phi2. S2 opens on phi2d, so the strobe and the
opening of S2 never share an edge, and T22 still holds Vo1 + Vo2 while the latch regenerates.

## Phase table

Each row is a switch, a transmission gate (`tgate`) unless said otherwise. The first period is
period 0 of a conversion, which begins when RST falls. The phase columns give the switch's state
in that phase, and the RST column the phases in which it closes while RST is held.

| switch | from | to | phi1 | phi2 | phi1 of period 0 | while RST is high |
|---|---|---|---|---|---|---|
| S11a | C11 input plate | VIN | on | off | on | phi1 |
| S11b | C11 summing plate | VCS | on, opens on phi1e | off | on, opens on phi1e | phi1 |
| S11c | C11 input plate | VCS | off | on | off | phi2 |
| S11d | C11 summing plate | IN1 | off | on | off | never |
| SRP | R1 | VREFP | on | off | on | phi1 |
| SRN | R2 | VREFN | on | off | on | phi1 |
| SR1 | R1 | IN1 where D = 0, VCS where D = 1 | off | on | off | phi2, to VCS |
| SR2 | R2 | VCS where D = 0, IN1 where D = 1 | off | on | off | phi2, to VCS |
| S12a | C12 | IN1 | off | on | off | never |
| S12b | C12 | OUT1 | off | on | off | never |
| S12r | across C12 | | off | off | on | both |
| S21a | C21 plate A | OUT1 | off | on, opens on phi2d | off | never |
| S21b | C21 plate B | VCS | off | on, opens on phi2d | off | never |
| S21c | C21 plate A | VCS | on | off | on | phi1 |
| S21d | C21 plate B | IN2 | on | off | off | never |
| S22 | B22 | IN2 | on | off | on | phi1 |
| S1 | T22 | OUT2 | on | off | on | phi1 |
| S2 | B22 | OUT1 | off | on, opens on phi2d | off | never |
| S22r | across C22 | | off | off | on | both |
| R1I, R1O | IN1 to VCM, OUT1 to VB (in sbamp) | | on | off | on | phi1 |
| R2I, R2O | IN2 to VCM, OUT2 to VB (in sbamp) | | off | on | off | phi2 |

While RST is held the phases keep running. The `clkgen` cell of part 2 (`doc/cells/clkgen.md`)
holds phi1 high and phi2 low under RST instead, so `idsm` must take free-running phases for the
reference switches and sbamp's roles beside the held ones, which the next step of part 2 decides
(`arctrim:cell:clkgen` in `signoff/pending`). The reference capacitor is still precharged in every
phi1 and shorted to VCS in phi2, so VREFP and VREFN give the same charge a period as during a
conversion, and sbamp's roles keep swapping so that its bias stays where it runs. C12 and C22 stay
cleared, C11 and C21 deliver nothing, and the comparator's output is held at 0.

| role | phi1 | phi2 |
|---|---|---|
| INV1 | sets the bias (IN1 on VCM, OUT1 on VB); C12 floats and holds Vo1 | amplifies: C11 and the reference capacitor into C12 |
| INV2 | amplifies: C21 into C22 | sets the bias (IN2 on VCM, OUT2 on VB); C22 floats on S1 and is shifted by S2 |
| comparator | holds D | strobes at the falling edge of phi2 on T22 against VCS |

## How the loop runs

In period n, phi1 samples VIN on C11 against VCS, precharges the reference capacitor across VREFP
and VREFN, and moves the charge of C21, which holds Vo1 of period n - 1, into C22 with INV2
amplifying. In phi2, C11 and the reference capacitor, connected with the polarity of D from
period n - 1, give their charge to C12 with INV1 amplifying, C21 samples Vo1 of period n, and S2
puts OUT1 on B22 with S1 open, so T22 sits at Vo1 + Vo2. The comparator decides at the falling
edge of phi2, and the SR latch holds that bit, which feeds phi2 of period n + 1. A conversion is
exactly 64 periods and feeds back exactly 64 bits, the first of them the one that RST forces.

## Points from part 1

- **C11 samples against VCS, not VCM.** If C11 sampled against VCM, its charge of C11 (VIN - VCM)
  a period would load the tap that biases sbamp, and the bias current moves a decade for 0.1 V of
  VCM (architecture section 1, References). C11's summing plate therefore reaches VCS, a tap of
  its own at the same ratio, while INV1's input is shorted to VCM by its role switch exactly as
  the paper's Section III does, which resets INV1's input parasitic every period. VCM then carries
  the idle inverter's gate only, whose charge does not follow the signal. VCS carries a charge
  that follows VIN and Vo1. For C11 that is a fixed function of VIN over a conversion, a gain and
  offset error that the two-point calibration removes; for C21 it is shaped by the first
  integrator. The bench on `idsm` (part 3) measures what is left.
- **The reference capacitor (design review D9).** It is precharged across VREFP and VREFN in every
  phi1 and turned over by D in phi2, between IN1 and VCS. Each tap then gives the charge of
  Cref (VREFP - VREFN) less what the plates kept from phi2, which is the summing node's error of
  under 1 mV, whatever VIN and D are (0.019 LSB on VREFP with the 5 uA ladder, run
  hand-2026-12-23-0508). The reference switches keep switching while RST is held (the RST column),
  so the taps have settled when a conversion starts (design review R2).
- **Sense and the first bit.** Both inverters invert. C21 samples Vo1 between OUT1 and VCS and
  is turned over in phi1 (plate A to VCS, plate B to IN2), so the second integrator does not
  invert from Vo1, and Vo1 and Vo2 both run opposite to the states of `arctrim.hand`'s loop.
  T22 = Vo1 + Vo2 is then the sum of the states turned over, and D = 1 where T22 lies below VCS.
  The comparator (`doc/cells/cmp.md`) takes T22 on INP and VCS on INN, so its DOUT is high where
  T22 lies above VCS, and D is DOUT inverted. RST forces DOUT high, which forces the first bit to 0. With that bit and this sense, the second integrator's larger
  excursion (inputs near the top of the range) lies below its rest level, as `[loop]
  larger_swing = -1` of `design/sizing.toml` commits and `arctrim hand` judges (`doc/study.md`,
  Swing).
- **C12 and C22 are cleared in phi1 of period 0** by S12r and S22r while C11 samples, so no 65th
  reset period is needed (design review D8). RST keeps them cleared, forces the comparator's hold
  and the feedback select to 0, and keeps the first bit out of the previous conversion (D6).
- **The strobe and S2.** The comparator strobes at the falling edge of phi2 and S2 opens at the
  falling edge of phi2d, about 1 ns later.

## Switch count

Per period 19 transmission gates switch: C11's four, the reference capacitor's precharge pair,
C12's pair, C21's four, S22, S1, S2 and sbamp's four role switches. The reference capacitor's four
polarity switches close two at a time, and the two reset switches switch once a conversion.
`templates/rest/parts.toml` counts 20 for the drivers' current (`doc/budget.md`), one gate more
than this table, so its estimate is about 5% high until the cells are drawn.
