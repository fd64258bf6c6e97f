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

## Current and area

| item | figure | where it comes from |
|---|---|---|
| sbamp trim target | 8 uA at 27 C and 1.8 V | `specs/idsm.toml`, the supply_current window's middle less 8 uA for the rest |
| sbamp with the code held, 1.8 V | 3.61 uA (sf -40 C) to 10.89 uA (sf 85 C) over the 15 corners | sign-off run signoff-2026-12-22 |
| rest of the modulator | 8 uA allowed, not measured | part 2 and part 3 |
| sbamp area | 1224.5 um2 (37.1 by 33.0 um) | sign-off run signoff-2026-12-22, against 4000 um2 for the whole `idsm` |
| ladder current and tap resistance | not set yet | part 1 |
