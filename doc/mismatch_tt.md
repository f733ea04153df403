# Mismatch at tt

The ac and noise benches were run on the schematic at tt with 20 fixed-seed mismatch samples. Each limit is that of the specification's binding row for the figure. The worst sample is the one with the least margin to its nearer limit, and the standard deviation is taken over the samples with n - 1.

| Figure | Limit | Worst | Worst sample | Mean | Std | Samples missing the limit |
|---|---|---|---|---|---|---|
| ac.gain_min_db | at least 13 dB | 12.541 | 17 | 13.749 | 0.604 | 2, 17 |
| ac.s11_max_db | at most -9 dB | -12.376 | 12 | -12.615 | 0.151 | none |
| ac.imbalance_db | -1 to 1 dB | 1.930 | 2 | 0.191 | 0.944 | 2, 3, 5, 9, 13, 17, 18 |
| ac.phase_deg | 170 to 190 deg | 185.476 | 18 | 181.995 | 1.91 | none |
| noise.nf_max_db | at most 4.5 dB | 7.888 | 19 | 7.751 | 0.0552 | all 20 |

## Samples

| Sample | ac.gain_min_db | ac.s11_max_db | ac.imbalance_db | ac.phase_deg | noise.nf_max_db |
|---|---|---|---|---|---|
| 1 | 14.087 | -12.543 | -0.018 | 181.531 | 7.680 (miss) |
| 2 | 12.713 (miss) | -12.670 | 1.930 (miss) | 179.476 | 7.811 (miss) |
| 3 | 13.221 | -12.436 | 1.294 (miss) | 179.559 | 7.744 (miss) |
| 4 | 13.718 | -12.761 | 0.383 | 181.524 | 7.726 (miss) |
| 5 | 14.483 | -12.639 | -1.182 (miss) | 185.102 | 7.768 (miss) |
| 6 | 13.831 | -12.553 | 0.059 | 182.267 | 7.750 (miss) |
| 7 | 14.037 | -12.816 | -0.810 | 184.036 | 7.763 (miss) |
| 8 | 14.466 | -12.538 | -0.456 | 182.318 | 7.637 (miss) |
| 9 | 13.101 | -12.561 | 1.319 (miss) | 180.180 | 7.787 (miss) |
| 10 | 14.216 | -12.461 | -0.336 | 182.512 | 7.716 (miss) |
| 11 | 13.356 | -12.979 | 0.565 | 181.630 | 7.739 (miss) |
| 12 | 14.660 | -12.376 | -0.860 | 183.656 | 7.710 (miss) |
| 13 | 13.337 | -12.502 | 1.005 (miss) | 180.215 | 7.748 (miss) |
| 14 | 13.650 | -12.494 | 0.485 | 179.935 | 7.723 (miss) |
| 15 | 13.366 | -12.714 | 0.918 | 180.426 | 7.723 (miss) |
| 16 | 14.054 | -12.717 | -0.193 | 182.501 | 7.720 (miss) |
| 17 | 12.541 (miss) | -12.757 | 1.633 (miss) | 180.286 | 7.830 (miss) |
| 18 | 14.640 | -12.469 | -1.371 (miss) | 185.476 | 7.810 (miss) |
| 19 | 13.860 | -12.593 | -0.526 | 185.348 | 7.888 (miss) |
| 20 | 13.648 | -12.729 | -0.023 | 181.919 | 7.751 (miss) |

## Runs

The record was made by these commands:

    signoff sim build/mismatch/mismatch_tt.toml ac --corner tt --samples 20
    signoff sim build/mismatch/mismatch_tt.toml noise --corner tt --samples 20
