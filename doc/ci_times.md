# CI times

CI must end within 60 minutes on a 2-core machine, with at most 45 minutes in the sign-off and 10 in the rest of .ci/run. You measure it on a clean clone with the whole script pinned to two cores:

    HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

The checks run side by side, so the sign-off's wall time is less than the sum of its checks.

| Step | Wall time (s) |
|---|---|
| Whole .ci/run | 15.5 |
| signoff run, as printed by .ci/run | 8 |
| drc, 14 cells | 7.4 |
| lvs, 14 cells | 6.9 |
| pex, 14 cells | 6.9 |
| lock, spec (no bench yet) | 0.2 |
| make test, 96 tests | 0.7 |

Run: commit 80d237e, 14 MOS matrix cells, on a clean clone with an empty HOME, on this project's 8-core CI machine under taskset -c 0,1.
