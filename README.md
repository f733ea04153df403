# maglessbalun

maglessbalun is an inductorless single-ended-to-differential low-noise amplifier
for a 3.1 to 4.8 GHz UWB ranging receiver, on IHP SG13G2. A common-gate (CG)
stage sets the 50-ohm match and drives OUTP in phase with the input. A cascoded
common-source (CS) stage, AC-coupled from the input, drives OUTN in antiphase.
The channel noise of the CG device appears in phase at both outputs and drops
out of OUTP - OUTN. The loads are sg13_lv_pmos devices in triode, and a servo
on their common gate line holds a replica unit at a fixed ratio of incremental
to DC resistance at every corner. A constant-gm bias feeds every block, and a
full-scale replica loop sets the CS current from the ratio of its replica
loads (about 2.7 times the CG current, against the main loads' 2.5).

```
            vdd ──────────────┬────────────────────────┬──────────
                   triode_load R1 ◄── gate servo ──► R2 = R1/2.5
                              │ outp ──► mixer         │ outn ──► mixer
                         M1 (CG, gate vb1)        M2c (cascode, gate vb2)
                              │                        │
 50 ohm ── dc block ── rfin ──┼── Cc (4 pF) ──────── M2 (CS, 8 instances) ◄── rhigh ◄── loopa
                              │                                                          ▲
                          Rb (rppd)        replica_loop: CG and CS replicas at full scale,      │
                              │            OTA with a divider to the CS gate level ──────┘
            vss ──────────────┴── bias_gm: beta multiplier, start-up, cascoded mirrors, vb2
```

Every block is a hand-written SPICE subcircuit of kit devices, and every figure
below comes from the schematic. The core has not been drawn or extracted yet,
and the Verilog-A model is not built.

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| cg_stage | outp rfin vb1 icg vss | M1 (138 um / 0.13 um, 12 fingers), Rb of three 520 ohm rppd units in parallel, the vb1 reference (one M1 finger over 12 Rb), a branch that cancels M1's drain conductance at DC, a two-section filter to the M1 gate (8 pF) |
| cs_stage | outn rfin vctl vb2 vss | M2 as eight instances of 19 um / 0.13 um, cascode M2c as two instances of 110 um, Cc of 4 pF, about 30 kohm of rhigh from vctl |
| triode_load | vdd vss outp outn repcg repcs ild iserv srva srvb | R1 of twelve and R2 of thirty 2 um / 0.13 um units, replica loads of twelve and thirty-two units, the servo (sense units at 0.6 and 1.4 of the unit current, an rhigh divider, a two-stage error amplifier, start-up aids), the gate line decoupled to vdd |
| replica_loop | vdd vss vb1 vb2 repcg repcs iota loopa loopb | CG replica (twelve M1 fingers over Rb), CS replica (24 M2 fingers and two M2c instances), an OTA with a thick-oxide pair, loopa from a compensated divider at 3/5 of the way from iota to its output |
| bias_gm | vdd vss icg ild iota iserv vb2 | beta multiplier with an rppd resistor and low-voltage cascodes, start-up injector, cascoded PMOS outputs (icg's cascode regulated), the vb2 generator |
| lna_core | vdd vss rfin outp outn icg ild iota iserv vb2 loopa loopb srva srvb | the four leaves above, with estimated wire loads and 0.55 pF from vb2 to vdd |
| maglessbalun | vdd vss rfin outp outn | lna_core and bias_gm, with loopa joined to loopb and srva to srvb |

Both loops are broken at a port pair of lna_core (loopa-loopb for the replica
loop, srva-srvb for the servo), so that the loop bench can probe them on the
drawn core as well. `mixer_load` is a bench cell: one sg13_lv_nmos (10 um /
0.13 um, 4 fingers) on each output, standing for the RF transconductor of a
Gilbert mixer.

## Results

All figures are from the schematic, made by one `signoff run
signoff/maglessbalun.toml` on the tree of this commit. The corners are tt
(1.2 V, 27 C), ss_hot (1.08 V, 125 C, passives wcs), ss_cold (1.08 V, -40 C,
wcs) and ff_cold (1.32 V, -40 C, bcs). A row with samples gives the worst of
20 fixed-seed mismatch samples at each corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| nf (dB) | at most 4.5 | 6.61 | 7.32 | 5.94 | 6.23 | open |
| gain (dB) | at least 13 | 14.31 | 14.82 | 13.75 | 13.32 | met |
| s11 (dB) | at most -9 | -12.30 | -11.76 | -11.58 | -12.62 | met |
| imbalance (dB) | -1 to 1 | -0.30 | -0.40 | -0.28 | +0.25 | met |
| phase (deg) | 170 to 190 | 183.4 | 187.2 | 186.1 | 182.0 | met |
| psrr, 20 samples (dB) | at least 26 | 27.10 | 27.58 | 29.47 | 29.27 | met |
| loop_pm, the worse loop (deg) | at least 50 | 71.1 | 86.3 | 70.5 | 66.3 | met |
| power (mW) | at most 20 | 12.59 | | | | met |
| function gain at 4 GHz (dB) | at least 13 | 15.14 | 15.74 | 14.83 | 14.03 | met |
| startup_time (us) | at most 20 | 4.5 | 33.1 | 13.0 | 11.0 | open at ss_hot |
| startup_level | 0.95 to 1.05 | 1.000 | 1.000 | 1.001 | 1.000 | met |
| imbalance, 20 samples (dB) | -1 to 1 | -0.87 to +0.41 | -0.82 to +0.06 | -0.98 to +0.47 | -0.47 to +1.04 | open at ff_cold (1 of 80 outside) |
| phase, 20 samples (deg) | 170 to 190 | 182.3 to 185.5 | 185.4 to 189.0 | 184.2 to 189.1 | 180.9 to 184.1 | met |
| model_gain (dB) | -1 to 1 | | | | | not built |
| core_gain, `signoff/lna_core.toml` (dB) | at least 13 | 15.16 | 15.77 | 14.83 | 14.04 | met on the schematic, no layout |

The replica loop and the servo are each probed with the other closed. Their
margins are 86.1 and 71.1 deg at tt, 86.3 and 92.7 deg at ss_hot, 88.3 and
70.5 deg at ss_cold, and 85.7 and 66.3 deg at ff_cold, with crossovers of 0.3
to 0.5 MHz and 1.9 to 6.7 MHz (loop bench, same run). The stretch rows are
missed: nf_typ is 6.61 dB against 3 dB, and iip3 waits for the model. Every
open row, with its reason, is listed in `signoff/pending`.

The imbalance under mismatch misses in one sample of 80: ff_cold sample 10
reads +1.04 dB. The balance spreads by 0.65 dB over the nominal corners and
by about 0.3 dB of sigma over the samples, so the worst of 20 sits within a
few hundredths of a dB of the limit at ss_cold and ff_cold, and which draw
crosses it depends on the sample set. The attempts are in `doc/failures.rst`.

startup_time misses at ss_hot only. There the servo's gate line sits at vss,
so OUTP falls faster than vdd over the last tenth of the ramp, and M1's drain
conductance moves I1 (line sensitivity 0.40). Lowering vb1 enough to hold I1
would cost 0.3 dB of NF (see `doc/failures.rst`), and NF comes first.

![Gain, S11 and noise figure against frequency](doc/plots/band_schematic.png)

The curves come from the sweep bench on the schematic at the four corners,
drawn by `make plots` (`scripts/plots.py`). The band of the specification is
shaded, and each limit is a dashed line.

### Operating point

From the diag bench (`make diag`, schematic, nominal sample). The loads' Rdc
and Rinc come from a 20 uA DC step into each output.

| Corner | Supply current (mA) | OUTP, OUTN (V) | Load gate (V) | R1 Rdc, Rinc (ohm) | R1 Rinc/Rdc | R2 Rinc/Rdc | Least VDS - Vdsat, M1 M2 M2c (mV) |
|---|---|---|---|---|---|---|---|
| tt | 10.49 | 0.983, 0.957 | 0.282 | 170, 284 | 1.67 | 1.79 | 613, 177, 417 |
| ss_hot | 13.04 | 0.784, 0.749 | 0.049 | 185, 333 | 1.80 | 1.95 | 295, 180, 137 |
| ss_cold | 6.90 | 0.898, 0.880 | 0.173 | 215, 378 | 1.76 | 1.87 | 623, 135, 455 |
| ff_cold | 9.12 | 1.157, 1.136 | 0.489 | 149, 231 | 1.56 | 1.67 | 858, 146, 667 |

The replicas sit within 25 mV of their main devices' margins, and the OTA tails
keep 131 mV or more. R2 reads a higher ratio than R1 because the replica loads
stand at 16 to 6 units against the main loads' 2.5 to 1, which runs the CS
stage about 7 percent above the load ratio and trims the balance. At ss_hot
the gate line is at vss and the ratio is set by the overdrive, not the servo.

## Noise

The noise figure misses its limit at every corner. The contribution tables at
4 GHz, tt, from the diag bench (schematic), give each source's share of the
output noise power at each output. The 50-ohm source is taken at 290 K.

| Source | OUTP | OUTN | OUTP - OUTN |
|---|---|---|---|
| 50-ohm source | 11.5 % | 11.9 % | 22.8 % |
| load R1 | 48.0 % | 0.5 % | 27.7 % |
| load R2 | 0.0 % | 38.0 % | 18.8 % |
| CS device M2 | 0.2 % | 34.0 % | 16.5 % |
| Rb | 3.4 % | 3.6 % | 6.8 % |
| CG device M1 | 36.8 % | 9.7 % | 6.0 % |
| cascode M2c | 0.0 % | 2.2 % | 1.4 % |
| spot noise figure | 9.40 dB | 9.23 dB | 6.43 dB |

The cancelling is shown directly by the diag bench (same runs, schematic)
with a test current across M1 (drain to source) at 4 GHz. Its transfer to OUTP alone is 40.3 dBohm and to OUTP - OUTN
36.4 dBohm, while the signal gain from rfin rises by 6.2 dB from OUTP to
OUTP - OUTN, so M1's noise is suppressed by 10.1 dB relative to the signal (9.2
to 10.1 dB over the four corners). This is inside the 8 to 11 dB that the
residual (2 Rs / (Rs + Rb))^2 leads one to expect.

In the plan's terms, F - 1 is (T / 290 K) times the sum of Rs/Rb, the CS
terms, the load term fnt k(eta) gd0 (1 + 1/n) / (gm1'^2 Rs) and the residual
CG term. Measured at tt and 4 GHz by the diag bench (schematic), in units of the
source's own noise, the terms are: loads 2.04 (R1 1.22, R2 0.83), M2 0.73, Rb 0.30, M1 0.26 and M2c
0.06, for F - 1 = 3.39. The Rb term is the expected Rs/Rb = 0.29. With
Rinc/Rdc = 1.67 (eta about 0.57, gd0 about 8.2 mS), fnt = 1.85 and gm1' about
14 mS, the load expression gives 1.7, near the measured 2.04. At ss_hot every
term is multiplied by 1.37 and the loads' share stays at 47 percent.

The load term is at its floor. gm1' is fixed by the match (gm1' + 1/Rb =
1/Rs), n = 2.5 by the balance, Rinc1 by the drop that the overdrive allows at
1.08 V (the servo's gate line is at vss at ss_hot), and a higher Rinc/Rdc buys
Rinc but raises k(eta)/(1 - eta), while the imbalance rows under mismatch
limit it. The triode device's noise is fnt k(eta) gd0 Rinc, about 3.5 times
that of a resistor of the same incremental resistance. Measured once for
comparison (scratch runs of the x deck on the schematic, on the circuit
before its last balance step), the
same core with rppd loads of the same DC drop gives 5.33 dB at tt and 5.86 dB
at ss_hot with 12.2 dB of gain, and with rppd loads of the same incremental
resistance (a larger drop, which fits at every corner with M1 keeping 112 mV
of margin at ss_hot) 4.77, 5.38, 4.35 and 4.40 dB at tt, ss_hot, ss_cold and
ff_cold with 14.0 to 15.1 dB of gain. So the specification's triode loads
cost about 1.9 dB of NF in this kit at this supply, and even resistor loads
leave the CS device and Rb (about 1.0 together) above what 4.5 dB allows at
tt and ss_hot (F - 1 of 1.82). Reaching the row would take loads at a
resistor's noise and about half the CS term, which the gate resistance of the
kit's RF model and the balance condition hold up. The row stays open in
`signoff/pending` with its best figure, after the attempts recorded in
`doc/failures.rst`.

## Set-up and use

The project needs these tools on the machine:

- `signoff`, the project's sign-off command (`signoff help`). Only its last
  line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing
  item is on the pending list, which is not a sign-off.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3.11 with the packages in `requirements.txt`.

On a fresh machine, one command runs the main job (every bench of the LNA at
tt, and the core bench), and one passes the tests:

    make setup tt
    make setup test

`make signoff` runs the whole sign-off of every corner and mismatch set, `make
diag` the diag, bias and load benches at the four corners, and `make plots` draws the band
plot. `.ci/run` installs what it uses, runs the tests and `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`.

A whole `signoff run signoff/maglessbalun.toml -j 8` took 5 min 42 s of wall
time on 8 cores (4 corners, 160 mismatch runs and the fault rerun), on the
schematic. The start-up bench takes about 40 s a corner, because the slow
ramp's step is held at 50 ns. The whole of `.ci/run` on a clean clone, with
an empty HOME, took 6 min 10 s on 8 cores.

## Verification

| Bench | Analysis | Figures |
|---|---|---|
| ac | .ac 1 to 10 GHz | gain_min_db, s11_max_db, imbalance_db, phase_deg |
| noise | .noise to OUTP - OUTN, 3.1 to 4.8 GHz | nf_max_db |
| psrr | .ac at 100 MHz on vdd | psrr_db, and each output's supply gain |
| loop | .ac with Tian's probe at loopa-loopb and at srva-srvb, each with the other loop closed | pm_loop_deg, pm_srv_deg, pm_deg (the worse) |
| startup | .tran from vdd ramps of 1 us and 1 ms, and a reference forced live | settle_us, idd_ratio, line_sensitivity |
| function | .tran from a vdd ramp, then a 4 GHz tone | gain_db, power_mw |
| core | .ac of lna_core with the schematic bias (`signoff/lna_core.toml`) | gain_db |
| diag | op, a 20 uA DC step into each output, .ac and .noise at 4 GHz | device margins, Rinc and Rdc of each load, the cancelling transfer, contribution tables (no row) |
| bias | .tran of bias_gm alone with stand-in loads | the bias currents, their headroom and line sensitivity (no row) |
| load | triode_load with stand-in stages | the held ratio, starts from either rail and from a slow ramp (no row) |
| sweep | .ac and .noise from 1 to 10 GHz | the curves of `make plots` |

Every bench of the whole LNA includes `benches/harness.inc` around its own DUT
line (maglessbalun, or lna_core with bias_gm in the loop and core benches):
a supply ramp to `{vdd}`, a 50-ohm port through a 100 pF DC block, and a
`mixer_load` on each output on its own supply. The port resistor is noiseless
and the noise bench prints F = 1 + inoise^2 / (4 k 290 K 50 ohm), because
ngspice 45 reads an instance temperature about 27 K high for noise.
`tests/test_noise_bench.py` runs the bench's own NF computation on a matched
resistive pad of 3 and 6 dB at -40 and 125 C, and finds F = 1 + (L - 1) T /
290 K within 0.01 dB.

The ac, noise, psrr, loop and sweep benches include `benches/live_op.inc`,
which checks that the operating point is the one that the end of a 40 us
supply ramp reaches (outp, outn and loopa within 2 mV, and srva as well in the
loop bench), and prints an error and no figure otherwise; a net that is not
there fails it too (`tests/test_live_op.py`). At ff_cold the start-up bench's
forced-live reference converges only through ngspice's transient fallback,
which signoff notes; the bench then checks it against a 10 us transient at
constant vdd (within 2 percent) and checks that the bias core is live.

Row benches probe ports and labelled nets only, because an extracted netlist
renumbers devices. The diag, bias and load benches probe devices by instance
name, so no row reads them and `make diag` runs them with `--schematic`.

The project's own rows `imbalance_mismatch` and `phase_mismatch` in
`signoff/maglessbalun.toml` judge the imbalance and phase of 20 fixed-seed
mismatch samples at every corner, as the psrr row does. The planted fault
`tests/faults/no_startup.patch` disconnects the start-up injector and must
fail the startup_level row, which signoff's faults check confirms.

The review of the plan, with the case that covers each finding, is in
`doc/design_review.rst`. The design failures met so far, with their causes and
fixes, are in `doc/failures.rst`. The hand-run crossings of the
specification's ranges are in `doc/crossings.rst`.
