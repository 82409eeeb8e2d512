# CI times

CI must end within 60 minutes on a 2-core machine, with at most 45 minutes in the sign-off and 10 in the rest of .ci/run. You measure it on a clean clone with the whole script pinned to two cores:

    HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

The checks run side by side, so the sign-off's wall time is less than the sum of its checks.

| Step | Wall time (s) |
|---|---|
| Whole .ci/run | 562 |
| signoff run, as printed by .ci/run | 351 |
| drc, 40 cells | 12 |
| lvs, 40 cells | 19 |
| pex, 40 cells | 19 |
| spec, dc and ac benches at 15 corners and 40 mismatch samples each at tt_27 | 294 |
| faults, msb_half_width | 54 |
| lock | 0 |
| pytest, 750 tests | 109.0 |
| make margins, 20 corners (the check's own time, build excluded) | 93.6 |
| make check-layout, 40 cells and the block netlists, build included | 2.5 |

The sign-off spends most of its time in the spec check, and there in the 40 mismatch samples of the ac bench, which step all eight codes with an AC sweep in each run. The margin check now runs the 15 corners and the five crossings, two at a time. The tests' time is mostly ngspice runs on the kit's models. In a `pytest --durations` run under taskset -c 0,1 on the same clone (119.2 s in all), the ac bench with and without 1 pF at X took 26.0 s with its fixture, the dc bench with and without 1 MOhm at X 13.6 s, the MIM and resistor comparison 11.3 s, the device table's load check of its failing sizes 9.0 s, the comparison of `signoff sim` on the schematic with the full bench netlist 8.4 s, the margin check's tt_27 run 8.1 s and the length-limit test 6.6 s.

Run: commit 3b1363f, 40 matrix cells and the five block schematics with the dc and ac benches, on a clean clone beside the shared folder with an empty HOME, under taskset -c 0,1 on a machine of the project's 2-core kind (nproc shows 8 processors, so the pinning is what holds the run to two). make check-layout and the durations run were timed apart on the same clone after that run. `make sizing` is not part of CI.
