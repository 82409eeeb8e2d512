# CI times

CI must end within 60 minutes on a 2-core machine, with at most 45 minutes in the sign-off and 10 in the rest of .ci/run. You measure it on a clean clone with the whole script pinned to two cores:

    HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

The checks run side by side, so the sign-off's wall time is less than the sum of its checks.

| Step | Wall time (s) |
|---|---|
| Whole .ci/run | 29.1 |
| signoff run, as printed by .ci/run | 10 |
| drc, 30 cells | 5.8 |
| lvs, 30 cells | 9.0 |
| pex, 30 cells | 9.0 |
| lock, spec (no bench yet) | 0.1 |
| make test, 209 tests | 14.2 |

The tests' time is mostly one ngspice run that loads the kit's typical corner to compare the MIM and resistor figures with the models.

Run: commit ae14b55, 30 matrix cells (14 MOS, 4 MIM, 6 resistor, 6 guard ring), on a clean clone with an empty HOME, on this project's 8-core CI machine under taskset -c 0,1.
