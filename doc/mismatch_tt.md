# Mismatch at tt

The ac and noise benches were run on the schematic at tt with 20 fixed-seed mismatch samples. Each limit is that of the specification's binding row for the figure. The worst sample is the one with the least margin to its nearer limit, and the standard deviation is taken over the samples with n - 1.

| Figure | Limit | Worst | Worst sample | Mean | Std | Samples missing the limit |
|---|---|---|---|---|---|---|
| ac.gain_min_db | at least 13 dB | 12.433 | 17 | 13.586 | 0.574 | 2, 9, 17 |
| ac.s11_max_db | at most -9 dB | -12.402 | 12 | -12.635 | 0.149 | none |
| ac.imbalance_db | -1 to 1 dB | 2.118 | 2 | 0.284 | 0.949 | 2, 3, 5, 9, 13, 17, 18 |
| ac.phase_deg | 170 to 190 deg | 190.980 | 18 | 187.022 | 2.25 | 5, 18, 19 |
| noise.nf_max_db | at most 4.5 dB | 7.799 | 19 | 7.676 | 0.0588 | all 20 |

## Samples

| Sample | ac.gain_min_db | ac.s11_max_db | ac.imbalance_db | ac.phase_deg | noise.nf_max_db |
|---|---|---|---|---|---|
| 1 | 13.853 | -12.566 | 0.215 | 186.470 | 7.599 (miss) |
| 2 | 12.548 (miss) | -12.687 | 2.118 (miss) | 183.828 | 7.769 (miss) |
| 3 | 13.120 | -12.448 | 1.304 (miss) | 184.438 | 7.679 (miss) |
| 4 | 13.527 | -12.781 | 0.549 | 186.358 | 7.667 (miss) |
| 5 | 14.242 | -12.665 | -1.008 (miss) | 190.468 (miss) | 7.677 (miss) |
| 6 | 13.685 | -12.572 | 0.107 | 187.422 | 7.670 (miss) |
| 7 | 13.939 | -12.833 | -0.894 | 189.577 | 7.681 (miss) |
| 8 | 14.210 | -12.563 | -0.212 | 187.507 | 7.564 (miss) |
| 9 | 12.941 (miss) | -12.577 | 1.464 (miss) | 184.806 | 7.734 (miss) |
| 10 | 14.074 | -12.481 | -0.315 | 187.849 | 7.617 (miss) |
| 11 | 13.175 | -12.998 | 0.727 | 186.283 | 7.687 (miss) |
| 12 | 14.466 | -12.402 | -0.786 | 189.471 | 7.619 (miss) |
| 13 | 13.203 | -12.518 | 1.081 (miss) | 184.961 | 7.677 (miss) |
| 14 | 13.534 | -12.510 | 0.514 | 184.816 | 7.632 (miss) |
| 15 | 13.250 | -12.729 | 0.955 | 185.200 | 7.661 (miss) |
| 16 | 13.852 | -12.740 | -0.041 | 187.617 | 7.652 (miss) |
| 17 | 12.433 (miss) | -12.769 | 1.687 (miss) | 184.691 | 7.778 (miss) |
| 18 | 14.408 | -12.497 | -1.230 (miss) | 190.980 (miss) | 7.693 (miss) |
| 19 | 13.690 | -12.616 | -0.477 | 190.721 (miss) | 7.799 (miss) |
| 20 | 13.564 | -12.741 | -0.083 | 186.979 | 7.664 (miss) |

## Runs

The record was made by these commands:

    signoff sim build/mismatch/mismatch_tt.toml ac --corner tt --samples 20
    signoff sim build/mismatch/mismatch_tt.toml noise --corner tt --samples 20
