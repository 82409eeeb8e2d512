# CI times

CI must end within 60 minutes on a 2-core machine, with at most 45 minutes in the sign-off and 10 in the rest of .ci/run. You measure it on a clean clone with the whole script pinned to two cores:

    HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

The checks run side by side, so the sign-off's wall time is less than the sum of its checks.

| Step | Wall time (s) |
|---|---|
| Whole .ci/run | 1447 |
| signoff run, as printed by .ci/run | 1050 |
| drc, 40 cells | 16 |
| lvs, 40 cells | 21 |
| pex, 40 cells | 21 |
| spec, the dc and ac benches at 15 corners and 40 mismatch samples each at tt_27, and the xdrive, loop, gm and startup benches at 15 corners | 612 |
| faults, msb_half_width, degeneration_short_xdrive, degeneration_short, startup_disabled and startup_stuck_on | 434 |
| lock | 0 |
| pytest, 905 tests | 224.9 |
| make margins, 20 corners (the check's own time, build excluded) | 157.1 |

The sign-off spends most of its time in the spec check, and there in the 40 mismatch samples of the ac bench, which step all eight codes with an AC sweep in each run. The xdrive bench sweeps four codes from 10 kHz to 300 MHz and the loop bench two codes with two probe sweeps each, one run a corner, and each fault reruns its row at the 15 corners in a copy. The margin check runs the 15 corners and the five crossings, two at a time. The tests' time is mostly ngspice runs on the kit's models. In a `pytest --durations=15` run under taskset -c 0,1 on the same clone after the CI run (230.7 s in all), the dc bench with 1 MOhm at X took 21.8 s, the ac bench with 1 pF at X 41.0 s with its fixture, the MIM and resistor comparison 17.1 s, the device table's load check of its failing sizes 16.7 s, the margin check's tt_27 run 16.4 s to set up, the comparison of the xdrive and loop benches at tt_27 16.3 s, the comparison of `signoff sim` on the schematic with the full bench netlist 15.9 s and the gm bench's run at tt_27 for its fourier comparison 8.1 s. The same tests took 20 to 45% less at commit bddcf5e (17.6, 28.2, 13.5, 12.5, 11.2, 12.9 and 10.0 s), which points at the host for most of the rise in the tests' time; the new tests add about 10 s.

The gm and startup benches alone, run afterwards on the same clone with `signoff sim` under taskset -c 0,1, took 20.7 s and 102.6 s for the 15 corners. A startup run holds four copies of the bias cell in a 101 ms transient, and each start-up fault reruns it at the 15 corners.

The run before this one, at commit bddcf5e, took 923 s in all, 631 s in the sign-off (482 s in spec, 146 s in faults), 167.0 s in pytest and 111.2 s in the margin check, on the dc, ac, xdrive and loop benches and two faults. Since the start-up device feeds the NMOS reference line, the margin check's operating points at the cold corners go through true gmin stepping, a likely part of its longer time that was not timed apart.

Run: commit 5cf6a1a, 40 matrix cells and the five block schematics with the dc, ac, xdrive, loop, gm and startup benches and five faults, on a clean clone beside the shared folder with an empty HOME, under taskset -c 0,1 on a machine of the project's 2-core kind (nproc shows 8 processors, so the pinning is what holds the run to two). `make sizing` and `python3 -m curmulti.measure.stability` are not part of CI.
