# Stability at the typical corner

This page is generated; do not edit it. `python3 -m curmulti.measure.stability` made it at commit 49a965b from `signoff sim` runs of the xdrive and loop benches at tt_27 on the schematic, G = 64, and from the sizing's small-signal model at the same corner.

With X held, the closed-loop poles of the loop at N are also poles of the admittance at X. The loop bench gives them as the poles of the impedance at the probe's joined node, solved from its two runs, and the xdrive bench as the poles of its impedance table turned into the block's admittance (1/Z less the 1 MOhm). Each table is fitted as the xdrive post fits it: the vector fit of least order within a relative error of 1e-06 from 10 kHz to 1 GHz, with the poles from 10 kHz to 300 MHz judged where a fit of the table cut at 600 MHz finds them too.

| Closed-loop pole (loop bench) | Admittance pole (xdrive bench) | Frequency | Damping |
|---|---|---|---|
| 0.2666 MHz (1.000) | 0.2666 MHz (1.000) | +0.00% | +0.000 |
| 1.441 MHz (1.000) | 1.441 MHz (1.000) | +0.00% | +0.000 |
| 19.29 MHz (1.000) | 19.14 MHz (1.000) | -0.80% | +0.000 |
| 287.1 MHz (0.490) | 286.8 MHz (0.488) | -0.09% | -0.002 |

A pair passes within 2% in frequency and 0.02 in damping; the poles under 30 MHz and the least damped one are compared. The real poles above that lie in pole and zero pairs that the two fits place differently.

## Against the sizing

| Figure | Sizing | Schematic |
|---|---|---|
| Resonance at X, G = 64 | 5.509 MHz (0.702) | 5.427 MHz (0.720) |
| Least damping at X, G = 64 | 0.702 | 0.484 at 284.8 MHz |
| Phase margin at N, G = 64 | 83.2 deg | 84.0 deg |
| Copy path's second pole | 123.1 MHz | 147.5 MHz (0.960) |

The least damped mode of the schematic lies near the top of the band, and the sizing's model, which holds C, Cn, Cp, the branch at N, the two gate lines and one second pole, has no such mode. The resonance row sets the model's least damped pole beside the schematic's pole nearest to it.

The copy path is the transfer from N to the N copy's current (-y12 of the probe's two-port), fitted within 0.0001. Its first pole is the gate lines'. The second pole is the next one that no zero within 10% cancels.

| Copy path poles in the band | Zeros |
|---|---|
| 1.64 MHz (1.000), 6.825 MHz (1.000), 32.8 MHz (1.000), 147.5 MHz (0.960), 278 MHz (0.494) | 6.866 MHz (1.000), 176.4 MHz (-1.000), 252.2 MHz (0.382), 1125 MHz (-1.000), 6210 MHz (1.000) |
