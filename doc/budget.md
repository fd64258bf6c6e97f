# Budget

The CI limit is 60 minutes for the whole `.ci/run` on a 2-core machine, with a target of 45
minutes. This page holds what was measured so far. The full tally of the modulator comes with
`make bench-conv` and `make bench-trim` on the extracted `idsm` in part 3.

## CI as it stands

`.ci/run` was run on clean clones of main with an empty HOME on this machine (8 cores), once on
all cores and once held to 2 cores with `taskset -c 0,1` (runs ci-2026-12-22-8 and
ci-2026-12-22-2). Those clones had no `../shared` beside them, so the lock check was not
applicable there. A third clone with a copy of `shared/` beside it passed the lock check in under
a second and took 21 s in all.

| step | 8 cores | 2 cores |
|---|---|---|
| whole `.ci/run` | 22 s | 42 s |
| pytest (80 tests) | 1.6 s | 1.3 s |
| drc (Magic and KLayout) | 5 s | 4 s |
| lvs and pex | 2 s | 2 s |
| spec (45 amp runs on the extracted sbamp) | 12 s | 33 s |
| faults (trim_segment_open rebuilt and LVS) | 4 s | 3 s |

The amp bench costs about 1.5 core-s a point on the extracted cell (33 s for 45 points on 2 cores), most of it the model load, and 45 points run in
CI (15 corners, and the 30 points at 1.62 and 1.98 V of the stretch rows).

## Trim search

One search takes 2n operating points for n bits a leg, and one more only where every visited
point lies above the target. With four bits a leg that is 8, and `make bench-trim` counted 8 at
tt_27, ss_m40 and ff_85 (run bench-trim-2026-12-22).

## Bench tolerances

The amp bench sets its own tolerances, reltol = 1e-4, abstol = 1e-12 and vntol = 1e-6, in two
`option` control lines. `arctrim.trim.Loop` writes the first at the start of the trim search, so
every bench that trims with it picks under the same tolerances, and the template writes the second
before the held operating point and the AC. A control line takes precedence over a `.options`
line, so a looser `[spice] options` in the sign-off configuration can't reach these analyses.

We started from the figures at ngspice's defaults (reltol = 1e-3). Run tolerance-2026-12-22 ran
the amp bench on the schematic as `python3 -m arctrim bench` renders it, once as it stood and once
with `.options reltol=1e-6 abstol=1e-15 vntol=1e-10` under its title. Both printed the same code
and the same figures to the six digits that the bench prints.

| corner | code | trim_ua (uA) | idda_ua (uA) | gain (dB) | UGF (MHz) |
|---|---|---|---|---|---|
| ss_m40 | 220 | 8.05372 | 4.24073 | 43.9342 | 286.026 |
| tt_27 | 102 | 7.96491 | 7.96491 | 42.9501 | 411.145 |
| ff_85 | 50 | 7.98185 | 9.98302 | 41.8963 | 422.326 |
| sf_m40 | 152 | 8.0003 | 3.61049 | 43.4755 | 237.817 |

The defaults already meet 0.1%, and with a wide margin. With the bench's lines set to
reltol = 1e-2 the largest difference over the 15 corners was 0.024% (idda_ua at sf_85, run
reltol-1e-2-2026-12-22). At reltol = 1e-1, vntol = 1e-3 and abstol = 1e-9 the held current at
fs_m40 read 82.2 uA against 4.19 uA (run reltol-1e-1-2026-12-22), which the comparison below flags.
We pinned reltol ten times under the default because it costs nothing measurable.

`make bench-accuracy` (`python3 -m arctrim bench-accuracy`) repeats the comparison at every corner
of `signoff/idsm.limits.toml`. After the bench's own lines it reruns the operating point at
reltol = 1e-6, abstol = 1e-15 and vntol = 1e-10, once at 27 C and 1.8 V and once at the corner,
both with the picked code, and fails where trim_ua or idda_ua differs from its rerun by more than
0.1%. In run bench-accuracy-2026-12-22, with the tolerances above, no corner differed in the six
printed digits (under 0.0001%).

| cost | before | after | command and run |
|---|---|---|---|
| one amp point on the schematic at tt_27 | 4.28 core-s | 4.19 core-s | `/usr/bin/time ngspice -b amp.sp` on one core, five runs of each deck, alternating |
| Newton iterations of that point | 1091 | 1106 | `rusage all` at the end of the same decks |
| `signoff run signoff/idsm.toml --only spec -j 2` (45 points, extracted) | 33.6 s, 64.6 core-s | 35.2 s, 68.0 core-s | `--out build/accuracy-spec-before` and `--out build/accuracy-spec` |
| amp_gain, worst | 41.8963 dB (ff_85) | 41.8963 dB (ff_85) | the same two sign-off runs |
| amp_ugf, worst | 177.988 MHz (sf_m40) | 177.988 MHz (sf_m40) | the same two sign-off runs |

About 4 s of the schematic point is loading `sky130.lib.spice`, and the analyses take about
0.27 s, so the point's time moves with the load on the machine more than with the tolerances. A
repeat of the sign-off run after the change took 38.9 s (`--out build/accuracy-spec-repeat`), so
the 1.6 s between before and after is within the spread of the shared machine.

Note that the figures depend on `set ngbehavior=hsa` in `.spiceinit`, which both arctrim's runner
and signoff write. Run by hand without it, the same deck read trim_ua 0.26% lower, idda_ua 0.51%
lower and the gain 0.08 dB higher at ss_m40, and differed at ff_85 too, while tt_27 and sf_m40
agreed (run hsa-2026-12-22). A deck run outside the runners needs that line.

## Current and area

| item | figure | where it comes from |
|---|---|---|
| sbamp trim target | 8 uA at 27 C and 1.8 V | `specs/idsm.toml`, the supply_current window's middle less 8 uA for the rest |
| sbamp with the code held, 1.8 V | 3.61 uA (sf -40 C) to 10.89 uA (sf 85 C) over the 15 corners | sign-off run signoff-2026-12-22 |
| rest of the modulator | 8 uA allowed, not measured | part 2 and part 3 |
| sbamp area | 1224.5 um2 (37.1 by 33.0 um) | sign-off run signoff-2026-12-22, against 4000 um2 for the whole `idsm` |
| ladder current and tap resistance | not set yet | part 1 |
