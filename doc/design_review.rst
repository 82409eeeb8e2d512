Design review of curmulti
=========================

The design review of the architecture's plan reported twenty findings and ten later cases before the hand sizing, and the later cases S11 to S15 after the schematics. Each has a row in the table below, findings 1 to 20 first and the later cases S1 to S15 after them. The layout cases L1 to L4 get their rows with the block layouts. You read a row from the case that failed, through its fix, to the test or run that covers it, and a row stays open until that test runs in CI.

The figures in the failing cases are the design review's. Findings 1 to 20 keep the severity that the design review gave them, and a later case is major where it would make a row of the specification fail and minor otherwise. A row is Covered when its covering test exists and runs in CI, Partly covered when some of it does and the rest comes in a later part, and Not built yet otherwise. The parts are those of the architecture, section Order of work:

1. The primitives
2. The hand sizing, with this table
3. The schematics and benches over corners and mismatch
4. The layout, its extraction and every row on the extracted netlist, with the planted faults
5. The views and the datasheet
6. The integrator

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 9 26

   * - No.
     - Failing case
     - Severity
     - Fix (or the reason for none)
     - Status
     - Covered by
   * - 1
     - The first estimate of 30 minutes of sign-off on 8 cores is about 240 CPU-minutes, up to 120 minutes on the 2-core machine that CI may use against a limit of 60. Each ngspice run also spends about 6.5 s loading the kit.
     - blocker
     - The budget is set in 2-core wall time, at most 45 minutes for the sign-off and 10 for the rest of the CI script. Each bench is one ngspice run per corner with the codes stepped inside the deck, and the sizing characterises the devices in one deck per corner.
     - Partly covered
     - The CI times, measured on a clean clone with the whole CI script under ``taskset -c 0,1``, are measured again in each part. At commit f1c4a97 (the schematics, the dc and ac benches at 15 corners with their 40 mismatch samples, and one planted fault) the whole script took 6.6 minutes and the sign-off 4.3, and at commit bddcf5e (with the xdrive and loop benches and a second fault) 15.4 and 10.5, and at commit 29ae949 (with the gm, startup and sine benches and five faults) 42.6 and 33.1, with 9.5 minutes in the rest of the script (doc/ci_times.md). The model bench and the layout faults come later, and the table is a recorded run, not a CI check.
   * - 2
     - Above about 1 MHz the bank looks from X like an inductance, which rings with the capacitance at X near 12 MHz with a damping of 0.08 (tt, 27 C, G = 64), and a second pole in the copy path makes it oscillate. Every bench held X with a voltage source, so none could see it.
     - major
     - The xdrive bench drives X with a current, its DC level set through 1 MOhm, and xdrive_g8 to xdrive_g64 hold the least damping ratio at X to 0.4 at every octave code and corner. The compensation is the R-C branch at N with a plain capacitor on each gate line (the architecture, section Principle).
     - Partly covered
     - tests/test_sizing_derivation.py checks the poles at X under current drive against a hand-solved one-pole case, and tests/test_sizing_model.py holds the chosen compensation to a least damping of 0.4 over the corners, codes and spread and shows the bank without it ringing. The xdrive bench judges xdrive_g8 to xdrive_g64 on the schematic at the 15 corners in every sign-off. In the sign-off of commit bddcf5e the least damping is 0.453 (fs_m40, G = 32), in a mode near 270 MHz, and the resonance of this finding keeps at least 0.575 (sf_m40, G = 16, 2.6 MHz). In the sign-off of commit 49a965b, with X held at vdd/2 and the table to 1 GHz (S14), the least damping is 0.458 (fs_m40, G = 8, 267.5 MHz). Part 4, the xdrive rows on the extracted netlist; not built yet.
   * - 3
     - The loop zeroes the net current of the N copy only, so every X copy passes its NMOS-to-PMOS mismatch on to X, about 2.3 uA (1 sigma) at G = 64 for 1 uA units of 4/2. Every bench absorbed it in its source.
     - major
     - The dc bench and the Monte Carlo print the current into X, the stretch row ix_g64_3sigma holds it within 2 uA, and the datasheet states its bound and that X needs a DC path. The integrator's loss is that path.
     - Partly covered
     - tests/test_sizing_mismatch.py checks the formula for its sigma against a direct sum over random draws with a fixed seed. The dc bench prints ix_g8_ua to ix_g64_ua at every corner and runs the 40 samples of ix_g64_3sigma at tt_27, and doc/core_figures.md sets their sigma at G = 64 (1.88 uA in the table made at commit 22673f7) beside the formula's 2.43 uA. The 500 samples of `make mc` at commit b6a8bad (doc/mc.md) give a sigma of 2.40 uA about a mean of -0.26 uA, so the mean and 3 sigma span -7.45 to 6.94 uA and the stretch row misses its 2 uA. Part 6, the integrator's output DC level under mismatch; not built yet.
   * - 4
     - At sf, -40 C a start-up device that does not fire leaves the reference at zero current, and the operating point of the same netlist can settle there too, so a ratio against it reads 1.00 and passes. A start-up device that never turns off also reads 1.00.
     - major
     - The startup row holds the reference after power-up to 0.5 to 2 times the sizing's predicted typical value, startup_release holds the settled start-up current to 1% of the reference, and the fault startup_disabled ties the start-up gate off.
     - Partly covered
     - The sizes file gives the predicted reference current at every corner, and tests/test_sizing_bias.py holds the tt_27 value to 15% of an ngspice operating point of the bias devices. The startup bench powers the bias cell from four supply waveforms and reads each 1 ms after its supply reaches vdd, and startup and startup_release are judged on the schematic at the 15 corners in every sign-off. In the sign-off of commit 5cf6a1a iref_ratio lies between 0.795 (ff_m40) and 1.250 (ss_125). The fault startup_disabled (tests/faults/startup_disabled.patch, the start-up gate on VSS) was caught: 18 of the 60 readings lie outside the row, at 2e-6 to 3e-5 of the predicted current, after the 10 us ramp at all ten corners at 27 C and below and after the 1 ms ramp at eight of them. Without the start-up device the beta multiplier leaves its zero-current state only through leakage, which at 125 C, and during the 100 ms ramp and the dip's slow recovery at every corner, is fast enough to start it before the reading, so the fault is caught only after the fast ramps. Part 4, the startup bench on the extracted bias cell, and the startup bench at 1.62 V in the crossings; not built yet.
   * - 5
     - A sampled row that names no corner runs at the first typical corner of the list, which was tt at -40 C.
     - major
     - tt_27 is the first corner of the specification, and every sampled row names it.
     - Not built yet
     - Part 3, a test that reads signoff's report and confirms that every sampled row ran at tt_27; not built yet. Until then the lock check keeps the specification that holds the fix.
   * - 6
     - A deck learns only the corner's models, temperature and supply, so a Verilog-A model with fixed parameters cannot follow ss or ff, and model_q would fail at the extremes or need a limit too loose to catch a factor of 2.
     - major
     - model_ceq and model_q are held at tt_27, and the specification gives that reason.
     - Not built yet
     - Part 5, the model bench, and one recorded run of it at ss_m40 and ff_125 whose spread the datasheet states; not built yet.
   * - 7
     - The first plan charged the gate lines' phase lag to Re(Y), but the N copy shares the lines, so a common lag only scales the series loss and its budget would have cost about 8 uA of diode current for nothing. The loss from the capacitance at N was missing.
     - major
     - The lag budget is gone, and Re(Y) = G w^2 C (C + Cn) Rs + gX with Cn budgeted at 0.5 pF (the architecture, section Budgets). The sizing's derivation gives w^2 C ((K + 1) C + K Cn) / Gm + gX, which differs from it by 1/G on the Cn term.
     - Partly covered
     - tests/test_sizing_derivation.py derives Y(s) and shows that 0.5 pF added at N raises Re(Y) at G = 64 and 10 kHz by about 0.025 uS and that halving or doubling the diode current moves Q by under 2%. Part 3, the same two cases on the ac bench at tt; not built yet.
   * - 8
     - Without a locked pending list a row once met could be added back to the list after a regression, and CI would end SIGNOFF OPEN with exit 0.
     - major
     - The pending list is locked with every row that may stand, so the project's list can only drop or narrow rows.
     - Covered
     - The lock check of every sign-off run. Run on a scratch copy at commit 843a1d1 with the row ``curmulti:drc`` added, ``signoff lock`` and ``signoff run signoff/curmulti.toml --only lock`` both fail (exit 1) with "fail pending: 1 pending rows are not on the locked list: curmulti:drc", and on the unmodified copy both pass (LOCK PASS, and lock 3 of 3 items).
   * - 9
     - The loop at N crosses over near 0.8 MHz, where the PMOS gate line of 65 units of 4/2 has its pole, and off units in triode lower that pole further at G = 8. The margin is about 50 degrees at G = 64 and 35 to 45 degrees at G = 8 and 125 C.
     - minor
     - The loop bench rebuilds the block from its extracted cells with a probe at N, and pm_g8 and pm_g64 hold at least 45 degrees at every corner.
     - Partly covered
     - tests/test_sizing_model.py computes the loop's phase margin at G = 8 and 64, and the loop bench judges pm_g8 and pm_g64 on the schematic cells at the 15 corners in every sign-off, through a Tian probe that tests/test_loop.py holds to two hand-calculated loops of ideal elements within 2 degrees. In the sign-off of commit bddcf5e the least margin is 83.4 degrees at G = 8 (ss_m40) and 83.8 degrees at G = 64 (sf_m40), with unity gain near 230 kHz. Part 3, a transient that steps the code from 0 to 7 and back, and Part 4, the loop bench on the extracted cells; not built yet.
   * - 10
     - At G = 8 Re(Y) is almost all gX, so a slip in its handling shows there first, yet Q was cross-checked at G = 64 only.
     - minor
     - xcheck_q_g8 to xcheck_q_g64 cover every octave code.
     - Partly covered
     - The sine bench judges xcheck_q_g8 to xcheck_q_g64 on the schematic at the 15 corners in every sign-off. tests/test_sine.py feeds its post a transient whose Re(Y) has the wrong sign, which reads about 200% against the limit of 20%, and holds it to an admittance of Q = 16 within 0.1% at every code. Part 4, the rows on the extracted netlist; not built yet.
   * - 11
     - With 1 pF at X the mean ratio 16/8 is 1.941 with a 3 sigma of 0.027 for 4/2 units, which leaves 1.915 against the 1.9 of the 3-sigma row, and units of 2 um2 bring it to 1.886.
     - minor
     - Cp is budgeted at 0.6 pF and the unit gate area at 8 um2 or more.
     - Partly covered
     - tests/test_sizing_model.py judges the Cp estimate and the unit gate area, with every other budget, from the sizes file. The ac bench runs the 40 samples of each ratio at tt_27 for the rows ratio_*_mc and ratio_*_3sigma, and prints the fitted Cp at every corner. tests/test_core_benches.py runs the ac bench at tt_27 with 1 pF added at X and holds the shift of ratio_16_8 to -2.9% within 0.3% (it read -2.87%). The 500 samples of `make mc` at commit b6a8bad (doc/mc.md) put the mean less 3 sigma of ratio 16/8 at 1.958, of 32/16 at 1.974 and of 64/32 at 1.984, against 1.9. The same rows on the extracted netlist come in Part 4; not built yet.
   * - 12
     - If the pair's branch currents fed the mirror diodes at the unit current, 0.4 Vpp would drive them to cut-off (THD about -27 dB) with the resistor intact, and degeneration_short could catch nothing.
     - minor
     - The gm_cell's branch currents are set by its linearity and scaled down to the unit current by the mirror ratio, and the gm bench drives 0.2 Vpp.
     - Partly covered
     - tests/test_sizing_model.py judges the gm_cell's branch current times R, at least 0.1 V at every corner, from the sizes file. The gm bench drives the gm_cell with 0.2 Vpp differential from the bias cell's own bias at the 15 corners in every sign-off, prints the peak modulation of each branch, and prints gm_thd_db as failed when a branch reaches 1. In the sign-off of commit 5cf6a1a gm_thd is at most -53.67 dB (ss_m40) and the largest modulation 0.793 (sf_m40, side A). The fault degeneration_short (tests/faults/degeneration_short.patch) was caught at all 15 corners: a branch reaches cut-off (modulation 1.000 to 1.016) with the THD at -7.47 to -7.71 dB, so gm_thd is printed as failed with both figures in its reason. Part 4, the fault in the layout; not built yet.
   * - 13
     - N moves only about 2.5 mV, so the bank sets the terminal's THD (near -55 dB) whether or not the pair is degenerated.
     - minor
     - degeneration_short is aimed at gm_thd, which drives the transconductor over its rated input.
     - Partly covered
     - The fault degeneration_short fails gm_thd in every sign-off (row 12). Its patch was run once against the thd rows, with `signoff sim signoff/curmulti.toml sine --schematic` at the 15 corners on a clone of commit 1c6cf39 with tests/faults/degeneration_short.patch applied. The short does not leave the terminal's THD to the bank as this case expected. It makes X unstable (the same patch as degeneration_short_xdrive, row 19), and the current into X swings far from a sine, so thd_g8 read -27.1 to -1.9 dB at all 15 corners and each of thd_g16 to thd_g64 missed -40 dB at 14 or 15 of them (thd_g64 -54.8 dB at best). The xcheck rows missed too, with Q from the transient of the wrong sign at some codes. The fault is not a [[fault]] entry against the thd rows, so no sign-off repeats this run. Part 4, the fault in the layout; not built yet.
   * - 14
     - LVS merges parallel devices and accepts 1% in W, and one finger of a merged group of 32 units is under 1%.
     - minor
     - mirror_finger_open cuts one finger's drain strap, so the finger stays a device on a net of its own.
     - Not built yet
     - Part 4, the fault mirror_finger_open; not built yet.
   * - 15
     - The phase slope of the impedance at X gives no value at G = 8, where the phase never crosses zero, and reads 0.43 where the damping is 0.35, so a ringing design passes. ngspice's pole-zero analysis is unreliable on a large extracted netlist, and a current step first shows only the bare C.
     - major
     - The xdrive bench writes the impedance at X from 10 kHz to 1 GHz, and a post script fits a rational function to it and prints the least damping ratio of its poles from 10 kHz to 300 MHz (S14).
     - Partly covered
     - tests/test_xdrive.py holds the fit to impedance tables of the behavioural model in tests/cases, written by tests/cases/xdrive_tables.py: a 10 MHz second pole whose least damping is 0.35 (at G = 32, since G = 64 gives 0.15 there), the compensated G = 8 case at 0.53, and a right-half-plane case, each read within 0.03 of its exact value, and a pair of resonances read in both orders. tests/test_stability.py compares the xdrive and loop benches at tt_27 and G = 64 on the schematic, and doc/stability.md records it. Part 4, the xdrive rows on the extracted netlist; not built yet.
   * - 16
     - signoff renumbers extracted devices and flattens the bias cell, so neither a device current nor a series source inside it can be reached, and the start-up branch reaches no port.
     - major
     - The start-up branch has a supply pin of its own on the bias cell, joined to the rail at the top, and the reference is read through the bias cell's supply current. The fault startup_stuck_on ties the start-up gate on and must fail startup_release.
     - Partly covered
     - The start-up device MST feeds the NMOS reference line from VDDS, so every current of the start-up branch passes that pin, and tests/test_schematics.py checks MST's nets. The startup bench reads the reference through the bias cell's VDD pin and the start-up current through VDDS, with an ammeter between each copy's supply and its VDDS pin, and tests/test_startup.py runs the bench's own deck on an ideal bias cell of known pin currents (0.9 and 0.002 read exactly, and the pins swapped fail). In the sign-off of commit 5cf6a1a startup_release is at most 0.548% (fs_m40), and the fault startup_stuck_on (MST's gate on VDDS) was caught at all 15 corners at 105 to 176%. Part 4, the startup bench on the extracted bias cell and both faults in the layout; not built yet.
   * - 17
     - The loop bench held the gm_cell, mirror_bank, bias and MIM, but no cell held the compensation branch at N. At G = 8 and 125 C that gives 40 degrees instead of 70, so a good design would fail pm_g8.
     - major
     - The cap_array cell holds the MIM array and the compensation branch (ports X, N and VSS), and the mirror_bank's N copy has a port of its own, so the probe sits at a cell boundary.
     - Partly covered
     - The loop bench holds cap_array, gm_cell, mirror_bank and bias as the top joins them, with the probe between the N copy's port and N, and judges pm_g8 and pm_g64 on the schematic cells at the 15 corners. tests/test_stability.py matches its closed-loop poles with the poles of the xdrive bench's admittance at tt_27. Part 4, the loop bench on the extracted cells, and one reading of the same poles from the ac sweep of the extracted top; not built yet.
   * - 18
     - The sine deck compared its transient with its own AC point, so a slip confined to the ac deck (a sweep read at 20 kHz, which gives q_g64 = 16 instead of 28) passed every row.
     - major
     - The ac and sine decks include one shared file that measures C_eq and Q at 10 kHz.
     - Partly covered
     - The ac and sine decks write the admittance at 10 kHz through one include, xschem/tb/admittance.spice, and both posts read it through curmulti/measure/admittance.py, which tests/test_measure.py holds to 128 pF in series with 10 kOhm within 1% and refuses with the current's sense reversed. tests/faults/admittance_real_doubled.patch doubles Re(Y) in the include. tests/test_sine.py applies it to a copy of the includes and runs the built sine deck on an ideal 16 pF top of Q = 16, where every xcheck_q reading becomes 100% against the limit of 20%. The patch is a test of its own, not a [[fault]] of the sign-off, because a fault entry would run the sine bench at 15 more corners (its 15 runs took 798 s in the CI run of commit 29ae949, about 400 s of the sign-off on two cores). Part 4, the rows on the extracted netlist; not built yet.
   * - 19
     - A square-law pair at 0.2 V overdrive without degeneration gives about -42 dB at 0.1 V peak, which passes gm_thd.
     - minor
     - The pair runs near weak inversion, so without its resistor its linear range is far below 0.1 V. The same patch is planted again as degeneration_short_xdrive, aimed at xdrive_g64, though a well-damped design may leave it a listed miss (S3).
     - Partly covered
     - The fault degeneration_short_xdrive (tests/faults/degeneration_short_xdrive.patch, joining the follower sources in the gm_cell schematic) is planted in every sign-off and must fail xdrive_g64 on the schematic. In the sign-off of commit bddcf5e it was caught at all 15 corners, with xdrive_g64 at -0.389 to -0.361, so the short makes X unstable and S3's listed miss did not arise. The same patch is planted as degeneration_short against gm_cell and was caught at all 15 corners in the sign-off of commit 5cf6a1a, with the THD at -7.5 to -7.7 dB and a branch at cut-off (finding 12). Part 4, both faults in the layout; not built yet.
   * - 20
     - A 1 sigma of 2.3 uA gives mean +-3 sigma of +-6.9 uA against the +-2 uA of ix_g64_3sigma. A bench that prints amperes reads +-6.9e-6, inside the row, because signoff does not check units.
     - minor
     - ix_g64_3sigma stays a stretch row and prints as unmet until the unit current or area brings it in. The comparison with the hand formula reads the current in uA.
     - Partly covered
     - tests/test_sizing_mismatch.py gives the sigma in uA. curmulti/measure/predictions.py compares the 40-sample sigma of the dc bench with the formula and refuses a sigma over a factor of 2 away, and tests/test_measure.py feeds it the figure in amperes, which fails. The comparison on the simulated samples runs only when doc/core_figures.md is rewritten, not in CI.
   * - S1
     - A start-up gate coupled to VDD through 1 pF fires on the 10 us and 1 ms ramps and passes both start-up rows and both start-up faults. On a 100 ms ramp its coupling current falls to 18 pA, which leakage absorbs when hot, and the reference can stay at zero current.
     - major
     - The startup bench also ramps VDD in 100 ms and dips it to 0.5 V with a slow recovery, and every waveform is held to startup and startup_release at every corner.
     - Partly covered
     - The startup bench ramps VDD in 10 us, 1 ms and 100 ms and dips it from vdd to 0.5 V for 1 ms with a 10 ms recovery, all four copies of the bias cell in one run a corner, and every waveform is held to startup and startup_release at the 15 corners in every sign-off. The start-up is held on by a DC trickle, never coupled from the ramp. In the sign-off of commit 5cf6a1a every waveform gives the same figures within 0.0001 at each corner, iref_ratio after the 100 ms ramp at 125 C is 1.214 (ff_125) to 1.250 (ss_125), and release_ratio is at most 0.548%. Part 4, the bench on the extracted bias cell; not built yet.
   * - S2
     - Scaled by the mirror ratio, a degenerated pair gives 2*I_u/(I_b*R + 2*n*U_T) whatever its branch current, and at I_b*R = 0.07 V it fails gm_thd (-37.6 dB). So Gm at 1 uA units is about 9 uS, not 10 to 15 uS, and the typical Q at G = 64 with Cn = 5 pF falls to about 16.
     - major
     - The budget row for Rs states the bound (the architecture, section Budgets), and each input device of the gm_cell sits in a flipped voltage follower with R between the two, which removes the 2*n*U_T term. The sizing states the chosen Gm and the Q at the worst corner with its margin.
     - Partly covered
     - tests/test_sizing_model.py judges Re(Y), Q and the gm_cell's branch current times R from the sizes file. The ac bench judges q_g64 on the schematic at every corner (least 14.9 at ff_m40, doc/core_figures.md). Part 3, the gm bench; not built yet.
   * - S3
     - With Gm = 9 uS, Rn = 10 kOhm and Cn = 5 pF, the least damping at G = 64 is 0.62 with the gate-line pole at 1 to 2 MHz but 0.33 at 5 MHz, where the diodes put it, and 0.23 with the second pole at 20 MHz, failing xdrive_g64. Cn also cuts Q at G = 64 from 37 to 16.
     - major
     - A plain capacitor on each gate line sets its pole, and the sizing chooses Cn, Rn and that pole over a spread of Gm, of the poles and of the capacitance at X. The damping is never weakened to catch degeneration_short_xdrive, which may become a listed miss.
     - Partly covered
     - tests/test_sizing_model.py checks the damping over the spread of Gm, the gate-line pole, the copy path's second pole and the capacitance at X. The xdrive and loop benches judge the damping and the phase margin on the schematic at every corner, and degeneration_short_xdrive is planted in every sign-off. Part 4, both benches on the extracted cells; not built yet.
   * - S4
     - A capacitor with a series resistor on a gate line gives two poles whose product is the zero times the line's own pole. With the lines' poles at 3.9 and 5.4 MHz, a 1 MHz pole and a 3 MHz zero put the other pole at 11.7 and 16.2 MHz, and the least damping at G = 64 is 0.10 to 0.15, failing xdrive_g64.
     - major
     - The lead-lag is dropped, and each gate-line pole is set by a plain capacitor with the R-C branch at N (S3).
     - Partly covered
     - tests/test_sizing_model.py shows the lead-lag on a gate line failing, and the xdrive bench judges the chosen compensation, which has no lead-lag, on the schematic at every corner. Part 4, the xdrive bench on the extracted netlist; not built yet.
   * - S5
     - Under the constant-gm reference I_b*R scales with absolute temperature, so 0.10 V at 27 C becomes 0.078 V at -40 C, and the NMOS 20/1 pair then gives -38.2 to -38.3 dB at all five -40 C corners, failing gm_thd.
     - major
     - I_b*R is sized to at least 0.10 V at -40 C (about 0.13 V at 27 C), and the lower Gm, about 8.2 uS at 1 uA units, is carried into the Q and damping budgets.
     - Partly covered
     - tests/test_sizing_model.py judges the product at every corner from the sizes file, and the sizing report gives it and the headroom table at the 15 corners and the crossings. The gm bench takes its bias from the bias cell, so the product follows the reference. In the sign-off of commit 5cf6a1a gm_thd at the five -40 C corners is -53.67 (ss), -53.92 (fs), -53.98 (tt), -53.99 (sf) and -54.27 dB (ff), the worst of all corners, and -58.48 dB or better at 125 C. Part 4, the gm bench on the extracted gm_cell; not built yet.
   * - S6
     - N has no DC path but the loop, and one mismatch sample of a transistor-level model settled with N at 0.4 mV, a negative C_eq at every code and 89 uA into X at G = 64, yet the run ended without an error. Every figure read at such a point is wrong, and the xdrive bench would read a damping of 1 and pass.
     - major
     - Every deck that reads the core (dc, ac, sine, xdrive, loop, model) prints abs(V(N) - VREF) for each code, and a reading is failed where that exceeds 0.2 V, a node lies more than 10 mV outside the rails or a guard line is missing. N and VREF carry text labels in the top layout, and the follower's current sources are PMOS devices.
     - Partly covered
     - xschem/tb/guard.spice runs after every operating point of the dc, ac, sine, xdrive and loop benches, and their post scripts print a figure of a code only when its guard passes. tests/test_measure.py holds the guard to its cases: N 0.21 V above and below VREF and N at VSS fail, N 0.19 V either side reads, a node 11 mV past either rail fails, and a missing or disagreeing guard line fails. tests/test_sine.py fails a sine code without its guard line. The model bench must include it too, and Part 4 confirms the labels in the layout; not built yet.
   * - S7
     - A follower's shunt device carries its branch current less the current through R, so the branch current times R must exceed the 0.1 V peak input. Under the constant-gm reference it falls to 0.093 V at -40 C at 5 uA a side and 24 kOhm, a shunt cuts off near each peak and gm_thd fails, which a gm bench on a fixed bias would hide.
     - major
     - The product is sized to at least 0.1 V at -40 C, which 24 kOhm at 5.8 uA a side meets (0.108 V) and 20 kOhm does not, and the gm bench takes the gm_cell's bias from the bias cell.
     - Partly covered
     - tests/test_sizing_model.py judges the product at every corner from the sizes file. The gm bench biases the gm_cell from the bias cell and prints each branch's peak modulation, which is 0.1 V over the branch current times the resistance that the input sees. In the sign-off of commit 5cf6a1a the modulation at the -40 C corners is 0.785 to 0.793, so that product is 0.126 to 0.127 V. The branch current at rest (the current of the shunt's 1:1 output copy) times R (five segments of the passive table's res_high_po) is 0.115 to 0.116 V there, the sizing's 0.108 V being the reference current times R. Part 4, the gm bench on the extracted gm_cell; not built yet.
   * - S8
     - The transistor-level figures were first quoted with 0.2 pF at X and 0.1 pF at N. At the budgeted parasitics the configuration with 6 pF on the gate lines and Cn = 3 pF falls to a least damping of 0.33 at sf, 125 C and G = 64, failing xdrive_g64.
     - major
     - The architecture quotes only the configuration with 8 pF on the gate lines and Cn = 5 pF at the budgeted parasitics, and states the failure of the other (the architecture, section Principle).
     - Partly covered
     - tests/test_sizing_model.py checks the damping with the capacitance at X over its spread, and the xdrive bench judges it on the schematic at every corner. Part 4, the xdrive bench on the extracted netlist; not built yet.
   * - S9
     - The generators took 100 um as the models' largest length and drew L = 50 um, which passes DRC and LVS, but the kit's models find no bin from L = 20.205 um up, so every bench of such a device fails. W = 0.42 um with L = 20 um loads but fails BSIM4's parameter check at the ss corners.
     - major
     - The generators' length limit is 20.2 um, the last bin that the models load, and the device table confirms that every chosen W and L simulates at the 15 corners and the crossings.
     - Covered
     - tests/test_sizes.py refuses a longer device, and tests/test_models.py loads nfet_01v8 and pfet_01v8 at 20.2 um and shows the next 5 nm step failing. tests/test_device_table.py shows the load check failing the 0.42/20 um device at the ss corners, and tests/test_sizing_model.py confirms that the committed load check passes every chosen size at every corner and crossing.
   * - S10
     - A start-up that keeps a trickle of eight 0.5/20 PMOS devices in series on its own pin gives, against a 7 to 11 uA reference, a release ratio of 1.08% at ff, -40 C and 1.06% at fs, -40 C, failing startup_release.
     - major
     - The trickle is sized at the -40 C corners with margin. Sixteen such devices give 0.33 to 0.53% against the design review's reference. The sizing's reference is lower (about 4.2 uA at -40 C), so the sizes file doubles the stack to 32 devices, a hand scaling of the study that only the startup bench can confirm.
     - Partly covered
     - startup_release of the startup bench at the 15 corners in every sign-off. In the sign-off of commit 5cf6a1a the 32-device trickle gives 0.273% (ss_125) to 0.548% (fs_m40), highest at the -40 C corners (0.422 to 0.548%). The ratio is the VDDS current over the reference current, a quarter of the bias cell's VDD current (four branches of the reference pass that pin). Part 4, the same on the extracted bias cell; not built yet.
   * - S11
     - The netlist that the sign-off read for each cell was xschem's LVS form, which leaves out ad, as, pd and ps of every MOS device, so every row judged on the schematic ran without junction capacitance. At tt, 27 C the full bench netlist gave ratio_16_8 = 1.9785 and the sign-off 1.9873, and the fitted Cp fell from 0.35 to 0.21 pF.
     - major
     - The netlister writes xschem's normal form, which keeps the diffusion areas. Netgen's setup for the kit deletes ad, as, pd and ps (with mult, nf, nrd, nrs, sa, sb and sd) before it compares MOS devices, so LVS still compares only W and L. The block layouts are not drawn yet, so no block LVS has run on this form.
     - Covered
     - tests/test_schematics.py checks that every MOS line of every block netlist and of build/netlist/curmulti.spice has ad, as, pd and ps, and tests/test_core_benches.py compares ratio_16_8 at tt, 27 C from ``signoff sim`` on the schematic with the full bench netlist, within 0.1%. At commit 78c5c59 both read 1.97852, and the core figures give Cp = 0.339 pF.
   * - S12
     - On the schematic the least damped mode at X under current drive is each flipped voltage follower's own loop near 260 MHz, damped 0.45 to 0.52 over the 15 corners. 25 fF on each follower source (SA, SB) drops it to 0.36 at fs, -40 C and G = 64, and 50 fF to 0.31, both under the 0.4 of the xdrive rows, and a common-centroid layout can add that much.
     - major
     - A MIM capacitor of 170 fF from each follower's drain to VSS (CDA and CDB, one 9.055 um square unit each) makes the drain the loop's dominant pole. The sizing solves the followers as a nodal network with the VREF branch and the core's nodes X and N, with each device's gm, gmb, gds, intrinsic charge and junctions, and takes the least capacitor on a 10 fF step that damps every follower mode to 0.7 with 50 fF on each source at every corner and crossing (0.711 at ss_m40_rclow). The compensation search then picked 6 pF at N and gate-line capacitors of 2.5 and 5 pF. The layout keeps the source nodes short.
     - Partly covered
     - tests/test_follower.py runs the xdrive bench on a copy whose gm_cell holds 50 fF on each follower source. At fs_m40 the least damping is 0.571 to 0.715 over the octave codes, against 0.304 to 0.306 in one run of the same case without the drain capacitors. At tt_27 the fit finds the follower's mode at 97.0 to 98.7 MHz, damped 0.757 to 0.766, against the sizing's 98.4 MHz and 0.763. tests/test_sizing_follower.py holds the capacitor at the target with one step less under it, and the model's charge shares against an ngspice operating point at tt_27. In the sign-off of the design of commit cb92179 on the schematic, the least damping at X is 0.560 (ss_m40, G = 16, the gate-line mode), against 0.458 (fs_m40, G = 8, the follower's mode) at commit 49a965b. Part 4, the xdrive rows on the extracted block; not built yet.
   * - S13
     - The loop post took the loop's sense from its phase at 1 kHz, modulo 360 degrees. T = -1e4 / (1 + jf/100 Hz)^3, a loop of the wrong sense, read as a 98 degree margin, and the loop of the right sense with the same poles, which is unstable, was refused as one of the wrong sense. The design's loop lies at -88 degrees at 1 kHz, where neither sense can be told.
     - major
     - The probe sweeps from 1 Hz, far under the loop's first pole (35 to 50 Hz). The post takes the sense from the phase there, and fails a first point within 15 degrees of 180 (the wrong sense) or more than 15 degrees from both 0 and 180 (a sense that cannot be told). The margin is read from the phase unwrapped from that point, so an unstable loop reads a negative margin.
     - Partly covered
     - tests/test_loop.py holds loops of one to four real poles at 100 Hz on a grid from 1 Hz. The right sense reads the hand margin (90.006, 1.146, -82.016 and -157.040 degrees) and the wrong sense fails. The three-pole loop on a grid from 1 kHz fails in both senses, where the code of commit 6f0b04e read the wrong sense as 97.98 degrees and refused the right one. First points 14.9 and 15.1 degrees from 0 and from 180 fall either side of the limit. In the sign-off of commit 49a965b the phase at 1 Hz is -1.12 to -1.71 degrees at every corner. Part 4, the loop bench on the extracted cells; not built yet.
   * - S14
     - With the xdrive band widened to 3 GHz, fits of the same tables need one to three more poles, and some come out as complex pairs near 400 to 500 MHz of arbitrary damping whose frequency moves with the band. At ss, 125 C and G = 32, with 100 fF on the followers' drains, the printed least damping fell from 0.605 to 0.543 on such a pair.
     - major
     - The bench sweeps to 1 GHz and the judged band stays 10 kHz to 300 MHz, so a mode near 300 MHz is fixed by the points above it. A pole is judged only where a second fit, of the table cut at 600 MHz, holds a pole within 2% in frequency and 0.02 in damping of it. A fit with one more pole was tried as the second fit and kept the spare pairs of the cluttered test case in place.
     - Partly covered
     - tests/test_xdrive.py holds a behavioural table with a mode damped 0.3 at 250 MHz, read as 0.300, and the behavioural cases that passed before, read at their exact dampings. The cluttered table holds a 2 MHz mode damped 0.7 behind forty seeded pole and zero pairs. At three seeds the fit over the whole table adds a pair (0.640, 0.684 and 0.618) that the second fit does not find, and the post lists it and reads 0.700, where the code of commit 6f0b04e read the pair. At seed 11 both fits find a pair damped 0.682 and the post reads it, a listed miss. The confirmation limits are held just inside and just past 2% and 0.02 either way. In the sign-off of commit 49a965b every pole that the second fit does not find is damped 0.899 or more. Part 4, the xdrive rows on the extracted netlist; not built yet.
   * - S15
     - Two comparisons of tests/test_stability.py at tt_27 and G = 64 fail since the drain capacitors and the new compensation. The closed-loop impedance at N has a real pole at 19.94 MHz where the admittance at X has one at 24.83 MHz, and a pair at 38.41 MHz (0.990), which a zero at N cancels, against 37.29 MHz (0.943). The sizing's model puts the resonance at X at 6.48 MHz (0.669) and the schematic at 8.01 MHz (0.722).
     - minor
     - None yet. Direct ac runs of the top at tt_27 and G = 64 with X held by a voltage source give the same poles as each bench, 19.93 MHz in the impedance at N and 7.45 and 25.5 MHz, with no pole near 20 MHz, in the admittance at X, so the two benches read the circuit alike and the two transfer functions place the real poles of this band differently. The sizing's gate lines agree with an ngspice operating point within 4% in gm and 1% in gate capacitance, and its copy path takes one real second pole at 53.7 MHz where the schematic's copy path shows a pair at 37.1 MHz (0.938), the VREF branch's mode.
     - Open
     - Both comparisons are listed misses (strict xfail) in tests/test_stability.py, and doc/stability.md names the pairs outside the limits. The phase margin at N still agrees with the sizing within 5 degrees (84.7 against 84.4 degrees).

Repairs to the stability readers
--------------------------------

Besides S13 and S14, the readers of the xdrive and loop benches had four weaknesses, each now held by a test. The column Commit 6f0b04e gives what the same test did on the code before the repair.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Item
     - Test
     - Commit 6f0b04e
   * - The DC current into X lifted X by up to 0.30 V through the xdrive bench's 1 MOhm (1.134 V at tt_27, G = 64), away from vdd/2, where the margin check judges the devices. The deck now moves its DC source three times at each code, and the post refuses a point with X more than 10 mV from vdd/2.
     - tests/test_xdrive.py reads the bench's operating point at tt_27 and holds X within 10 mV of vdd/2 at every octave code, and run folders with X 9.9 mV off pass and 10.1 mV off fail, either side, as does one without the node x.
     - X at 1.204 V (sf_125, G = 64) in the bench's run at every corner
   * - The vector fit's starting poles had no test of their own.
     - starting_poles(1e3, 1e5, 4) gives -10 +- j1000 and -1000 +- j100000 times 2 pi, closed under conjugation, and an odd order adds one real pole. Starting poles of twice the frequency, and poles not in conjugate pairs, each fail it.
     - Passed (the code was right)
   * - The split of fitted poles took a pole such as -1+2j with -1-3j as a conjugate pair.
     - Each upper pole must meet its own conjugate within 1e-9 of its size. A lower imaginary part off, a lower real part off and a second pair off are refused, and pairs with a real pole, or shuffled, are kept.
     - The three mismatched sets were taken as pairs
   * - The 30 MHz limit of the stability comparison was held only by the test on the simulated benches.
     - tests/test_stability.py gives closed-loop poles of 1, 40 and 280 MHz (damping 1, 1 and 0.48) and finds two compared pairs, at 1 and 280 MHz.
     - Passed (the code was right)
   * - The block sheets imported the top's node names from the guard, so the design imported a bench reader.
     - The names N and VREF of the bench's top instance are defined with the bench sheets, and tests/test_schematics.py fails any import of curmulti.measure or curmulti.checks in curmulti/blocks, curmulti/primitives or curmulti/sizing.
     - Failed on curmulti/blocks/sheets.py

Repairs to the documents
------------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Now
   * - The Ports section called X a capacitor to VSS alone, and gave neither the level and DC impedance that X needs nor the code of each G.
     - It states all three, from ngspice runs at commit f60ac8c outside the sign-off.
