# Stability at the typical corner

This page is generated; do not edit it. `python3 -m curmulti.measure.stability` made it at commit 59cc0f2 from `signoff sim` runs of the xdrive and loop benches at tt_27 on the schematic, G = 64, and from the sizing's small-signal model at the same corner.

With X held, the closed-loop poles of the loop at N are also poles of the admittance at X. The loop bench gives them as the poles of the impedance at the probe's joined node, solved from its two runs, and the xdrive bench as the poles of its impedance table turned into the block's admittance (1/Z less the 1 MOhm). Each fit is the vector fit of least order within a relative error of 1e-06, judged from 10 kHz to 300 MHz.

| Closed-loop pole (loop bench) | Admittance pole (xdrive bench) | Frequency | Damping |
|---|---|---|---|
| 0.2666 MHz (1.000) | 0.2666 MHz (1.000) | -0.00% | +0.000 |
| 1.441 MHz (1.000) | 1.442 MHz (1.000) | +0.03% | +0.000 |
| 19.29 MHz (1.000) | 19.16 MHz (1.000) | -0.68% | +0.000 |
| 287.5 MHz (0.486) | 288.1 MHz (0.478) | +0.21% | -0.008 |

A pair passes within 2% in frequency and 0.02 in damping; the poles under 30 MHz and the least damped one are compared. The real poles above that lie in pole and zero pairs that the two fits place differently.

## Against the sizing

| Figure | Sizing | Schematic |
|---|---|---|
| Resonance at X, G = 64 | 5.509 MHz (0.702) | 5.431 MHz (0.720) |
| Least damping at X, G = 64 | 0.702 | 0.480 at 285.9 MHz |
| Phase margin at N, G = 64 | 83.2 deg | 84.0 deg |
| Copy path's second pole | 123.1 MHz | 147.6 MHz (0.960) |

The least damped mode of the schematic lies near the top of the band, and the sizing's model, which holds C, Cn, Cp, the branch at N, the two gate lines and one second pole, has no such mode. The resonance row sets the model's least damped pole beside the schematic's pole nearest to it.

The copy path is the transfer from N to the N copy's current (-y12 of the probe's two-port), fitted within 0.0001. Its first pole is the gate lines'. The second pole is the next one that no zero within 10% cancels.

| Copy path poles in the band | Zeros |
|---|---|
| 1.64 MHz (1.000), 6.798 MHz (1.000), 32.83 MHz (1.000), 147.6 MHz (0.960), 278 MHz (0.494) | 6.839 MHz (1.000), 31.55 MHz (1.000), 252.2 MHz (0.382), 519.5 MHz (-1.000), 5690 MHz (1.000) |
