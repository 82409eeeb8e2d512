# CI times

CI must end within 60 minutes on a 2-core machine, with at most 45 minutes in the sign-off and 10 in the rest of .ci/run. You measure it on a clean clone with the whole script pinned to two cores:

    HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

The checks run side by side, so the sign-off's wall time is less than the sum of its checks.

| Step | Wall time (s) |
|---|---|
| Whole .ci/run | 43.7 |
| signoff run, as printed by .ci/run | 15 |
| drc, 40 cells | 11.7 |
| lvs, 40 cells | 14.2 |
| pex, 40 cells | 14.2 |
| lock, spec (no bench yet) | 0.1 |
| pytest, 388 tests | 19.8 |
| make check-layout, 16 cells, build included | 1.6 |

The tests' time is mostly one ngspice run that loads the kit's typical corner to compare the MIM and resistor figures with the models. In an unpinned `pytest --durations` run at commit 0bddf37 that test took 16.0 s and no other test over 1 s.

Run: commit cdc408d, 40 matrix cells (14 MOS, 4 MIM, 6 resistor, 6 guard ring, 6 mirror array, 4 differential pair), on a clean clone with an empty HOME, on this project's 8-core CI machine under taskset -c 0,1. make check-layout was timed apart on the same clone after that run.
