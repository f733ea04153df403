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

Every block is a hand-written SPICE subcircuit of kit devices. lna_core (the
two stages, the loads with their servo, and the replica loop) is drawn by one
Magic script from the kit's device generators, and every row of the
specification is judged on its extracted netlist; bias_gm stays a schematic.
A Verilog-A model, fitted at each corner to block runs of the extracted core,
carries the band and two-tone records. Each figure below says whether it comes
from the extracted core, the schematic or the model. The datasheet,
`doc/datasheet.rst`, gives every row at every corner from all three.

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| cg_stage | outp rfin vb1 icg vss | M1 (138 um / 0.13 um, 12 fingers), Rb of three 520 ohm rppd units in parallel, the vb1 reference (one M1 finger over 12 Rb), a branch that cancels M1's drain conductance at DC, a two-section filter to the M1 gate (8 pF) |
| cs_stage | outn rfin vctl vb2 vss | M2 as eight instances of 19 um / 0.13 um, cascode M2c as two instances of 110 um, Cc of 4 pF, about 30 kohm of rhigh from vctl |
| triode_load | vdd vss outp outn repcg repcs ild iserv srva srvb | R1 of twelve and R2 of thirty 2 um / 0.13 um units, replica loads of twelve and thirty-two units, the servo (sense units at 0.6 and 1.4 of the unit current, an rhigh divider, a two-stage error amplifier, start-up aids), the gate line decoupled to vdd |
| replica_loop | vdd vss vb1 vb2 repcg repcs iota loopa loopb | CG replica (twelve M1 fingers over Rb), CS replica (24 M2 fingers and two M2c instances), an OTA with a thick-oxide pair, loopa from a compensated divider at 3/5 of the way from iota to its output |
| bias_gm | vdd vss icg ild iota iserv vb2 | beta multiplier with an rppd resistor and low-voltage cascodes, start-up injector, cascoded PMOS outputs (icg's cascode regulated), the vb2 generator |
| lna_core | vdd vss rfin outp outn icg ild iota iserv vb2 loopa loopb srva srvb | the four leaves above, 0.55 pF from vb2 to vdd and a 16 fF balance trim on outp; drawn (`layout/lna_core.tcl`) |
| maglessbalun | vdd vss rfin outp outn | lna_core and bias_gm, with loopa joined to loopb and srva to srvb |

`cells/lna_core.spice` holds devices only, for LVS. Schematic runs
(`--schematic`) use `cells/lna_core_wired.spice`, the same instances with the
estimated wire loads of the nets inside the stages, reached by hierarchical
names; a test keeps its instances equal to the drawn core's schematic.

Both loops are broken at a port pair of lna_core (loopa-loopb for the replica
loop, srva-srvb for the servo), so that the loop bench can probe them on the
drawn core as well. `mixer_load` is a bench cell: one sg13_lv_nmos (10 um /
0.13 um, 4 fingers) on each output, standing for the RF transconductor of a
Gilbert mixer.

## Layout

![lna_core as drawn](doc/plots/layout.png)

`layout/lna_core.tcl` draws lna_core in Magic from the kit's device
generators, one procedure a block, with plain painting for the wires; `make
layout` runs it and writes `build/gds/lna_core.gds`, in which each block is a
cell of its own. `layout/resistor_layers.py` then adds the EXTBlock and nSD
layers that Magic leaves out of rppd and rhigh. The core measures 500 by 237
um, 0.118 mm2 (`lna_core.area_um2` of `signoff run signoff/lna_core.toml`).
The picture is drawn by `scripts/layout_png.py` (`make plots`).

- cg_stage (157 by 69 um, bottom left): M1 as one 12-finger comb in a closed
  gate ring with a poly dummy gate at each end, source and drain stripes taken
  out at opposite ends; the vb1 reference finger beside it; the three Rb units
  and four reference units in one rppd row, common-centroid, with a dummy at
  each end; the M1 gate's 8 pF as six 30 um units beside the comb.
- cs_stage (106 by 62 um, to the right of cg_stage, rfin between them): M2 as
  eight 3-finger instances in one row with end dummies, each gate contacted at
  both ends of its fingers and strapped in metal; M2c's two instances above
  them; Cc's four units directly beside the M2 gates.
- triode_load (150 by 151 um, above the stages): the 94 load, replica and
  sense units in two live rows of 49 slots between two dummy rows, every group
  spread symmetrically about the array's centre (outp and outn, the replica
  groups beside them, sensea and senseb at the middle); outp and outn leave
  it mirrored about its centre, straight down to the stage drains; the servo
  in rows below and beside it.
- replica_loop (216 by 196 um, right): the CS replica's 24 fingers in a row
  with end dummies under its cascode, and the CG replica's 12 fingers in a row
  with end dummies over the Rb replica; the OTA pair as 16 units in ABBA and BAAB rows and its mirror in
  ABBA; the two 480 kohm divider strings as 20 interleaved straight rhigh bars;
  the loop's caps in a 3 by 6 array.

`signoff run signoff/lna_core.toml` finds no DRC error in the kit's deck,
matches LVS, and extracts the core (C only) for every row of both
configurations. The planted fault `tests/faults/r2_unit_left_out.patch` types
one outn slot of the load array's pattern as a dummy, which leaves four R2
units out and ties the dummies' gates, on the live gate line, to vdd; LVS
fails on it (signoff's faults check).

`layout/rules.py` (`make rules`, in CI) measures two of the kit's rules on the
drawn core: every point of N+ active outside a well within 20 um of a
contacted substrate tie (LU.b, on a 0.1 um grid; the kit's deck only asks that
each N+ area touch that zone), and the space beside wide lines (0.22 um on
Metal1 beside lines wider than 0.3 um, 0.24 um on Metal2 to Metal5 beside
lines wider than 0.39 um, over a parallel run above 1 um; 0.6 um where width
and run pass 10 um; 5 um on TopMetal2 beside lines wider than 5 um over 50
um). On the core as committed the worst tie distance is 10.8 um, the least
wide-line spaces are 0.240 um on Metal1, 0.245 um on Metal2, 0.350 um on
Metal3, 0.400 um on Metal4 and 0.600 um on Metal5 (also the worst of the 10 um
rule, at its limit), and there is no TopMetal2. `tests/test_rules.py` writes
small layouts that hold and break each rule by a known distance on each side,
and checks a missing, garbled or cell-less layout.

Wiring capacitance of the extracted core (`scripts/wiring.py` on the netlist
of `signoff extract signoff/lna_core.toml`, all capacitors on the net, to
ground and to other nets): rfin 44.6 fF (22.2 fF to vss, 11.0 fF to the M2
gate through Cc's plate edges, 5.2 fF to outp), outp 65.6 fF (34.7 fF to vdd
in the load array), outn 64.1 fF (30.2 fF to vdd, 8.6 fF to the cascode
node). The schematic estimated 20, 15 and 15 fF. outp also carries the 16 fF
trim, a device.

## Results

Each cell gives the extracted core first and the schematic second. The
extracted figures come from the `signoff run signoff/maglessbalun.toml` of
`.ci/run` at 3ad90ef (every figure equal to that of `make signoff` on the same
tree): lna_core from its layout (C only), bias_gm from its
schematic, so signoff's own table labels every row "on the schematic". The
schematic figures come from `signoff sim signoff/maglessbalun.toml ac noise
psrr loop startup function model --schematic` (`make results`) on the same tree, with the estimated
wire loads of `cells/lna_core_wired.spice`. The corners are tt (1.2 V, 27 C),
ss_hot (1.08 V, 125 C, passives wcs), ss_cold (1.08 V, -40 C, wcs) and
ff_cold (1.32 V, -40 C, bcs). A row with samples gives the worst of 20
fixed-seed mismatch samples at each corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status (extracted) |
|---|---|---|---|---|---|---|
| nf (dB) | at most 4.5 | 6.24 / 6.59 | 6.97 / 7.31 | 5.53 / 5.91 | 5.85 / 6.20 | open |
| gain (dB) | at least 13 | 14.71 / 14.15 | 15.28 / 14.64 | 14.04 / 13.53 | 13.69 / 13.18 | met |
| s11 (dB) | at most -9 | -10.76 / -12.19 | -10.16 / -11.65 | -10.77 / -11.53 | -10.99 / -12.50 | met |
| imbalance (dB) | -1 to 1 | -0.21 / -0.61 | -0.23 / -0.74 | -0.42 / -0.72 | +0.33 / +0.00 | met |
| phase (deg) | 170 to 190 | 183.1 / 181.2 | 187.4 / 184.9 | 184.6 / 183.7 | 181.6 / 180.0 | met |
| psrr, 20 samples (dB) | at least 26 | 30.07 / 26.52 | 32.05 / 26.99 | 30.39 / 29.07 | 33.10 / 29.38 | met |
| loop_pm, the worse loop (deg) | at least 50 | 68.7 / 71.1 | 85.5 / 86.3 | 68.1 / 70.5 | 63.9 / 66.3 | met |
| power (mW) | at most 20 | 12.59 / 12.59 | | | | met |
| function gain at 4 GHz (dB) | at least 13 | 15.48 / 14.99 | 16.14 / 15.59 | 15.06 / 14.62 | 14.33 / 13.90 | met |
| startup_time (us) | at most 20 | 4.5 / 4.5 | 33.2 / 33.1 | 13.3 / 13.1 | 11.0 / 11.0 | open at ss_hot |
| startup_level | 0.95 to 1.05 | 1.000 / 1.000 | 1.000 / 1.000 | 1.002 / 1.001 | 1.000 / 1.000 | met |
| imbalance, 20 samples (dB) | -1 to 1 | -0.97 to +0.39 / -1.27 to +0.21 | -0.71 to +0.18 / -1.24 to -0.12 | -1.04 to +0.19 / -1.16 to +0.16 | -0.56 to +1.02 / -0.66 to +0.94 | open (2 of 80 outside) |
| phase, 20 samples (deg) | 170 to 190 | 181.1 to 186.4 / 179.3 to 183.1 | 185.6 to 190.8 / 182.7 to 186.9 | 182.0 to 187.8 / 181.1 to 186.0 | 179.9 to 184.4 / 178.7 to 181.6 | open (1 of 80 outside) |
| model_gain (dB) | -1 to 1 | -0.09 | -0.08 | -0.09 | -0.08 | met |
| core_gain, `signoff/lna_core.toml` (dB) | at least 13 | 15.49 / 15.31 | 16.16 / 15.96 | 15.06 / 15.04 | 14.34 / 14.15 | met |

core_gain comes from `signoff run signoff/lna_core.toml` (extracted) and
`signoff sim signoff/lna_core.toml core --schematic`; that configuration's
schematic holds no wire loads, since LVS reads it.

The replica loop and the servo are each probed with the other closed. On the
extracted core their margins are 85.4 and 68.7 deg at tt, 85.5 and 91.8 deg at
ss_hot, 87.5 and 68.1 deg at ss_cold, and 85.1 and 63.9 deg at ff_cold (loop
bench, same run). Of the stretch rows, nf_typ is missed at 6.24 dB against
3 dB, and iip3, from the model, is met at -5.4, -2.7, -6.9 and -6.6 dBm.
model_gain and iip3 are figures of the model bench in the same run (see the
Model section); the model is fitted to and judged against the extracted
circuit. Every open row, with its reason, is
listed in `signoff/pending`.

What moved after extraction, and how it was mended, is in
`doc/failures.rst`. In short: the first extracted core had 55 fF between rfin
and outp and 89 fF between outn and the cascode node, inside M1 and M2c, and
its imbalance reached -1.20 dB and its phase 191 deg; M1, M2 and M2c were
redrawn with their source and drain stripes facing over a fifth of the
finger, and a 16 fF trim on outp centres the balance over the corners. The
extracted core has 0.6 dB more gain than the schematic and 0.35 dB less noise
at tt, while its wiring costs 1.4 dB of S11 (rfin carries 45 fF against the
20 fF estimated). Its RF devices are simulated finger by finger with the drawn
junction areas, which signoff's documentation says gives up to 20 percent
more gate capacitance and less gate resistance; the gain and noise
differences were not taken apart further.

The imbalance under mismatch misses in two samples of 80 (ss_cold sample 16,
-1.04 dB, and ff_cold, +1.02 dB) and the phase in one (ss_hot sample 16,
190.8 deg). The balance spreads 0.75 dB over the nominal corners and about
0.3 dB of sigma over the samples. Every capacitance on the output side moves
the phase and the imbalance along nearly one line, so a trim trades one row
for the other; the attempts are in `doc/failures.rst`.

startup_time misses at ss_hot only. There the servo's gate line sits at vss,
so OUTP falls faster than vdd over the last tenth of the ramp, and M1's drain
conductance moves I1 (line sensitivity 0.40). Lowering vb1 enough to hold I1
would cost 0.3 dB of NF (see `doc/failures.rst`), and NF comes first.

![Gain, S11 and noise figure against frequency, extracted core](doc/plots/band_extracted.png)

The curves come from the sweep bench on the extracted core at the four
corners, drawn by `make plots` (`scripts/plots.py`, which also draws
`doc/plots/band_schematic.png` from the schematic). The band of the
specification is shaded, and each limit is a dashed line.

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
4 GHz, tt, from the diag bench (schematic, `make diag` on this tree), give each source's share of the
output noise power at each output. The 50-ohm source is taken at 290 K.

| Source | OUTP | OUTN | OUTP - OUTN |
|---|---|---|---|
| 50-ohm source | 11.5 % | 11.9 % | 22.8 % |
| load R1 | 48.0 % | 0.4 % | 26.8 % |
| load R2 | 0.0 % | 38.1 % | 19.6 % |
| CS device M2 | 0.2 % | 34.0 % | 17.2 % |
| Rb | 3.4 % | 3.5 % | 6.8 % |
| CG device M1 | 36.8 % | 9.8 % | 5.2 % |
| cascode M2c | 0.0 % | 2.2 % | 1.4 % |
| spot noise figure | 9.40 dB | 9.27 dB | 6.41 dB |

The cancelling is shown directly by the diag bench (same runs, schematic)
with a test current across M1 (drain to source) at 4 GHz. Its transfer to OUTP alone is 40.0 dBohm and to OUTP - OUTN
35.6 dBohm, while the signal gain from rfin rises by 6.3 dB from OUTP to
OUTP - OUTN, so M1's noise is suppressed by 10.7 dB relative to the signal (9.9
to 10.9 dB over the four corners). This is inside the 8 to 11 dB that the
residual (2 Rs / (Rs + Rb))^2 leads one to expect.

In the plan's terms, F - 1 is (T / 290 K) times the sum of Rs/Rb, the CS
terms, the load term fnt k(eta) gd0 (1 + 1/n) / (gm1'^2 Rs) and the residual
CG term. Measured at tt and 4 GHz by the diag bench (schematic), in units of the
source's own noise, the terms are: loads 2.03 (R1 1.17, R2 0.86), M2 0.75, Rb 0.30, M1 0.23 and M2c
0.06, for F - 1 = 3.38. The Rb term is the expected Rs/Rb = 0.29. With
Rinc/Rdc = 1.67 (eta about 0.57, gd0 about 8.2 mS), fnt = 1.85 and gm1' about
14 mS, the load expression gives 1.7, near the measured 2.03. At ss_hot F - 1
is 4.17, 1.23 times that at tt, and the loads' share stays at 47 percent.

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

## Model

`model/maglessbalun.va`, compiled by OpenVAF, has the block's ports and reads
as its equations: the input admittance (rin and cin with a series rser-cser
branch), each path's transconductance with a pole on an internal RC node and
a zero, each output's load resistance and capacitance about its DC level
below vdd with a cubic term, an input-referred noise voltage (flat, rising as
f^2 and falling as 1/f^2) and the supply current. A softening load is written
so that it keeps one operating point.

The model bench (`scripts/model_bench.py`, a command bench of
`signoff/maglessbalun.toml` listing lna_core and bias_gm) fits it at each
corner from two block runs: bias_gm alone, held at the core's bias port
voltages, and lna_core alone (extracted), fed by ideal sources at the
currents and vb2 that bias_gm gave. AC runs from 0.5 to 10 GHz give the input
admittance, the output impedances and the path gains, .noise the noise, and a
two-tone transient at 3.8 and 4.2 GHz (-30 dBm each) the cubic of each
load. The bench then simulates the whole circuit and the compiled model in
the harness of the row benches and prints `gain_error_db` (the model's gain
at 4 GHz less the circuit's) and `iip3_dbm` (the model's intercept from the
same two tones). The fit code (`scripts/modelfit.py`) and the bench's deck
runner have known-answer and bad-input tests (`tests/test_modelfit.py`,
`tests/test_model_bench.py`), and the compiled model is checked against its
own equations on a card of round values.

On the extracted core (`signoff run`, this tree) the model's gain is 0.08 to
0.09 dB below the whole circuit's at every corner, and its IIP3 is -5.4 dBm
at tt (-2.7 to -6.9 dBm over the corners). The core block's own two-tone run,
with the outputs unloaded, gives -6.2 dBm at tt. The model bench takes about
a minute a corner.

The planted fault `tests/faults/bias_lines_crossed.patch` crosses icg and ild
where the top cell connects the core. Neither block run contains the top
cell, so the model keeps its gain while the whole circuit's falls to 5 to
9 dB, and model_gain must fail; signoff's faults check confirms it at every
corner.

`make records` fits the model at the four corners, keeps the cards in
`model/params/` and runs `scripts/records.py`, which simulates the model alone
(with the mixer loads) and writes `records/band_C.csv` (gain, S11, NF,
imbalance and phase from 0.5 to 10 GHz), `records/maglessbalun_C.s3p` (the
three-port S-parameters at 50 ohm, by scikit-rf) and `records/two_tone_C.csv`
(IIP3 at 4 GHz against tone spacing from 10 to 400 MHz and level from -40 to
-15 dBm), and the plots `doc/plots/model_band.png` and
`doc/plots/model_two_tone.png`. These files are generated and committed with
their generator. The intercept moves with level, from -6.3 dBm at -40 dBm to
-0.3 dBm at -15 dBm per tone at tt, because the softening load is a cubic only
for small swings; the row's figure is the one at -30 dBm.

## Set-up and use

The project needs these tools on the machine:

- `signoff`, the project's sign-off command (`signoff help`). Only its last
  line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing
  item is on the pending list, which is not a sign-off.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`.
- Magic 8.3 with the kit's technology and device generators, netgen and
  KLayout (signoff runs the kit's DRC deck in KLayout).
- OpenVAF, which compiles the Verilog-A model.
- Python 3.11 with the packages in `requirements.txt` (the KLayout module
  and scikit-rf among them).

On a fresh machine, one command runs the main job (the drawn core's GDS, then
every bench of the LNA at tt on the extracted core, and the core bench), and
one passes the tests:

    make setup tt
    make setup test

`make layout` writes the core's GDS, `make rules` measures LU.b and the
wide-metal spacing on it, `make signoff` runs the whole sign-off of every
corner and mismatch set, `make diag` the diag, bias and load benches at the
four corners on the schematic, and `make plots` draws the band plots and the
layout picture. `make model` compiles the model to
`build/model/maglessbalun.osdi`, `make records` writes the model's records,
`make results` writes the datasheet's tables (`doc/results.rst` and
`doc/mismatch.rst`, by `scripts/datasheet.py`) from the extracted run of `make
signoff` and schematic runs that it starts, and `make datasheet` builds
`build/doc/datasheet.html` with docutils. `.ci/run` installs what it uses, runs the tests, builds the
layout, runs the rule measurement and `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`.

A whole `make signoff` on this tree took 25 min 39 s of wall time on 8 cores
on the extracted core: 4 corners, 160 mismatch runs, the model bench at four
corners, and the fault reruns of the start-up and model benches (444 s
together), then `signoff/lna_core.toml` in under a minute. Before the core
was drawn, the schematic run took 5 min 42 s. The start-up bench's slow ramp
holds its step at 50 ns. The whole of `.ci/run` on a clean clone, with an
empty HOME, took 31 min 28 s on 8 cores (commit 3ad90ef), about 1.5 minutes
over the 30 minutes aimed at; the model bench and its fault rerun added about
7 minutes to the previous 24 min 4 s. `signoff/lna_core.toml` ends SIGNOFF
PASS there and `signoff/maglessbalun.toml` SIGNOFF OPEN.

## Verification

| Bench | Analysis | Figures |
|---|---|---|
| ac | .ac 1 to 10 GHz | gain_min_db, s11_max_db, imbalance_db, phase_deg |
| noise | .noise to OUTP - OUTN, 3.1 to 4.8 GHz | nf_max_db |
| psrr | .ac at 100 MHz on vdd | psrr_db, and each output's supply gain |
| loop | .ac with Tian's probe at loopa-loopb and at srva-srvb, each with the other loop closed | pm_loop_deg, pm_srv_deg, pm_deg (the worse) |
| startup | .tran from vdd ramps of 1 us and 1 ms, and a reference forced live | settle_us, idd_ratio, line_sensitivity |
| function | .tran from a vdd ramp, then a 4 GHz tone | gain_db, power_mw |
| core | .ac of lna_core, extracted, with the schematic bias (`signoff/lna_core.toml`) | gain_db |
| diag | op, a 20 uA DC step into each output, .ac and .noise at 4 GHz | device margins, Rinc and Rdc of each load, the cancelling transfer, contribution tables (no row) |
| bias | .tran of bias_gm alone with stand-in loads | the bias currents, their headroom and line sensitivity (no row) |
| load | triode_load with stand-in stages | the held ratio, starts from either rail and from a slow ramp (no row) |
| sweep | .ac and .noise from 1 to 10 GHz | the curves of `make plots` |
| model | command bench: block runs of bias_gm and lna_core (op, .ac, .noise, two-tone .tran), the fit, the whole circuit's .ac, and the compiled model's .ac, .noise and two-tone .tran | gain_error_db, iip3_dbm, and the fit errors, gains, noise figures and intercepts behind them |

Every bench of the whole LNA includes `benches/harness.inc` around its own DUT
line (maglessbalun, or lna_core with bias_gm in the loop and core benches):
a supply ramp to `{vdd}`, a 50-ohm port through a 100 pF DC block, and a
`mixer_load` on each output on its own supply. The port resistor is noiseless
and the noise bench prints F = 1 + inoise^2 / (4 k 290 K 50 ohm), because
ngspice 45 reads an instance temperature about 27 K high for noise.
`tests/test_noise_bench.py` runs the bench's own NF computation on a matched
resistive pad of 3 and 6 dB at -40 and 125 C, and finds F = 1 + (L - 1) T /
290 K within 0.01 dB.

The ac, noise, psrr and sweep benches take the live bias point as the
starting guess of their operating point (`benches/live_bias.inc`, the
nodesets of the start-up bench): on the extracted core one mismatch sample
at ff_cold otherwise settled in the bias's dead state. The ac, noise, psrr,
loop and sweep benches include `benches/live_op.inc`,
which checks that the operating point is the one that the end of a 40 us
supply ramp reaches (outp, outn and loopa within 2 mV, and srva as well in the
loop bench), and prints an error and no figure otherwise; a net that is not
there fails it too (`tests/test_live_op.py`). At ff_cold the start-up bench's
forced-live reference converges only through ngspice's transient fallback,
which signoff notes; the bench then checks it against a 10 us transient at
constant vdd (within 2 percent) and checks that the bias core is live.

Row benches probe ports and labelled nets only, because an extracted netlist
renumbers devices; every row of `signoff/maglessbalun.toml` runs on the
extracted core. The diag, bias and load benches probe devices by instance
name, so no row reads them and `make diag` runs them with `--schematic`.

The project's own rows `imbalance_mismatch` and `phase_mismatch` in
`signoff/maglessbalun.toml` judge the imbalance and phase of 20 fixed-seed
mismatch samples at every corner, as the psrr row does. The planted fault
`tests/faults/no_startup.patch` disconnects the start-up injector and must
fail the startup_level row, and `tests/faults/bias_lines_crossed.patch`
crosses two bias lines in the top cell and must fail model_gain; signoff's
faults check confirms both.

The drawn core's checks: DRC and LVS by `signoff run
signoff/lna_core.toml`, with the planted layout fault
`tests/faults/r2_unit_left_out.patch`, which LVS must fail; the project's
own LU.b and wide-metal measurement `layout/rules.py` (`make rules` in CI),
with `tests/test_rules.py`; `scripts/wiring.py`, which sums a net's
capacitors in the extracted netlist, with `tests/test_wiring.py`; and
`tests/test_wired_core.py`, which keeps the schematic-only wired core's
instances equal to the drawn core's schematic.

The review of the plan, with the case that covers each finding, is in
`doc/design_review.rst`. The design failures met so far, with their causes and
fixes, are in `doc/failures.rst`. The hand-run crossings of the
specification's ranges are in `doc/crossings.rst`.
