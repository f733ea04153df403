# maglessbalun

maglessbalun is an inductorless single-ended-to-differential low-noise amplifier
for a 3.1 to 4.8 GHz UWB ranging receiver, on IHP SG13G2. A common-gate (CG)
stage sets the 50-ohm match and drives OUTP in phase with the input. A cascoded
common-source (CS) stage, AC-coupled from the input, drives OUTN in antiphase.
The channel noise of the CG device appears in phase at both outputs and drops
out of OUTP - OUTN. The loads are sg13_lv_pmos devices in triode, biased where
the incremental resistance exceeds the DC resistance. A constant-gm bias feeds
every block, and a replica loop holds the CS current at n = 2 times the CG
current.

```
            vdd ──────────────┬────────────────────────┬─────────
                        triode_load R1           triode_load R2 = R1/2
                              │ outp ──► mixer         │ outn ──► mixer
                         M1 (CG, gate vg1)        M2c (cascode, gate vb1)
                              │                        │
 50 ohm ── dc block ── rfin ──┼── Cc (cap_cmim) ──── M2 (CS) ◄── rhigh ◄── loop
                              │                                             ▲
                          Rb (rppd)         replica_loop: CG and CS replicas at 1/4,
                              │             five-transistor OTA equalises their drains
            vss ──────────────┴── bias_gm: beta multiplier and start-up, icg ild iota
```

This is a first cut in transistors. Every block is a hand-written SPICE
subcircuit of kit devices, and every figure below comes from the schematic.
Nothing has been drawn or extracted yet, and the Verilog-A model is not built.

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| cg_stage | outp rfin vb1 icg vss | M1 (100 um / 0.2 um), Rb of 300 ohm, the vb1 reference (M1/10 over 10 Rb, fed by icg) and a two-section RC filter to the M1 gate |
| cs_stage | outn rfin vctl vb1 vss | M2 (120 um / 0.13 um) and its cascode M2c (80 um / 0.13 um), Cc of 2 pF, rhigh of about 28 kohm from vctl |
| triode_load | vdd vss outp outn repcg repcs ild | R1 of twelve 1.5 um units, R2 of 24, replica loads at 1/4, the diode unit sunk by ild, the gate line decoupled to vdd |
| replica_loop | vdd vss vb1 repcg repcs iota loopa loopb | CG and CS replicas at 1/4, a five-transistor OTA with a thick-oxide input pair, 2 pF compensation |
| bias_gm | vdd vss icg ild iota | cascoded beta multiplier with an rppd resistor, start-up, output mirrors |
| lna_core | vdd vss rfin outp outn icg ild iota loopa loopb | the four leaves above, with estimated wire loads |
| maglessbalun | vdd vss rfin outp outn | lna_core and bias_gm, with loopa and loopb joined |

`mixer_load` is a bench cell: one sg13_lv_nmos (10 um / 0.13 um, 4 fingers) on
each output, standing for the RF transconductor of a Gilbert mixer.

## Results

All figures are from the schematic, made by `signoff run
signoff/maglessbalun.toml` on the tree of this commit. The corners are tt
(1.2 V, 27 C), ss_hot (1.08 V, 125 C, passives wcs), ss_cold (1.08 V, -40 C,
wcs) and ff_cold (1.32 V, -40 C, bcs).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| nf (dB) | at most 4.5 | 7.74 | 8.56 | 7.49 | 7.31 | open |
| gain (dB) | at least 13 | 13.73 | 15.07 | 14.09 | 12.47 | open at ff_cold |
| s11 (dB) | at most -9 | -12.58 | -10.91 | -10.61 | -14.01 | met |
| imbalance (dB) | -1 to 1 | +0.24 | -1.90 | +0.13 | +2.05 | open |
| phase (deg) | 170 to 190 | 181.7 | 185.8 | 187.7 | 182.2 | met |
| psrr, worst of 20 samples (dB) | at least 26 | 21.7 | 15.6 | 16.1 | 25.4 | open |
| loop_pm (deg) | at least 50 | 84.8 | 80.9 | 80.0 | 87.8 | met |
| power (mW) | at most 20 | 5.02 | | | | met |
| function gain at 4 GHz (dB) | at least 13 | 14.44 | 16.00 | 15.31 | 13.06 | met |
| startup_time (us) | at most 20 | 59.5 | 76.9 | 68.9 | 63.1 | open |
| startup_level | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | met |
| imbalance, 20 samples at ss_hot (dB) | -1 to 1 | | -3.20 | | | open |
| model_gain (dB) | -1 to 1 | | | | | not built |

The startup_time row is missed on the 1 ms ramp only, because the idle current
still follows vdd by more than 2 percent between 90 and 100 percent of the
ramp. The 1 us ramp settles within 4.9 us at every corner. Every open row, with
its reason, is listed in `signoff/pending`, and the design failures met so far
are in `doc/failures.rst`.

![Gain, S11 and noise figure against frequency](doc/plots/band_schematic.png)

The curves come from the sweep bench on the schematic at tt, ss_hot and
ff_cold, drawn by `make plots` (`scripts/plots.py`). The band of the
specification is shaded, and each limit is a dashed line.

### Noise cancelling

The contribution table at 4 GHz, tt, printed by the noise bench in the same
`signoff run`, on the schematic. Each column is
the share of the total output noise at that output.

| Source | OUTP | OUTN | OUTP - OUTN |
|---|---|---|---|
| 50-ohm source | 12.1 % | 8.6 % | 19.5 % |
| CG device M1 | 36.9 % | 4.3 % | 6.8 % |
| CS device M2 | 0.6 % | 46.2 % | 24.8 % |
| cascode M2c | 0.1 % | 3.4 % | 2.3 % |
| load R1 | 48.4 % | 0.3 % | 23.4 % |
| load R2 | 0.0 % | 35.7 % | 20.0 % |
| Rb | 1.9 % | 1.4 % | 3.1 % |
| spot noise figure | 9.56 dB | 11.02 dB | 7.48 dB |

The CG device is the second largest source at OUTP alone and falls to 6.8
percent at the differential output. Relative to the source, its noise power
drops from 3.0 to 0.35 times the source's, a suppression of 9 dB, inside the
8 to 11 dB that the residual (2 Rs / (Rs + Rb))^2 leads one to expect. The noise figure is held up by the
CS device, whose gate resistance in the kit's RF model gives about half of its
share, and by the two triode loads.

### Triode loads

The ac bench prints each load's DC and incremental resistance. From the same
`signoff run`, schematic, nominal sample:

| Corner | R1 VSD (V) | R1 Rdc (ohm) | R1 Rinc (ohm) | Rinc/Rdc |
|---|---|---|---|---|
| tt | 0.221 | 215 | 350 | 1.62 |
| ss_hot | 0.326 | 275 | 549 | 2.00 |
| ss_cold | 0.228 | 369 | 819 | 2.22 |
| ff_cold | 0.167 | 176 | 263 | 1.49 |

### Mismatch at tt

`make mismatch` runs the ac and noise benches with 20 fixed-seed mismatch
samples at tt and writes `doc/mismatch_tt.md` and `doc/mismatch_tt.csv`. The
present record, from the schematic, has gain missing its limit in 2 samples,
imbalance in 7 and the noise figure in all 20. S11 and phase hold in every
sample.

## Set-up and use

The project needs these tools on the machine:

- `signoff`, the project's sign-off command (`signoff help`). Only its last
  line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing
  item is on the pending list, which is not a sign-off.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3.11 with the packages in `requirements.txt`.

On a fresh machine, one command runs the main job (every bench of the LNA at
tt), and one passes the tests:

    make setup tt
    make setup test

`make signoff` runs the whole sign-off of every corner and mismatch set.
`.ci/run` installs what it uses, runs the tests and `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`.

A whole `signoff run signoff/maglessbalun.toml` took 27 s of wall time and
3.0 CPU minutes on 8 cores (4 corners, 100 mismatch runs and the fault rerun),
on the schematic.

## Verification

| Bench | Analysis | Figures |
|---|---|---|
| ac | .ac 1.5 to 10 GHz | gain_min_db, s11_max_db, imbalance_db, phase_deg, each load's Rdc and Rinc |
| noise | .noise to OUTP - OUTN, 3.1 to 4.8 GHz | nf_max_db, and the contribution table at 4 GHz |
| psrr | .ac at 100 MHz on vdd | psrr_db |
| loop | .ac with Tian's probe on loopa-loopb | pm_deg, ugf_mhz |
| startup | .tran from vdd ramps of 1 us and 1 ms, and a reference forced live | settle_us, idd_ratio, idd_ma, idd_ref_ma |
| function | .tran from a vdd ramp, then a 4 GHz tone | gain_db, power_mw |
| bias | .tran of bias_gm alone with stand-in loads | the three bias currents and their headroom |
| sweep | .ac and .noise from 1 to 10 GHz | the curves of `make plots` |

Every bench drives rfin from a 50-ohm port through a 100 pF DC block, loads
each output with a `mixer_load` on its own supply, and feeds vdd from `{vdd}`.
The source resistor of the noise bench is held at 290 K. The planted fault
`tests/faults/no_startup.patch` disconnects the start-up injector, and must
fail the startup_level row. It does at the corners below 125 C, where the
bias needs its start-up, which signoff's faults check confirms.

The design review of the plan, with the case that covers each finding, is in
`doc/design_review.rst`.
