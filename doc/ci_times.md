# CI times

CI must end within 60 minutes on a 2-core machine, with at most 45 minutes in the sign-off and 10 in the rest of .ci/run. You measure it on a clean clone beside the shared folder with the whole script pinned to two cores:

    HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

The checks run side by side, so the sign-off's wall time is less than the sum of its checks.

| Step | Wall time (s) |
|---|---|
| Whole .ci/run | 2555 |
| signoff run, as printed by .ci/run | 1987 |
| drc, 40 cells | 18 |
| lvs, 40 cells | 27 |
| pex, 40 cells | 27 |
| spec, the dc and ac benches at 15 corners and 40 mismatch samples each at tt_27, and the sine, xdrive, loop, gm and startup benches at 15 corners | 1379 |
| faults, msb_half_width, degeneration_short_xdrive, degeneration_short, startup_disabled and startup_stuck_on | 603 |
| lock | 0 |
| pytest, 1110 tests and three listed misses | 337.9 |
| make margins, 20 corners (the check's own time, build excluded) | 211.0 |

Run: commit 29ae949 on a clean clone beside the shared folder with an empty HOME, under taskset -c 0,1 on a machine of the project's 2-core kind (nproc shows 8 processors, so the pinning is what holds the run to two). Nothing else of this work ran during it. The rest of the script took 568 s against its 600, so that budget is still thin. `make sizing`, `make mc`, `make sine-forms`, `python3 -m curmulti.measure.predictions` and `python3 -m curmulti.measure.stability` are not part of CI.

## The sine bench

The run time of a bench is summed over its runs, from each run's deck to its post log, in the run above.

| Bench | Runs | Sum (s) | Mean (s) | Longest (s) |
|---|---|---|---|---|
| sine, short form | 15 | 798 | 53.2 | 68 |
| ac, 15 corners and 40 samples | 55 | 855 | 15.5 | 29 |
| dc, 15 corners and 40 samples | 55 | 348 | 6.3 | 29 |
| xdrive | 15 | 351 | 23.4 | 38 |
| startup | 15 | 229 | 15.3 | 19 |
| loop | 15 | 124 | 8.3 | 16 |
| gm | 15 | 37 | 2.5 | 3 |

The sine bench adds about 400 s to the sign-off on two cores. Almost all of it is the transient, 3,208 time points and two iterations each a code at 50 ns (read with `rusage` at tt_27). ngspice's KLU solver cut one tt_27 run from 50 s to 45 s on one core, and tighter tolerances (reltol 1e-5) lengthened it to 62 s with the same figures to four digits, so the short form keeps the default solver and tolerances. A [[fault]] entry against a sine row would cost about as much again, so the planted admittance patch is a test (below), not a fault of the sign-off.

The tests of the sine bench, timed with `pytest --durations` on two cores beside other runs of this work:

| Test | Time (s) |
|---|---|
| tests/test_sine.py, G = 8 at tt_27 on a copy of the project with ngspice's fourier analysis | 28.6 |
| tests/test_sine.py, the built deck on an ideal top, as built and with the planted patch | under 1 each |
| tests/test_sine.py, tests/test_mc.py and tests/test_sine_forms.py, every other test | under 0.4 each |

The same commits run the tests' bench simulations two at a time: the xdrive and loop runs at tt_27 that several tests share, the follower test's two corners, and the five runs of tests/test_core_benches.py. In a `pytest --durations` run beside other work, the follower test's setup fell from 87.6 s to 52.3 s and the core benches' runs from about 147 s to 96 s. pytest as a whole took 337.9 s in the run above, against 352.5 s at commit b12bd85 with 92 fewer tests.

## Runs from make

| Command | Wall time (s) | Run |
|---|---|---|
| make mc, 1,002 runs (the ac and dc benches at tt_27 and 500 samples each) | 7032 | commit b6a8bad, taskset -c 6,7, -j 2 |
| make sine-forms, three corners in each form | 2051 | commit 30a5bfa, taskset -c 2,3, -j 2 |

Both ran on two cores of their own while other runs of this work (a CI run among them) used the other cores, so both are slower than they would be alone. A long-form run took 937 to 985 s and a short-form run 59 to 68 s in make sine-forms.

## The run of commit b12bd85

| Step | Wall time (s) |
|---|---|
| Whole .ci/run | 2008 |
| signoff run, as printed by .ci/run | 1482 |
| drc, 40 cells | 23 |
| lvs, 40 cells | 25 |
| pex, 40 cells | 24 |
| spec, the dc and ac benches at 15 corners and 40 mismatch samples each at tt_27, and the xdrive, loop, gm and startup benches at 15 corners | 914 |
| faults, msb_half_width, degeneration_short_xdrive, degeneration_short, startup_disabled and startup_stuck_on | 564 |
| lock | 0 |
| pytest, 1018 tests and three listed misses | 352.5 |
| make margins, 20 corners (the check's own time, build excluded) | 159.3 |

This run was made on a clean clone beside the shared folder with an empty HOME, under taskset -c 0,1 on a machine of the project's 2-core kind (nproc shows 8 processors, so the pinning is what holds the run to two). One xdrive run of about 30 s ran on a third core during it. The rest of the script took 526 s against its 600. `make sizing`, `python3 -m curmulti.measure.predictions` and `python3 -m curmulti.measure.stability` are not part of CI.

## The followers' drain capacitors

Commit cb92179 adds these to pytest, timed with `pytest --durations` on two cores with nothing else running:

| Test | Time (s) |
|---|---|
| tests/test_follower.py, its two xdrive runs with 50 fF on each follower source (fs_m40 and tt_27) on a copy of the project | 50.3 |
| tests/test_sizing_follower.py, the operating point of the gm bench at tt_27 for the charge shares | 5.8 |
| Every other new test | under 1 each |

The two xdrive runs are schematic runs, so they cost what the sign-off's xdrive runs cost. They are not extracted runs.

## The run before

The same command on a clean clone of commit 49a965b gave the times below.

| Step | Wall time (s) |
|---|---|
| Whole .ci/run | 2337.6 |
| signoff run, as printed by .ci/run | 1858 |
| spec | 1095 |
| faults | 759 |
| pytest, 971 tests and one listed miss | 302.5 |
| make margins | 161.6 |

Other jobs of that work ran on the other cores during that run. Its rest of the script took 480 s.

## A second run

The same command on a clean clone of commit fc2055d, which changes only documents and docstrings against 49a965b, ran with nothing else on the host. It passed in 2782.4 s, with 2174 s in the sign-off (1251 s in spec, 918 s in faults), 387.2 s in pytest and 199.4 s in the margin check. The rest of the script took 608 s, over its 600. The same steps took 480 s at 49a965b, so the host's speed varies between runs by more than this work added. Note that the budget of the rest is now thin on a slow host.

## The xdrive and loop benches

At this commit the xdrive deck trims its DC source three times at each code (an operating point each) and sweeps to 1 GHz, and the loop bench's probe sweeps from 1 Hz. To separate their cost from the host's, `make signoff` of commit 6f0b04e and of commit 49a965b ran at the same time on clean clones, each pinned to two cores of its own and nothing else running. The run time of a bench is summed over its runs, from each run's deck to its post log.

| Figure | 6f0b04e | 49a965b |
|---|---|---|
| make signoff, wall (s) | 2280 | 2487 |
| spec check (s) | 1415 | 1572 |
| faults check (s) | 853 | 909 |
| xdrive run, mean of 15 (s) | 14.5 | 31.8 |
| loop run, mean of 15 (s) | 11.1 | 11.6 |
| ac run, mean of 55 (s) | 27.8 | 27.5 |

The xdrive deck doubles, almost all of it in the twelve extra operating points, about 1 s each at the cold corners (24.4 s against 12.5 s for the fs_m40 deck with and without the trim, run alone on one core). Its post fits each table twice and takes about 2.3 s a corner against 0.9 s. The fault degeneration_short_xdrive reruns the bench at 15 corners, so the sign-off pays the rise twice. Both runs of this comparison shared the host, and each took longer than the same work in the CI run above (1572 s against 1095 s in spec, 909 s against 759 s in faults).

The pytest time includes one run each of the xdrive and loop benches at tt_27 (36 s in all), which the X-level test and the bench comparison share. In a `pytest --durations` run of the four test files of this work, on two cores beside the CI run, every other new test took under 3 s.

The run before this one, at commit 5cf6a1a, took 1447 s in all, 1050 s in the sign-off (612 s in spec, 434 s in faults), 224.9 s in pytest and 157.1 s in the margin check, with the xdrive bench swept to 300 MHz and the loop probe from 1 kHz.
