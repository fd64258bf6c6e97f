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

`.ci/run` calls `make test` and prints `signoff/pending`.

The project needs these tools on the PATH: `signoff` (the project's sign-off command), ngspice,
Magic and netgen, with the SKY130 kit under `$PDK_ROOT/sky130A`. The last line that `signoff run`
prints is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

## Make targets

| target | what it does |
|---|---|
| `netlist` | renders `cells/*.spice` from `templates/cells/` and `design/sizing.toml`, and `benches/*.sp` from `templates/benches/` |
| `views` | the netlists, then `build/sizing.tcl` and the GDS of every cell with a script in `layout/` |
| `signoff` | `signoff run signoff/idsm.toml`, with its output in `build/signoff.out` |
| `test` | installs the Python packages, runs pytest, then `views` and `signoff` |
| `bench-trim` | runs the amp bench at three corners and counts the trim search's operating points |
| `bench-accuracy` | runs the amp bench at every corner and compares its currents with tight-tolerance operating points (`RUN=name` names the run) |
| `crossings` | runs the amp bench on the extracted cell at the crossings of `signoff/crossings.toml`, outside CI |
| `size` | the optimiser, not built yet |

A layout script reads `sizing.tcl` from the folder named by `ARCTRIM_BUILD` (`build` when it is unset)
and writes `gds/CELL.gds` there, so another sizing can be drawn into a folder of its own, such as
`build/variants/NAME/`. Magic is started from the project's root, as in `views`.

## Study steps

`python3 -m arctrim STEP` (or `arctrim STEP` once the package is installed) also runs the steps
below. `trim-sweep` and `trim-study` write a generated file that names its run, and
`hand-check` prints its run.

| step | output |
|---|---|
| `trim-sweep` | `doc/trim-sweep.md`, I(VDDA) of sbamp per corner and per trim code |
| `trim-study` | `doc/trim-study.md`, sizing variants of sbamp with the trim held |
| `hand-check` | the hand gain, UGF and gate capacitance against simulation at tt 27 C, non-zero exit outside the bounds in `doc/study.md` |

## Layout of the tree

| folder | contents |
|---|---|
| `arctrim/` | the Python package |
| `templates/cells/`, `templates/benches/` | Jinja2 templates of cells and testbenches |
| `cells/`, `benches/` | netlists and decks rendered from the templates (generated, committed) |
| `design/sizing.toml` | the sizing in use |
| `specs/idsm.toml` | the modulator's inputs besides the locked limits |
| `layout/` | Magic Tcl layout scripts, one per cell, and the helpers they share in `lib.tcl` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the study, the crossings, the budget and the design review table |
| `tests/` | pytest, with `tests/faults/` for planted faults, `tests/cases/` for inputs the project writes and `tests/fixtures/` for files taken from elsewhere |

## Packages

The Python packages come from the package registry by name: jinja2, numpy, scipy and pytest.
Optuna joins them with the optimiser.
