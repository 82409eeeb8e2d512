# CI times

CI must end within 60 minutes on a 2-core machine, with at most 45 minutes in the sign-off and 10 in the rest of .ci/run. You measure it on a clean clone with the whole script pinned to two cores:

    HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

The checks run side by side, so the sign-off's wall time is less than the sum of its checks.

| Step | Wall time (s) |
|---|---|
| Whole .ci/run | 46.8 |
| signoff run, as printed by .ci/run | 12 |
| drc, 40 cells | 8 |
| lvs, 40 cells | 11 |
| pex, 40 cells | 11 |
| lock, spec (no bench yet) | 0 |
| pytest, 461 tests | 28.5 |
| make check-layout, 16 cells, build included | 1.4 |

The tests' time is mostly two ngspice runs on the kit's models. In a `pytest --durations` run under taskset -c 0,1 on the same clone, the MIM and resistor comparison took 11.2 s and the length-limit test, four ngspice runs side by side, took 6.5 s. The shape-limit test took 1.6 s, because it fills a drawing to 200,000 shapes, and no other test took over 1.4 s.

Run: commit 2b46062, 40 matrix cells (14 MOS, 4 MIM, 6 resistor, 6 guard ring, 6 mirror array, 4 differential pair), on a clean clone beside the shared folder with an empty HOME, on this project's 8-core CI machine under taskset -c 0,1. make check-layout and the durations run were timed apart on the same clone after that run.
