# Crossings of sbamp

The amp bench ran once outside CI at each crossing of the specification's ranges, on the
extracted `sbamp` with the lvt inverters (`make crossings`, run on 2026-12-23 at 05:05, which calls
`signoff sim signoff/crossings.toml amp --corner NAME --out build/crossings/NAME` for each corner
of `signoff/crossings.toml`, exits non-zero where a binding row is missed and names the crossings
that missed). As at every corner, the code is searched at 27 C and 1.8 V for the crossing's
process and then held at the crossing's temperature and supply. Gain and UGF are the lower of the
two roles.

| crossing | process, temperature, supply, passives | code (MP, MN) | I(VDDA) | gain | UGF | rows |
|---|---|---|---|---|---|---|
| slow and cold, low supply | ss, -40 C, 1.62 V, high | 12, 13 | 2.99 uA | 44.0 dB | 118.0 MHz | amp_ugf missed |
| fast and hot, low supply | ff, 85 C, 1.62 V, low | 5, 6 | 5.67 uA | 43.0 dB | 139.9 MHz | amp_ugf missed |
| fast and hot, high supply | ff, 85 C, 1.98 V, low | 5, 6 | 12.00 uA | 42.8 dB | 236.8 MHz | met |
| slow transistors, fast passives | ss, 27 C, 1.8 V, low | 12, 13 | 7.97 uA | 44.1 dB | 209.4 MHz | met |
| fast transistors, slow passives | ff, 27 C, 1.8 V, high | 5, 6 | 8.00 uA | 43.6 dB | 201.1 MHz | met |

The passives do not reach `sbamp`, which has no resistor or capacitor, so the last two crossings
differ from ss_27 and ff_27 only through the extraction.

## The misses at low supply

At 1.62 V both crossings miss the amp_ugf row. At ss -40 C the held code leaves 2.99 uA and
118.0 MHz, against 1.06 uA and 53.6 MHz for the regular-Vt inverters committed before the
current window (`doc/study.md`). At ff 85 C the lvt inverters give 139.9 MHz, where the regular-Vt
ones gave 196 MHz, because their UGF follows the current and the held current falls to 5.67 uA.
The code cannot follow the supply, because it was set at 27 C and 1.8 V. The cell is not mended
for it in this release. Both misses stand in `signoff/pending` (`arctrim:crossing:ss_m40_1v62` and
`arctrim:crossing:ff_85_1v62`), with the stretch row amp_ugf_supply, and neither crossing is kept
as a corner of `signoff/idsm.toml` until it is met.

The high-supply crossing shows the other side of the same sensitivity. At ff 85 C and 1.98 V the
amplifier draws 12.0 uA, against 8.5 uA at 1.8 V, which leaves the rest of the modulator 8 uA
in the stretch row supply_current_supply.
