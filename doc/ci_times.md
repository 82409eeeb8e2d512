# CI times

CI must end within 60 minutes on a 2-core machine, with at most 45 minutes in the sign-off and 10 in the rest of .ci/run. You measure it on a clean clone with the whole script pinned to two cores:

    HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

The checks run side by side, so the sign-off's wall time is less than the sum of its checks.

| Step | Wall time (s) |
|---|---|
| Whole .ci/run | 395.9 |
| signoff run, as printed by .ci/run | 260 |
| drc, 40 cells | 13 |
| lvs, 40 cells | 16 |
| pex, 40 cells | 16 |
| spec, dc and ac benches at 15 corners and 40 mismatch samples each at tt_27 | 216 |
| faults, msb_half_width | 41 |
| lock | 0 |
| pytest, 633 tests | 77.0 |
| make margins, 15 corners (the check's own time, build excluded) | 51.1 |
| make check-layout, 40 cells and the block netlists, build included | 2.4 |

The sign-off now spends most of its time in the spec check, and there in the 40 mismatch samples of the ac bench, which step all eight codes with an AC sweep in each run. The tests' time is mostly ngspice runs on the kit's models. In a `pytest --durations` run under taskset -c 0,1 on the same clone (71.1 s in all), the ac bench with and without 1 pF at X took 14.2 s, the dc bench with and without 1 MOhm at X 9.2 s, the MIM and resistor comparison 7.6 s, the device table's load check of its failing sizes 6.2 s, the margin check's tt_27 run 6.0 s and the length-limit test 4.2 s. No other test took over 2.7 s.

Run: commit f1c4a97, 40 matrix cells and the five block schematics with the dc and ac benches, on a clean clone beside the shared folder with an empty HOME, on this project's 8-core CI machine under taskset -c 0,1. make check-layout and the durations run were timed apart on the same clone after that run. `make sizing` is not part of CI.
