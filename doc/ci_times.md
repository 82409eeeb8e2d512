# CI times

CI must end within 60 minutes on a 2-core machine, with at most 45 minutes in the sign-off and 10 in the rest of .ci/run. You measure it on a clean clone with the whole script pinned to two cores:

    HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

The checks run side by side, so the sign-off's wall time is less than the sum of its checks.

| Step | Wall time (s) |
|---|---|
| Whole .ci/run | 788 |
| signoff run, as printed by .ci/run | 522 |
| drc, 40 cells | 14 |
| lvs, 40 cells | 19 |
| pex, 40 cells | 19 |
| spec, dc and ac benches at 15 corners and 40 mismatch samples each at tt_27 | 434 |
| faults, msb_half_width | 86 |
| lock | 0 |
| pytest, 762 tests | 146.0 |
| make margins, 20 corners (the check's own time, build excluded) | 110.4 |
| make check-layout, the build of 40 cells and the block netlists, then 16 cells checked | 4.5 |

The sign-off spends most of its time in the spec check, and there in the 40 mismatch samples of the ac bench, which step all eight codes with an AC sweep in each run. The margin check runs the 15 corners and the five crossings, two at a time. The tests' time is mostly ngspice runs on the kit's models. In a `pytest --durations` run under taskset -c 0,1 on the same clone after the CI run (194.6 s in all), the dc bench with and without 1 MOhm at X took 25.1 s, the ac bench with and without 1 pF at X 35.7 s with its fixture, the MIM and resistor comparison 17.9 s, the margin check's tt_27 run 14.7 s to set up, the comparison of `signoff sim` on the schematic with the full bench netlist 13.7 s, the device table's load check of its failing sizes 13.4 s and the length-limit test 10.9 s.

This run took 226 s longer than the one at commit 3b1363f (562 s), though the block and bench netlists that it simulates equal those of that commit line for line, apart from xschem's path comments (compared with diff on netlists written at both commits). The cause was not looked into; the durations run after it also took longer, 194.6 s against 119.2 s.

Run: commit 23f4936, 40 matrix cells and the five block schematics with the dc and ac benches, on a clean clone beside the shared folder with an empty HOME, under taskset -c 0,1 on a machine of the project's 2-core kind (nproc shows 8 processors, so the pinning is what holds the run to two). make check-layout and the durations run were timed apart on the same clone after that run. `make sizing` is not part of CI.
