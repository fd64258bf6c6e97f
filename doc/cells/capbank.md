# capbank

capbank holds the five capacitors of the two integrators, C11, C12, C21, C22 and the reference
capacitor, all built from one 2 x 2 um `cap_mim_m3_1` unit (9.245 fF). Each unit is its own X
instance of the kit's `sky130_fd_pr__cap_mim_m3_1`, with neither `m` nor `mult`, so the
schematic has exactly one device for every unit that the layout draws and LVS compares them one
to one. The top plate is each instance's first terminal. The units sit in a common-centroid core
inside one ring of dummy units, and every dummy has both plates on VSS.

The template is `templates/cells/capbank.spice.j2`, rendered into `cells/capbank.spice` by
`make netlist`. The unit's W and L become parameters in the optimiser's mode, while the unit
counts stay numbers in both modes, because they set how many instances there are.

## Ports

| port | net |
|---|---|
| C11T, C11B | top and bottom plate of C11 |
| C12T, C12B | top and bottom plate of C12 |
| C21T, C21B | top and bottom plate of C21 |
| C22T, C22B | top and bottom plate of C22 |
| CREFT, CREFB | top and bottom plate of the reference capacitor |
| VSS | both plates of every dummy |

## Sizes

The sizes are in `[capbank]` of `design/sizing.toml`. The counts come from the hand equations of
the integrators (`doc/study.md`, The integrators around sbamp).

| key | value | meaning |
|---|---|---|
| unit_w, unit_l | 2, 2 um | the unit's drawn plate |
| c11_units | 2 | C11, 18.490 fF |
| cref_units | 1 | reference, 9.245 fF |
| c12_units | 20 | C12, 184.900 fF, so a1 = 1/10 |
| c21_units | 8 | C21, 73.960 fF |
| c22_units | 16 | C22, 147.920 fF, so a2 = 1/2 |
| core_rows, core_columns | 7, 7 | the core of active units |
| dummy_units | 34 | the ring and the core's spare places |

The 47 active units need a core with one centre place for the single reference unit, so the
core is odd by odd, and 7 x 7 is the smallest that holds them. The reference takes the centre,
and every other capacitor takes places in pairs mirrored through it, so each centroid falls on
the centre. The two places left over are dummies, mirrored the same way. The ring around the
core makes the array 9 x 9, which is 2 (7 + 7) + 4 = 32 dummies, 34 with the core's two, and 81
units in all. At the kit generator's pitch of 5.06 x 4.20 um the array is about 45.5 x 37.8 um
(1721 um2), of which the ring takes 680 um2. The MiM layer may lie over the switches and logic.

The bench checks that `dummy_units` is the ring plus the spare places, that the core holds
every unit and that at most one count is odd. The layout is drawn in part 7. One placement of
the core that meets the rule is shown below, with A for C11, R for the reference, B for C12, C
for C21, D for C22 and x for a spare dummy, row by row.

    x B D B D B C
    B C D B D C B
    D B C D B D B
    B D A R A D B
    B D B D C B D
    B C D B D C B
    C B D B D B x

## Bench

`templates/benches/capbank.sp.j2` (rendered into `benches/capbank.sp`) drives the top plate of
every capacitor with its own AC source of 1 V and holds each bottom plate and VSS on a 0 V source
of its own. One AC point at 1 MHz gives each capacitor from its top plate's current and again
from its bottom plate's, and the charge that reaches VSS. `python3 -m arctrim cell capbank` runs
the deck at the 15 corners of the limits and at the passive sections ll and hh at 27 C, prints
the table and exits 1 with one line for each miss.

| check | where | bound |
|---|---|---|
| a1 = C11/C12, a2 = C21/C22 and Cref/C11 against the unit counts | every run | 10 ppm |
| each capacitor against the hand formula | the 15 corners | 1% |
| the bottom plate's charge against the top plate's | every run | 10 ppm |
| charge on VSS, against the whole bank's | every run | 10 ppm |

The ratio bound lies far above the AC's rounding (about 1e-4 ppm) and far below one unit out of
20 (5%). A unit wired to another capacitor's plate moves the ratios and shows in the bottom plate's
check, as `tests/test_cell_capbank.py` shows with one unit of C12 on C22's bottom plate. The hand
formula is `arctrim.hand.unit_capacitance`, 2 fF/um2 on the plate grown by 0.15 um each way,
9.245 fF a unit. It has no corner term, so it is held to the 15 corners and not to ll and hh.

## Results

From `python3 -m arctrim cell capbank`, run cell-capbank-2026-12-23-0601 (36 s on 2 cores), with
no miss. The last column is the largest error of the five values against the hand.

| corner | C11 fF | C12 fF | C21 fF | C22 fF | Cref fF | a1 ppm | a2 ppm | Cref/C11 ppm | worst value against hand % |
|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 18.4900 | 184.9000 | 73.9600 | 147.9200 | 9.2450 | +0.000 | +0.000 | +0.000 | +0.0000 |
| tt_27 | 18.4900 | 184.9000 | 73.9600 | 147.9200 | 9.2450 | +0.000 | +0.000 | +0.000 | +0.0000 |
| tt_85 | 18.4900 | 184.9000 | 73.9600 | 147.9200 | 9.2450 | +0.000 | +0.000 | +0.000 | +0.0000 |
| ss_m40 | 18.4900 | 184.9000 | 73.9600 | 147.9200 | 9.2450 | +0.000 | +0.000 | +0.000 | +0.0000 |
| ss_27 | 18.4900 | 184.9000 | 73.9600 | 147.9200 | 9.2450 | +0.000 | +0.000 | +0.000 | +0.0000 |
| ss_85 | 18.4900 | 184.9000 | 73.9600 | 147.9200 | 9.2450 | +0.000 | +0.000 | +0.000 | +0.0000 |
| ff_m40 | 18.4900 | 184.9000 | 73.9600 | 147.9200 | 9.2450 | +0.000 | +0.000 | +0.000 | +0.0000 |
| ff_27 | 18.4900 | 184.9000 | 73.9600 | 147.9200 | 9.2450 | +0.000 | +0.000 | +0.000 | +0.0000 |
| ff_85 | 18.4900 | 184.9000 | 73.9600 | 147.9200 | 9.2450 | +0.000 | +0.000 | +0.000 | +0.0000 |
| sf_m40 | 18.4900 | 184.9000 | 73.9600 | 147.9200 | 9.2450 | +0.000 | +0.000 | +0.000 | +0.0000 |
| sf_27 | 18.4900 | 184.9000 | 73.9600 | 147.9200 | 9.2450 | +0.000 | +0.000 | +0.000 | +0.0000 |
| sf_85 | 18.4900 | 184.9000 | 73.9600 | 147.9200 | 9.2450 | +0.000 | +0.000 | +0.000 | +0.0000 |
| fs_m40 | 18.4900 | 184.9000 | 73.9600 | 147.9200 | 9.2450 | +0.000 | +0.000 | +0.000 | +0.0000 |
| fs_27 | 18.4900 | 184.9000 | 73.9600 | 147.9200 | 9.2450 | +0.000 | +0.000 | +0.000 | +0.0000 |
| fs_85 | 18.4900 | 184.9000 | 73.9600 | 147.9200 | 9.2450 | +0.000 | +0.000 | +0.000 | +0.0000 |
| cap_low_27 | 15.0340 | 150.3397 | 60.1359 | 120.2718 | 7.5170 | +0.000 | +0.000 | +0.000 | -18.6914 (not judged) |
| cap_high_27 | 22.4785 | 224.7851 | 89.9140 | 179.8281 | 11.2393 | +0.000 | +0.000 | +0.000 | +21.5712 (not judged) |

The hand gives 18.4900, 184.9000, 73.9600, 147.9200 and 9.2450 fF, and the 15 corners meet it to
the table's last digit. The MiM does not move with the MOS corners or with temperature: every one
of the five process sections of the combined library takes the nominal capacitor parameters, and
the model has no temperature term, so the spread over the 15 corners is 0 ppm for every
capacitor. Only the passive sections move it, by -18.7% (ll) and +21.6% (hh), where the area
capacitance and the plate's growth both change. The ratios hold there too, because every unit is
the same device. Mismatch between units, which the kit models in its `_mm` sections, is not run
here. An error of a1 or Cref/C11 is a gain error that the two-point calibration removes, and a2
off by a few per cent only moves the NTF's zeros slightly (`doc/study.md`, The loop and its
capacitors).
