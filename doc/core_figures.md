# Core figures against the sizing

This table is generated; do not edit it. It sets the sizing's predictions from the sizes file beside the schematic's figures at tt_27, as the dc, ac and gm benches print them. It was made at commit 3925b46 by `python3 -m curmulti.measure.predictions`, which runs `signoff sim` on the three benches at tt_27 on the schematic, and the dc bench again over 40 mismatch samples for the spread of ix.

The prediction of Cp holds the layout's wiring budget, which the schematic does not have, and the sizing predicts no systematic ix, only its spread from mismatch.

| Figure | Unit | Sizing | Schematic | Difference |
|---|---|---|---|---|
| Iq, G = 64 | uA | 112.5 | 115.4 | +2.5% |
| Gm of the gm_cell, outputs at VREF | uS | 65.79 | 66.84 | +1.6% |
| C_eq, G = 8 | pF | 16.58 | 16.25 | -2.0% |
| C_eq, G = 16 | pF | 32.55 | 32.16 | -1.2% |
| C_eq, G = 24 | pF | 48.53 | 48.07 | -0.9% |
| C_eq, G = 32 | pF | 64.5 | 63.97 | -0.8% |
| C_eq, G = 40 | pF | 80.47 | 79.9 | -0.7% |
| C_eq, G = 48 | pF | 96.45 | 95.8 | -0.7% |
| C_eq, G = 56 | pF | 112.4 | 111.7 | -0.6% |
| C_eq, G = 64 | pF | 128.4 | 127.6 | -0.6% |
| Q, G = 64 |  | 19.22 | 17.83 | -7.2% |
| ix, G = 8, nominal | uA | none | -0.0004898 | |
| ix, G = 16, nominal | uA | none | -0.03872 | |
| ix, G = 32, nominal | uA | none | -0.1152 | |
| ix, G = 64, nominal | uA | none | -0.2681 | |
| ix, G = 64, mean of 40 samples | uA | none | -0.3901 | |
| ix, G = 64, sigma of 40 samples | uA | 2.429 | 1.882 | -22.5% |
| Cp, intercept of C_eq against G | pF | 0.5948 | 0.3383 | -43.1% |

The rows of the specification that the two benches judge spread over the 15 corners as below, from the last whole `signoff run signoff/curmulti.toml` before the table was made (its spec/values.csv).

| Row | Least | Where | Greatest | Where |
|---|---|---|---|---|
| iq_g64 | 94.01 | ff_m40 | 145.3 | ss_125 |
| ratio_16_8 | 1.977 | ss_125 | 1.98 | ff_125 |
| ratio_32_16 | 1.989 | ss_125 | 1.99 | ff_125 |
| ratio_64_32 | 1.995 | ss_125 | 1.995 | ff_27 |
| ceq_g64 | 127.6 | tt_27 | 127.6 | tt_27 |
| q_g64 | 15.95 | ff_m40 | 18.68 | ss_27 |
| flatness | 10.57 | ss_m40 | 13.22 | ff_125 |
