# Mismatch at tt

The ac and noise benches were run on the schematic at tt with 20 fixed-seed mismatch samples. Each limit is that of the specification's binding row for the figure. The worst sample is the one with the least margin to its nearer limit, and the standard deviation is taken over the samples with n - 1.

| Figure | Limit | Worst | Worst sample | Mean | Std | Samples missing the limit |
|---|---|---|---|---|---|---|
| ac.gain_min_db | at least 13 dB | 12.532 | 17 | 13.739 | 0.603 | 2, 17 |
| ac.s11_max_db | at most -9 dB | -12.271 | 12 | -12.508 | 0.149 | none |
| ac.imbalance_db | -1 to 1 dB | 1.949 | 2 | 0.209 | 0.945 | 2, 3, 5, 9, 13, 17, 18 |
| ac.phase_deg | 170 to 190 deg | 185.496 | 18 | 182.008 | 1.92 | none |
| noise.nf_max_db | at most 4.5 dB | 7.901 | 19 | 7.764 | 0.0552 | all 20 |

## Samples

| Sample | ac.gain_min_db | ac.s11_max_db | ac.imbalance_db | ac.phase_deg | noise.nf_max_db |
|---|---|---|---|---|---|
| 1 | 14.077 | -12.436 | 0.000 | 181.545 | 7.692 (miss) |
| 2 | 12.704 (miss) | -12.562 | 1.949 (miss) | 179.484 | 7.823 (miss) |
| 3 | 13.212 | -12.331 | 1.312 (miss) | 179.569 | 7.756 (miss) |
| 4 | 13.709 | -12.651 | 0.401 | 181.537 | 7.739 (miss) |
| 5 | 14.473 | -12.531 | -1.164 (miss) | 185.120 | 7.781 (miss) |
| 6 | 13.821 | -12.446 | 0.077 | 182.281 | 7.763 (miss) |
| 7 | 14.026 | -12.706 | -0.793 | 184.051 | 7.776 (miss) |
| 8 | 14.456 | -12.431 | -0.438 | 182.334 | 7.650 (miss) |
| 9 | 13.092 | -12.454 | 1.338 (miss) | 180.190 | 7.799 (miss) |
| 10 | 14.206 | -12.355 | -0.318 | 182.528 | 7.729 (miss) |
| 11 | 13.346 | -12.866 | 0.583 | 181.641 | 7.751 (miss) |
| 12 | 14.649 | -12.271 | -0.842 | 183.675 | 7.723 (miss) |
| 13 | 13.327 | -12.396 | 1.024 (miss) | 180.225 | 7.760 (miss) |
| 14 | 13.641 | -12.388 | 0.504 | 179.946 | 7.735 (miss) |
| 15 | 13.357 | -12.605 | 0.936 | 180.437 | 7.735 (miss) |
| 16 | 14.044 | -12.608 | -0.175 | 182.516 | 7.732 (miss) |
| 17 | 12.532 (miss) | -12.647 | 1.652 (miss) | 180.295 | 7.842 (miss) |
| 18 | 14.630 | -12.363 | -1.353 (miss) | 185.496 | 7.823 (miss) |
| 19 | 13.849 | -12.486 | -0.509 | 185.365 | 7.901 (miss) |
| 20 | 13.638 | -12.619 | -0.004 | 181.931 | 7.764 (miss) |

## Runs

The record was made by these commands:

    signoff sim build/mismatch/mismatch_tt.toml ac --corner tt --samples 20
    signoff sim build/mismatch/mismatch_tt.toml noise --corner tt --samples 20
