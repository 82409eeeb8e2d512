# CI times

CI must end within 60 minutes on a 2-core machine, with at most 45 minutes in the sign-off and 10 in the rest of .ci/run. You measure it on a clean clone with the whole script pinned to two cores:

    HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

The checks run side by side, so the sign-off's wall time is less than the sum of its checks.

| Step | Wall time (s) |
|---|---|
| Whole .ci/run | 82.6 |
| signoff run, as printed by .ci/run | 13 |
| drc, 40 cells | 9 |
| lvs, 40 cells | 12 |
| pex, 40 cells | 12 |
| lock, spec (no bench yet) | 0 |
| pytest, 544 tests | 63.5 |
| make check-layout, 16 cells, build included | 2.4 |

The tests' time is mostly ngspice runs on the kit's models. In a `pytest --durations` run under taskset -c 0,1 on the same clone (72.2 s in all), the MIM and resistor comparison took 13.0 s, the device table's load check of its failing sizes 10.7 s, the length-limit test 9.0 s, the bias point of the sizes file 5.6 s, the device table's freshness run 4.1 s and the compensation search 3.8 s. No other test took over 3.8 s.

Run: commit a28970c, 40 matrix cells (14 MOS, 4 MIM, 6 resistor, 6 guard ring, 6 mirror array, 4 differential pair) and the hand sizing's tests, on a clean clone beside the shared folder with an empty HOME, on this project's 8-core CI machine under taskset -c 0,1. make check-layout and the durations run were timed apart on the same clone after that run. `make sizing` is not part of CI. It took 84 s on the working tree, unpinned.
