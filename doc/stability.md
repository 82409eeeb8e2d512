# Stability at the typical corner

This page is generated; do not edit it. `python3 -m curmulti.measure.stability` made it at commit b683e5a from `signoff sim` runs of the xdrive and loop benches at tt_27 on the schematic, G = 64, and from the sizing's small-signal model at the same corner.

With X held, the closed-loop poles of the loop at N are also poles of the admittance at X. The loop bench gives them as the poles of the impedance at the probe's joined node, solved from its two runs, and the xdrive bench as the poles of its impedance table turned into the block's admittance (1/Z less the 1 MOhm). Each table is fitted as the xdrive post fits it: the vector fit of least order within a relative error of 1e-06 from 10 kHz to 1 GHz, with the poles from 10 kHz to 300 MHz judged where a fit of the table cut at 600 MHz finds them too.

| Closed-loop pole (loop bench) | Admittance pole (xdrive bench) | Frequency | Damping |
|---|---|---|---|
| 0.296 MHz (1.000) | 0.296 MHz (1.000) | +0.00% | +0.000 |
| 1.862 MHz (1.000) | 1.86 MHz (1.000) | -0.07% | +0.000 |
| 19.94 MHz (1.000) | 24.83 MHz (1.000) | +24.51% | +0.000 |
| 38.41 MHz (0.990) | 37.29 MHz (0.943) | -2.91% | -0.047 |

A pair passes within 2% in frequency and 0.02 in damping; the poles under 30 MHz and the least damped one are compared. The real poles above that lie in pole and zero pairs that the two fits place differently.

Outside these limits: 19.94 MHz (1.000) against 24.83 MHz (1.000), 38.41 MHz (0.990) against 37.29 MHz (0.943). tests/test_stability.py lists the comparison as a miss.

## Against the sizing

| Figure | Sizing | Schematic |
|---|---|---|
| Resonance at X, G = 64 | 6.482 MHz (0.669) | 8.01 MHz (0.722) |
| Least damping at X, G = 64 | 0.669 | 0.722 at 8.01 MHz |
| Phase margin at N, G = 64 | 84.7 deg | 84.4 deg |
| Copy path's second pole | 53.67 MHz | 37.07 MHz (0.938) |

The least damped mode of the schematic is the resonance at X, the mode that the sizing's model also holds. The resonance row sets the model's least damped pole beside the schematic's pole nearest to it.

The copy path is the transfer from N to the N copy's current (-y12 of the probe's two-port), fitted within 0.0001. Its first pole is the gate lines'. The second pole is the next one that no zero within 10% cancels.

| Copy path poles in the band | Zeros |
|---|---|
| 2.086 MHz (1.000), 7.999 MHz (0.889), 37.07 MHz (0.938), 150.7 MHz (1.000), 284.2 MHz (0.943) | 8.029 MHz (0.888), 43.96 MHz (1.000), 267 MHz (0.777), 604.4 MHz (-1.000) |
