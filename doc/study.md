# sbamp design study

`sbamp` is the Bazes-style self-biased amplifier that both integrators share. Two inverters, INV1
and INV2, sit between the shared source nodes VSP and VSN. The MP leg feeds VSP from VDDA and the
MN leg returns VSN to VSS, both with their gates on the bias node VB. In each phase one inverter
amplifies and the other sets the bias: its input is shorted to VCM and its output drives VB,
which closes the loop that sets the current. In phi1 INV1 sets the bias and INV2 amplifies, and
in phi2 the roles swap.

## Ports

| port | use |
|---|---|
| VDDA, VSS | the amplifier's own supply and ground, so its current is read at a port |
| VCM | bias input of whichever inverter sets the bias, 0.38 VDD (0.684 V at 1.8 V) |
| PHI1, PHI1B | phi1 and its complement, INV1 sets the bias while PHI1 is high |
| PHI2, PHI2B | phi2 and its complement, INV2 sets the bias while PHI2 is high |
| TP0 to TP3 | trim bits of the MP leg, weights 1 to 8 |
| TN0 to TN3 | trim bits of the MN leg, weights 1 to 8 |
| IN1, OUT1, IN2, OUT2 | input and output of each inverter |

## Sizes

| device | kit device | W/L (um) | count |
|---|---|---|---|
| INV1, INV2 pfet | pfet_01v8 | 5/0.5 | 24 fingers |
| INV1, INV2 nfet | nfet_01v8 | 3/0.5 | 8 fingers |
| MP unit | pfet_01v8_lvt | 1/8 | 6 base units, plus 1, 2, 4 and 8 switched |
| MN unit | nfet_01v8_lvt | 1/8 | 6 base units, plus 1, 2, 4 and 8 switched |
| role switches and trim selectors | nfet_01v8, pfet_01v8 | 0.42/0.15 and 0.84/0.15 | transmission gates |
| trim inverters and tie-offs | nfet_01v8, pfet_01v8 | 0.42/0.15 and 0.84/0.15 | one inverter a bit, on VDDA |

An enabled segment's gate joins VB through a transmission gate. A disabled one's gate is tied to
its rail (VDDA for an MP segment, VSS for an MN segment) by a small device, so it is off. The
binary ratios come from `m` on the kit's device, never from `m=` on a subcircuit.

## What changed from the trim probe, and why

We started from the trim probe (inverters of 120/0.5 and 24/0.5, MP 2/4 and MN 1/4 repeated,
VCM near 0.72 V). Its sizing trims well when the code is searched at each corner. The trim is set
once per die, though, at 27 C and 1.8 V, and then held (design review R1). With that rule the
probe's regular-Vt legs fail. Their gates sit near threshold, so the held tt code gives 2.7 uA
and 118 MHz at -40 C against 8.05 uA at 27 C, and 13.4 uA at ff 85 C (run study-2026-12-22,
`doc/trim-study.md`, variant "regular legs").

We moved the legs to lvt devices of W/L = 1/8. Their gate overdrive is larger, so the legs act
more like resistors and the current follows temperature much less. The inverters stay regular-Vt
at L = 0.5 um, because the lvt variants lose the gain. The lvt pfet inverters at L = 1 um gave
35.4 to 37.0 dB, and lvt inverters at L = 1.5 um gave 37.5 to 39.2 dB, against the 38 dB row
(same run).

VCM was then swept with the legs fixed. At 0.3556 VDD (0.64 V) the cold fs corner fell to 178 MHz
and at 0.4 VDD the codes crowded the bottom of the range at ff. We took 0.38 VDD, with the
leg base lowered from 8 to 6 units to keep the codes centred.

| variant (run study-2026-12-22) | worst held UGF at 1.8 V | worst held gain at 1.8 V | I(VDDA) at 1.8 V |
|---|---|---|---|
| chosen: lvt legs, VCM 0.38 VDD | 286 MHz (ss -40 C) | 41.7 dB (ff 85 C) | 4.93 to 9.75 uA |
| VCM 0.64 V, base 8 | 178 MHz (fs -40 C) | 41.7 dB | 3.69 to 9.53 uA |
| regular legs | 111 MHz (ss -40 C) | 41.8 dB | 2.45 to 13.35 uA |
| lvt pfet inverters at L = 1 um | 223 MHz | 35.4 dB | 5.72 to 8.88 uA |
| lvt inverters at L = 1.5 um | 312 MHz | 38.1 dB | 6.62 to 8.68 uA |

The gain margin at ff 85 C is now 3.7 dB over the 38 dB row, against 2.4 dB in the probe. The
wide inverters stay as they were. The input capacitance that they put on the integrators is a
trade-off for part 1, where the capacitor budget is set.

## Trim range

`doc/trim-sweep.md` (run sweep-2026-12-22) gives I(VDDA) of the schematic in the static state of
the search for every code with both legs at one code, at every corner's own temperature. At
27 C the codes nearest the 8 uA target run from 3 (ff) to 9 (ss) out of 0 to 15, so four bits a
leg with six base units leave at least three codes of margin at each end. The target sits in
every corner's range at 27 C. At -40 C the held code gives 4.9 to 5.3 uA at the worst corners and
at 85 C it gives up to 9.75 uA, which is what the amp rows below are judged on.

Note that this spread matters for the supply_current row once `idsm` exists. The amplifier's
held current moves between about 4.9 and 9.8 uA over the corners at 1.8 V, which uses most of the
8 uA window of 12 to 20 uA. The 8 uA allowance for the rest of the modulator is an estimate until
part 2 measures it (`arctrim:amp-target` in `signoff/pending`).

## Trim search

The search runs in one static state: phi1 high, INV1 setting the bias and INV2 amplifying with
its DC loop closed. It reads I(VDDA) at each step and changes the TRIM sources with `alter`, so
the netlist is never parsed again and a mismatch sample keeps its mismatch.

1. The corner's temperature and supply are read, and the bench moves to 27 C and 1.8 V.
2. Both legs are set together, bit by bit from the top. A bit stays on while the current is at
   or below the target.
3. With the MP code held, the MN leg is searched again from zero in the same way. This gives
   steps of about half the size of step 2.
4. Where every visited point lies above the target, the lowest code is measured as well, since
   neither pass visits it.
5. The visited point nearest the target wins, with ties to the lower code word (MP code plus 16
   times the MN code). `trim_ok` is 1 only where the visited points bracket the target.
6. The bench returns to the corner's temperature and supply with the code held.

So one search takes 2n operating points for n bits a leg (8 here), and 2n + 1 only in step 4.
`make bench-trim` counted 8 at tt_27, ss_m40 and ff_85 (run bench-trim-2026-12-22).
`tests/test_trim.py` runs the rendered loop in ngspice on a stand-in circuit and checks it against
the Python twin in `arctrim/trim.py`.

## Hand check of gain and UGF

At tt 27 C, with the code that the search picks (run hand-2026-12-22, `python3 -m arctrim
hand-check`), the amplifying inverter's operating point gives gm = 162 uS in total and gds =
1.19 uS.

| figure | hand | AC | AC/hand |
|---|---|---|---|
| DC gain, (gmn + gmp)/(gdsn + gdsp) | 42.75 dB | 42.75 dB | 1.000 |
| UGF with the 45 fF load alone | 575 MHz | 330 MHz | 0.57 |
| UGF with the drain junctions and gate-drain overlaps (35.3 fF) added | 322 MHz | 330 MHz | 1.02 |

The load alone overestimates the UGF by 1.7 times. The inverter's own drain junctions and
overlaps add 35 fF to the 45 fF load, and with them the hand figure lands within 3% of the AC.

## Low supply

The stretch rows at 1.62 V are not met. The amplifier stack needs Vtn + |Vtp| of the regular-Vt
inverters plus the drop across the legs, and at ss -40 C with the 27 C code held the current falls
to 1.7 uA and the UGF to 84 MHz (fs -40 C: 90 MHz). Three attempts are recorded in run
study-2026-12-22.

| attempt | worst held UGF at 1.62 V | why it was not kept |
|---|---|---|
| VCM 0.38 VDD (chosen) | 84 MHz | best gain and UGF at 1.8 V |
| lvt pfet inverters at L = 1 um | 82 MHz | gain 35.4 to 37.0 dB |
| lvt inverters at L = 1.5 um | 143 MHz | gain 37.5 to 39.2 dB, on or under the 38 dB row |

The lvt inverters come closest on both figures, and a longer L would buy their gain back at the
cost of input capacitance. That trade belongs to part 1, where the integrators' capacitance is
set. This miss stays in `signoff/pending`.
