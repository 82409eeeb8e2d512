# CI times

CI must end within 60 minutes on a 2-core machine, with at most 45 minutes in the sign-off and 10 in the rest of .ci/run. You measure it on a clean clone with the whole script pinned to two cores:

    HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

The checks run side by side, so the sign-off's wall time is less than the sum of its checks.

| Step | Wall time (s) |
|---|---|
| Whole .ci/run | 9.5 |
| signoff run, as printed by .ci/run | 5 |
| drc, 8 cells | 3.7 |
| lvs, 8 cells | 2.6 |
| pex, 8 cells | 2.6 |
| lock, spec (no bench yet) | under 0.1 |
| make test, 71 tests | 0.4 |

Run: commit d40fb6a, 8 MOS matrix cells, on this project's 8-core CI machine under taskset -c 0,1.
