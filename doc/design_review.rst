Design review of curmulti
=========================

This table keeps each fault found by reading the design, with its failing case, its fix and the test or run that covers it. The twenty findings of the first design review are entered with the hand sizing, where their fixes are first computed, and signoff/pending keeps that part open until then.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 12 24

   * - No.
     - Failing case
     - Fix
     - Status
     - Covered by
   * - S1
     - A start-up gate coupled to VDD through a small capacitor and pulled low by the running reference fires on the 10 us and 1 ms ramps and then releases, so it passes both start-up rows and both start-up faults. On a 100 ms ramp its coupling current falls to about 18 pA, which pull-down leakage can absorb when hot, and the reference can stay at zero current. Nothing limits the supply ramp time.
     - The startup bench also ramps VDD in 100 ms, and dips VDD to 0.5 V with a slow recovery. Each of these is held to the startup and startup_release limits at every corner, like the two existing ramps.
     - Not built yet
     - The startup bench, when it is written. Its pending row names the four supply waveforms.
