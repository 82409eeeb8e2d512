# Core figures against the sizing

This table is generated; do not edit it. It sets the sizing's predictions from the sizes file beside the schematic's figures at tt_27, as the dc, ac and gm benches print them. It was made at commit 22673f7 by `python3 -m curmulti.measure.predictions`, which runs `signoff sim` on the three benches at tt_27 on the schematic, and the dc bench again over 40 mismatch samples for the spread of ix.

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

The rows of the specification that the ac, dc and sine benches judge spread over the 15 corners as below, from the last whole `signoff run signoff/curmulti.toml` before the table was made (its spec/values.csv).

| Row | Least | Where | Greatest | Where |
|---|---|---|---|---|
| iq_g64 | 94.01 | ff_m40 | 145.3 | ss_125 |
| ratio_16_8 | 1.977 | ss_125 | 1.98 | ff_125 |
| ratio_32_16 | 1.989 | ss_125 | 1.99 | ff_125 |
| ratio_64_32 | 1.995 | ss_125 | 1.995 | ff_27 |
| ceq_g64 | 127.6 | tt_27 | 127.6 | tt_27 |
| q_g64 | 15.95 | ff_m40 | 18.68 | ss_27 |
| thd_g8 | -76.04 | ss_27 | -70.5 | ff_m40 |
| thd_g16 | -74.57 | ss_27 | -68.62 | ff_m40 |
| thd_g32 | -73.77 | ss_27 | -67.79 | ff_m40 |
| thd_g64 | -73.34 | ss_27 | -67.39 | ff_m40 |
| xcheck_ceq_g8 | 0.001012 | ff_m40 | 0.002282 | ss_125 |
| xcheck_ceq_g16 | 0.0001867 | ff_m40 | 0.001197 | ss_125 |
| xcheck_ceq_g32 | 1.166e-05 | tt_m40 | 0.0006553 | ss_125 |
| xcheck_ceq_g64 | 4.187e-06 | tt_27 | 0.0004126 | ff_m40 |
| xcheck_q_g8 | 0.1995 | fs_m40 | 0.4798 | ss_125 |
| xcheck_q_g16 | 0.2082 | fs_m40 | 0.4828 | ss_125 |
| xcheck_q_g32 | 0.2122 | fs_m40 | 0.4842 | ss_125 |
| xcheck_q_g64 | 0.214 | fs_m40 | 0.4848 | ss_125 |
| flatness | 10.57 | ss_m40 | 13.22 | ff_125 |

## Short and long form of the sine bench

The sign-off runs the sine bench's short form, 1 period at 50 ns after 60 us of settling. The long form runs 4 periods at 10 ns after 100 us, with tight tolerances. Both are read by the same post, and must agree within 1 dB in THD and 0.5% in the transient's Q. The runs are those of `make sine-forms` at commit 30a5bfa.

| Corner | G | THD short (dB) | THD long (dB) | Difference (dB) | Q short | Q long | Difference (%) | Agree |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 8 | -74.57 | -74.58 | 0.00 | 20.532 | 20.532 | 0.000 | yes |
| tt_27 | 16 | -72.79 | -72.79 | 0.00 | 18.873 | 18.873 | 0.000 | yes |
| tt_27 | 32 | -71.96 | -71.96 | 0.00 | 18.130 | 18.130 | 0.000 | yes |
| tt_27 | 64 | -71.54 | -71.54 | 0.00 | 17.780 | 17.780 | 0.000 | yes |
| ff_m40 | 8 | -70.50 | -70.50 | 0.00 | 18.721 | 18.721 | 0.001 | yes |
| ff_m40 | 16 | -68.62 | -68.62 | 0.00 | 17.015 | 17.015 | 0.000 | yes |
| ff_m40 | 32 | -67.79 | -67.79 | 0.00 | 16.263 | 16.263 | 0.000 | yes |
| ff_m40 | 64 | -67.39 | -67.39 | 0.00 | 15.913 | 15.913 | 0.000 | yes |
| ss_125 | 8 | -75.01 | -75.02 | 0.01 | 20.197 | 20.197 | 0.000 | yes |
| ss_125 | 16 | -74.09 | -74.10 | 0.00 | 18.748 | 18.748 | 0.000 | yes |
| ss_125 | 32 | -73.53 | -73.54 | 0.00 | 18.090 | 18.090 | 0.000 | yes |
| ss_125 | 64 | -73.23 | -73.23 | 0.00 | 17.777 | 17.777 | 0.000 | yes |
