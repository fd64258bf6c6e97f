# Crossings of sbamp

The amp bench ran once outside CI at each crossing of the specification's ranges, on the
extracted `sbamp` (`make crossings`, run on 2026-12-22 at 20:04, which calls `signoff sim
signoff/crossings.toml amp --corner NAME --out build/crossings/NAME` for each corner of
`signoff/crossings.toml`, exits non-zero where a binding row is missed and names the crossings that
missed). As at every
corner, the code is searched at 27 C and 1.8 V for the crossing's process and then held at the
crossing's temperature and supply. Gain and UGF are the lower of the two roles.

| crossing | process, temperature, supply, passives | code (MP, MN) | I(VDDA) | gain | UGF | rows |
|---|---|---|---|---|---|---|
| slow and cold, low supply | ss, -40 C, 1.62 V, high | 12, 13 | 1.06 uA | 43.6 dB | 53.6 MHz | amp_ugf missed |
| fast and hot, low supply | ff, 85 C, 1.62 V, low | 2, 3 | 5.95 uA | 41.7 dB | 196 MHz | met |
| fast and hot, high supply | ff, 85 C, 1.98 V, low | 2, 3 | 15.24 uA | 42.0 dB | 474 MHz | met |
| slow transistors, fast passives | ss, 27 C, 1.8 V, low | 12, 13 | 8.05 uA | 43.3 dB | 317 MHz | met |
| fast transistors, slow passives | ff, 27 C, 1.8 V, high | 2, 3 | 7.98 uA | 42.5 dB | 302 MHz | met |

The passives do not reach `sbamp`, which has no resistor or capacitor, so the last two crossings
differ from ss_27 and ff_27 only through the extraction.

## The miss at slow and cold, low supply

At ss -40 C and 1.62 V the held code leaves 1.06 uA in the amplifier and the UGF at 53.6 MHz. The
regular-Vt inverters and the legs need more headroom than 1.62 V leaves at -40 C, and the code
cannot follow, because it was set at 27 C and 1.8 V. The cell is not mended for it in this
release. The schematic attempts in `doc/study.md` (run trim-study-2026-12-23-0310) show that lvt
inverters at L = 1.5 um bring the UGF there to 149 MHz, with 39.3 to 39.8 dB of gain at 1.8 V, and
at L = 2 um to 169 MHz with 41.3 dB at that point, at the cost of two to three times the gate
capacitance. The miss stands in `signoff/pending` as `arctrim:crossing:ss_m40_1v62`, with the
stretch row amp_ugf_supply, and the crossing is not kept as a corner of `signoff/idsm.toml` until it
is met.

The high-supply crossing shows the other side of the same sensitivity. At ff 85 C and 1.98 V the
amplifier draws 15.2 uA, which leaves under 5 uA for the rest of the modulator in the stretch row
supply_current_supply.
