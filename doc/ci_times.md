# CI times

CI must end within 60 minutes on a 2-core machine, with at most 45 minutes in the sign-off and 10 in the rest of .ci/run. You measure it on a clean clone with the whole script pinned to two cores:

    HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

The checks run side by side, so the sign-off's wall time is less than the sum of its checks.

| Step | Wall time (s) |
|---|---|
| Whole .ci/run | 923 |
| signoff run, as printed by .ci/run | 631 |
| drc, 40 cells | 18 |
| lvs, 40 cells | 18 |
| pex, 40 cells | 18 |
| spec, the dc and ac benches at 15 corners and 40 mismatch samples each at tt_27, and the xdrive and loop benches at 15 corners | 482 |
| faults, msb_half_width and degeneration_short_xdrive | 146 |
| lock | 0 |
| pytest, 834 tests | 167.0 |
| make margins, 20 corners (the check's own time, build excluded) | 111.2 |

The sign-off spends most of its time in the spec check, and there in the 40 mismatch samples of the ac bench, which step all eight codes with an AC sweep in each run. The xdrive bench sweeps four codes from 10 kHz to 300 MHz and the loop bench two codes with two probe sweeps each, one run a corner, and each fault reruns its row at the 15 corners in a copy. The margin check runs the 15 corners and the five crossings, two at a time. The tests' time is mostly ngspice runs on the kit's models. In a `pytest --durations=12` run under taskset -c 0,1 on the same clone after the CI run (165.4 s in all), the dc bench with 1 MOhm at X took 17.6 s, the ac bench with 1 pF at X 28.2 s with its fixture, the MIM and resistor comparison 13.5 s, the comparison of the xdrive and loop benches at tt_27 12.9 s, the device table's load check of its failing sizes 12.5 s, the margin check's tt_27 run 11.2 s to set up and the comparison of `signoff sim` on the schematic with the full bench netlist 10.0 s.

The run before this one, at commit 23f4936, took 788 s in all, 522 s in the sign-off (434 s in spec, 86 s in faults) and 146.0 s in pytest, on the dc and ac benches and one fault.

Run: commit bddcf5e, 40 matrix cells and the five block schematics with the dc, ac, xdrive and loop benches and two faults, on a clean clone beside the shared folder with an empty HOME, under taskset -c 0,1 on a machine of the project's 2-core kind (nproc shows 8 processors, so the pinning is what holds the run to two). The durations run was timed apart on the same clone after that run. `make sizing` and `python3 -m curmulti.measure.stability` are not part of CI.
