# arctrim

arctrim sizes, trims and signs off the second-order incremental delta-sigma modulator of "A
Low-power Incremental Delta-Sigma ADC for CMOS Image Sensors" (Lee, Kim, Lee) on SKY130, with one
Bazes-style self-biased amplifier shared by both integrators. This release carries the shared
amplifier `sbamp` from its template through layout and sign-off. The rest of the modulator is
listed in `signoff/pending`.

## Getting started

On a fresh machine, from the project's root:

    make test    # installs what is missing, runs pytest, draws the layout and runs the sign-off
    make         # renders the netlists, draws the layout and runs the sign-off

`.ci/run`, held to 2 cores of this project's 8-core machine, took 19.0 min (17.8 min of it pytest)
on 2026-12-24 (`doc/budget.md`). `.ci/run` calls `make test` and prints
`signoff/pending`.

The project needs Python 3.11 or later (for `tomllib`) and these tools on the PATH: `signoff`
(the project's sign-off command), ngspice, Magic and netgen, with the SKY130 kit under
`$PDK_ROOT/sky130A`. The sign-off compares the locked specification with `../shared/lock`, so it
expects the project's shared folder beside the checkout. Without it the lock check is not
applicable and says so.

## The verdict

The last line that `signoff run` prints is the verdict, and only SIGNOFF PASS is signed off.

| verdict | meaning | exit |
|---|---|---|
| SIGNOFF PASS | every check passed, or had nothing to judge | 0 |
| SIGNOFF OPEN | everything that failed is listed in `signoff/pending`; not signed off | 0 |
| SIGNOFF PARTIAL | `--only` left checks out, as in the variant step; not signed off | 0 |
| SIGNOFF FAIL | a check failed that is not listed | 1 |
| SIGNOFF ERROR | the configuration could not be read | 2 |

Today's result is SIGNOFF OPEN, because most of the modulator is not built yet.

## Make targets

| target | what it does |
|---|---|
| `netlist` | renders `cells/*.spice` from `templates/cells/` and `design/sizing.toml`, and `benches/*.sp` from `templates/benches/` |
| `views` | the netlists, then `build/sizing.tcl` and the GDS of every cell with a script in `layout/` (`arctrim draw`) |
| `signoff` | `signoff run signoff/idsm.toml`, with its output in `build/signoff.out` |
| `test` | installs the Python packages, runs pytest, then `views` and `signoff` |
| `tables` | the gm/ID tables in `build/tables/gmid/` (`arctrim gmid`), swept again when the kit's `sky130.lib.spice`, `templates/gmid/grid.toml` or the sweep deck changes |
| `gmid-check`, `start` | the study steps of the same names, after `tables` |
| `bench-trim` | runs the amp bench at three corners and counts the trim search's operating points |
| `bench-accuracy` | runs the amp bench at every corner and compares its currents with tight-tolerance operating points |
| `variant NAME=...` | draws and judges one or more sizing variants of `design/variants/` (see below) |
| `crossings` | runs the amp bench on the extracted cell at the crossings of `signoff/crossings.toml`, outside CI |
| `size` | the optimiser, not built yet |
| `clean` | removes `build/` |

`RUN=name` names the run of `tables`, `gmid-check`, `start`, `bench-trim` and `bench-accuracy`.
`make crossings` exits non-zero where a crossing misses a binding row and ends with a line that
names the crossings that missed. Today it names `x_ss_m40_1v62` and `x_ff_85_1v62`, which are
listed in `signoff/pending`.

A layout script reads `sizing.tcl` from the folder named by `ARCTRIM_BUILD` (`build` when it is
unset) and writes `gds/CELL.gds` there. `arctrim draw` sets it, checks for Magic and its start-up
file under `$PDK_ROOT` first, and fails where a script writes no GDS.

## Outputs

| where | what |
|---|---|
| `build/signoff/idsm/` | the sign-off's `report.json` (verdict, figures and items), and each tool's script, command line and log |
| `build/signoff.out` | what `make signoff` printed, whose last line is the verdict |
| `build/gds/` | the GDS of each drawn cell, with Magic's log |
| `build/tables/gmid/` | the gm/ID tables, `DEVICE/wW/CORNER.tsv` with W in um (`nfet_01v8_lvt/w3/tt_27.tsv`), and `written.txt`, which names the run and lists the tables |
| `build/runs/RUN/` | one folder per ngspice run of the study steps, with its deck, `.spiceinit` and log |
| `build/variants/NAME/` | a variant's cells, benches, GDS, sign-off run and schematic sim |
| `build/crossings/NAME/` | the runs of each crossing |
| `build/extracted/sbamp.spice` | sbamp as `signoff extract` writes it, for the `settle` runs of `arctrim hand --extracted` |

## Study steps

`python3 -m arctrim STEP` (or `arctrim STEP` once the package is installed) runs the steps below.
Each step that simulates prints one line as each corner or variant ends, and `--run NAME` names
its run (by default the step, the date and the minute). A run name is one folder name under
`build/runs/`. Each step reads whichever of `specs/idsm.toml` and `design/sizing.toml` it uses through
one reader for each, before it renders or simulates anything, and fails with one line naming the file and key where a
value is missing, garbled (nan and inf included) or outside what the steps take, for example
`clock.osr` under 1 or a `capbank` unit under the kit's 2 um MiM. A step that judges a figure exits
non-zero with one line naming each miss. Steps that write a document rewrite a
committed file, which names its run in its first line, so commit it together with the change that
it reflects. The times were taken on this project's 8-core machine on 2026-12-22 and 2026-12-23.
Where a time names fewer cores, the step ran held to them while other work shared the machine.

| step | output | time |
|---|---|---|
| `derived` | prints the bandwidth, power, ENOB and figures of merit that `specs/idsm.toml` and the locked limits give, one `name = value unit` line each (see `doc/budget.md`) | under 1 s |
| `gmid` | `build/tables/gmid/DEVICE/wW/CORNER.tsv`, the gm/ID tables of the four 1.8 V transistors at each width of `templates/gmid/grid.toml` and every corner, which `make tables` builds (see `doc/study.md`) | 9.1 min on 2 cores, 17 core-min |
| `gmid-fixture` | `tests/cases/gmid_nfet_01v8_tt_27.tsv`, the table of `nfet_01v8` at tt 27 C over the bin of the check point, which the lookup's tests read | 6 s on 3 cores |
| `gmid-check` | prints the tables against direct operating points at tt 27 C and between every pair of bin edges at each width, and exits non-zero where ID/W, gm/ID, gm/gds or fT at the check point is past its bound (1%, 1%, 2% and 1%) | 7 s on 2 cores |
| `start` | prints sbamp's bias, current, gain and UGF from the tables of each device's own width against the amp bench at tt 27, sf -40 and ff 85 C, with the code held, and exits non-zero where the ratio of current, gain or UGF with INV2's own capacitance leaves its bound, as the UGF does today with the lvt sbamp (`arctrim:start:ugf-switches` in `signoff/pending`, see `doc/study.md`) | 12 s on 2 cores |
| `trim-sweep` | `doc/trim-sweep.md`, I(VDDA) of sbamp per corner and per trim code | 12 s, 80 s on 2 cores |
| `trim-range` | `doc/trim-range.md` and `doc/trim-range.png`, sbamp's held current at every corner for the committed sizing and each `--variant NAME`, at the VCM ratios of `--vcm` (0.34 to 0.42 VDD by default), with the code of each process taken at 27 C, and exits non-zero with one line naming each sizing and ratio whose codes miss the trim target | 3.3 min on 3 cores (run trim-range-2026-12-23-0447), 4.3 min on 3 cores with `--variant lvt-2um` (run trim-range-2026-12-23-0509) |
| `trim-study` | `doc/trim-study.md`, the study's variants at ten points with the trim held | 2.3 min, 7.2 min on 2 cores |
| `variant NAME ...` | `doc/variants/NAME.md`, a variant drawn, extracted and judged at every corner | 15 s a variant |
| `hand` | prints the hand equations of the integrators (the gain that the yield needs, the swing in both polarities, settling, kT/C, total capacitance and the reference ladder) with the `settle`, `settle_held`, `swing` and kT/C runs that check them, and exits non-zero where the swing room, a settle fit or its held copy misses its aim; `--extracted` adds the `settle` runs on the extracted sbamp, which needs `make views` first, and `--candidate NAME` judges the amplifier of `design/variants/NAME.toml` against the committed capacitors as well (see `doc/study.md`) | 2.1 min on 3 cores, of which each of the 15 swing decks takes 11 to 33 s, and 4.4 min on 3 cores with `--extracted --candidate p-lvt-p30-n20-2-1` |
| `hand-check` | prints the hand gain, UGF and gate capacitance against simulation at tt 27 C, and exits non-zero outside the bounds in `doc/study.md` | 13 s, 21 s on 2 cores |
| `rest-current` | prints the current of the ladder's two strings, the clock and switch drivers and the comparator at every corner and at the resistor's low and high corners, with each string's V/R by hand at tt 27 C and a driver pair's transient against C V f, and exits non-zero where either leaves its bound (see `doc/budget.md`) | 2.6 min on 2 cores, 34 s on 8 |
| `window` | runs `rest-current` and adds sbamp's held I(VDDA) from the amp runs of `make signoff` (`build/signoff/idsm`) at every corner, and exits non-zero where the total leaves under 0.5 uA to either end of supply_current or where that sign-off is older than the sizing (see `doc/budget.md`) | 35 s on 8 cores |
| `cell [NAME ...]` | runs the bench of each cell (`tgate`, `ladder`, `capbank`, `clkgen`, `cmp`, `idsm`, or those named) with its hand comparisons, and exits non-zero with one line naming each miss (see `doc/cells/`); the cells around sbamp run at every corner, and `idsm` converts with sbamp as `signoff extract` gives it (after `make views`) and its other cells at schematic level at tt 27 C, ss -40 C, ff 85 C, fs -40 C, fs 27 C, fs 85 C and at ss -40 C with 1.62 V (`doc/cells/idsm.md`) | 36 s (capbank) on 2 cores, about 18 min on 8 cores for cmp with its 40 mismatch samples, which shared them with the idsm bench (run cell-cmp-2026-12-24-0347), and 62 min on 8 cores for idsm, two of them shared with the clkgen bench for 24 min (run i36-idsm) |
| `bench-trim` | prints the operating points of the trim search at three corners | 7 s |
| `bench-accuracy` | prints the bench's currents against tight-tolerance ones, and exits non-zero past 0.1% | 10 s |

A variant is a partial sizing, `design/variants/NAME.toml`, with an `about` line and the tables
and keys of `design/sizing.toml` that it changes, device names included. For example:

    about = "Inverters of the lvt devices at L = 2 um with a leg base of 2"
    [sbamp]
    inv_p_device = "pfet_01v8_lvt"
    inv_n_device = "nfet_01v8_lvt"
    inv_p_l = 2.0
    inv_n_l = 2.0
    leg_base = 2

The variant step lays it over the committed sizing, renders and draws it into
`build/variants/NAME/`, runs `signoff run signoff/idsm.toml --only drc,lvs,pex,spec` and `signoff
sim ... amp --schematic` on those views (through the `[vars]` of `signoff/idsm.toml`), and writes
its figures to `doc/variants/NAME.md`. A variant must keep the committed number of trim bits,
because `signoff/idsm.toml` lists sbamp's ports. The trim study reads the same files.

## Layout of the tree

| folder | contents |
|---|---|
| `arctrim/` | the Python package |
| `templates/cells/`, `templates/benches/` | Jinja2 templates of cells and testbenches |
| `cells/`, `benches/` | netlists and decks rendered from the templates (generated, committed) |
| `design/sizing.toml`, `design/variants/` | the sizing in use, and the variants that the study quotes |
| `specs/idsm.toml` | the modulator's inputs besides the locked limits |
| `templates/gmid/` | the grid of the gm/ID tables (`grid.toml`) and the sweep and operating-point decks of `arctrim gmid` and `gmid-check` |
| `templates/rest/` | the decks of `arctrim rest-current` and the loads that it counts (`parts.toml`) |
| `layout/` | Magic Tcl layout scripts, one per cell, and the helpers they share in `lib.tcl` |
| `signoff/` | the sign-off configuration, the locked limits, the crossings and the pending list |
| `doc/` | the study, the switch-level circuit (`circuit.md`), the cells (`cells/`), the variants, the crossings, the budget and the design review table |
| `tests/` | pytest, with `tests/faults/` for planted faults and `tests/cases/` for inputs the project writes |

## Packages

The Python packages come from the package registry by name: jinja2, numpy, scipy, matplotlib
(for the plot of `trim-range`) and pytest.
Optuna joins them with the optimiser.
