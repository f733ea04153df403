# maglessbalun

maglessbalun is an inductorless single-ended-to-differential low-noise amplifier
for a 3.1 to 4.8 GHz UWB ranging receiver, on IHP SG13G2. A common-gate (CG)
stage sets the 50-ohm match and drives OUTP in phase with the input. A cascoded
common-source (CS) stage, AC-coupled from the input, drives OUTN in antiphase.
The channel noise of the CG device appears in phase at both outputs and drops
out of OUTP - OUTN. The loads are sg13_lv_pmos devices in triode, and a servo
on their common gate line holds a replica unit at a fixed ratio of incremental
to DC resistance (at ss_hot_bcs, slow devices at 125 C with low-resistance
passives, the line is clamped at vss and the ratio follows the overdrive). A
constant-gm bias feeds every block, and a
full-scale replica loop sets the CS current from the ratio of its replica
loads (about 2.6 times the CG current, against the main loads' 2.5).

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
| cg_stage | outp rfin vb1 icg vss vg1 | M1 (138 um / 0.13 um, 12 fingers), Rb of three 520 ohm rppd units in parallel, the vb1 reference (one M1 finger over 12 Rb), a branch that cancels M1's drain conductance at DC, a two-section filter to the M1 gate (8 pF), whose node vg1 is a port for the antenna diode |
| cs_stage | outn rfin vctl vb2 vss | M2 as eight instances of 19 um / 0.13 um, cascode M2c as two instances of 110 um, Cc of 4 pF, about 30 kohm of rhigh from vctl |
| triode_load | vdd vss outp outn repcg repcs ild iserv srva srvb | R1 of twelve and R2 of thirty 2 um / 0.13 um units, replica loads of twelve and thirty-one units with one slot left idle, the servo (four sense units at each of two currents from ild, an rhigh divider, a two-stage error amplifier, start-up aids), the gate line decoupled to vdd |
| replica_loop | vdd vss vb1 vb2 repcg repcs iota loopa loopb | CG replica (twelve M1 fingers over Rb), CS replica (24 M2 fingers and two M2c instances), an OTA with a thick-oxide pair, loopa from a compensated divider at 3/5 of the way from iota to its output |
| bias_gm | vdd vss icg ild iota iserv vb2 rega regb | beta multiplier with an rppd and rsil resistor and low-voltage cascodes, start-up injector, cascoded PMOS outputs (icg's cascode regulated, its loop broken at rega-regb, and ild's cascode on the same gate), the vb2 generator |
| lna_core | vdd vss rfin outp outn icg ild iota iserv vb2 loopa loopb srva srvb | the four leaves above, 0.55 pF from vb2 to vdd, a 2 um MIM phase trim (about 7 fF) from outp to vss, and the kit's p+ antenna diode (dpantenna, 0.45 um square) from vg1 to vdd; drawn (`layout/lna_core.tcl`) |
| maglessbalun | vdd vss rfin outp outn | lna_core and bias_gm, with loopa joined to loopb, srva to srvb and rega to regb |

`cells/lna_core.spice` holds devices only, for LVS. Schematic runs
(`--schematic`) use `cells/lna_core_wired.spice`, the same instances with the
estimated wire loads of the nets inside the stages, reached by hierarchical
names; a test keeps its instances equal to the drawn core's schematic.

The replica loop and the servo are broken at a port pair of lna_core
(loopa-loopb and srva-srvb), and the icg regulator at a port pair of bias_gm
(rega-regb), so that the loop bench can probe each of the three on the drawn
core as well. `mixer_load` is a bench cell: one sg13_lv_nmos (10 um /
0.13 um, 4 fingers) on each output, standing for the RF transconductor of a
Gilbert mixer.

## Layout

![lna_core as drawn](doc/plots/layout.png)

lna_core is drawn in Magic from the kit's device generators, one file a block
under `layout/` as in `cells/` (`common.tcl` holds the shared procedures), with
plain painting for the wires. `layout/lna_core.tcl` places the blocks and
wires them; `make layout` runs it and writes `build/gds/lna_core.gds`, in which each block is a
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
configurations. The planted fault `tests/faults/r2_units_removed.patch` leaves
one R2 slot of the load array's pattern empty in both live rows, so four R2
units are missing while the gate line, the vdd bus and the drain tracks run
past the gap as before. LVS fails on it for that reason alone: signoff's
faults check reports xload/xl2 as W=60 L=0.13 in the schematic and W=52 in
the layout, with no net shorted or opened.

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
rule, at its limit), and no space under 10 um lies beside a TopMetal2 line
wider than 5 um. `tests/test_rules.py` writes
small layouts with KLayout into a temporary folder and measures them: LU.b on
four sides, two N+ areas in both orders, a tie with no contact and N+ inside a
well; the wide-line space on Metal1 on four sides and on Metal2 beside two
neighbours in both orders, a narrow line, a short run and a partial run; the
wide-line space on Metal3 to Metal5 and the 10 um rule on Metal1 to Metal5,
vertical and horizontal, 5 nm under and over each space and 0.01 um past each
width and run threshold (never exactly at one); the 10 um rule beside two
neighbours in both orders on Metal4, and a Metal2 line that passes the 0.39 um
rule beside it; TopMetal2 above and below 5 um. A missing, unreadable or
cell-less layout must exit 2.

Supply wiring and senses. vss is a 6 um TopMetal2 rail under the core, fed
from the Metal2 strip by stacks every 5 um, clear of rfin, vb1 and the replica
block, which returns its CS replica and Rb replica straight down to it; vdd is
a TopMetal2 rail over the top. Both pins sit on TopMetal2 (vss at the bottom
centre, vdd over the load outputs' centre), so the level above reaches them
from the edges. Over each live row of the load array a 3 um TopMetal1 strap
takes a stack from the Metal1 vdd bus every other slot, and a TopMetal2 plate
over both rows and a 12 um trunk carry the array's current to the top rail.
The CG stage's three Rb units return on Metal3 drops. The replica drains are
fed from the array's joins by their own TopMetal2 lines, and the replica
loop's inputs tap the top live row where the track sits at the mean of its
units; the servo's amplifier, clamp, starve sense and divider tap sensea and
senseb at their units, apart from the lines that carry current. The layout
scripts give the current, at ff, 1.08 V, 125 C, beside the rails, the array's
straps and trunk and the heavy returns. The load array's drain tracks (0.3 um
of Metal2, 0.6 um for outp and outn) stay as first drawn and carry more than
half of the process specification's current density at that corner: they are
the open part of `wiring` in `signoff/pending`.

`signoff/wiring.toml` (kind models) simulates the whole LNA with lna_core
extracted by Magic with its wiring resistance (`parasitics = "rc"`) at tt and
ss_hot_bcs. Its drops bench (`scripts/drops.py`, tests in
`tests/test_drops.py`) solves the whole LNA's operating point from the ac
bench's live-bias guess, fails if the core draws under 1 mA or if the point is
not the one that the end of a supply ramp reaches (`benches/live_op.inc`, as
the row benches), and prints, for
each supply, the drop from its pin to the piece of the net in the core that
lies furthest from it (a piece past its pin counts negative); the ac bench
gives the ac rows on the same netlist. On the core as committed (`signoff run signoff/wiring.toml` in the
clean-clone CI run at f7e0a94, rc extraction):

| Row | tt | ss_hot_bcs | Limit |
|---|---|---|---|
| drop_vdd (mV) | 4.98 (a senseb unit's source) | 6.46 (the same) | 10 |
| drop_vss (mV) | 6.49 (the senseb sink's source) | 8.35 (an Rb unit's end) | 10 |
| gain (dB) | 13.63 | 14.58 | 13 |
| s11 (dB) | -11.69 | -11.05 | -9 |
| imbalance (dB) | +0.39 | +0.47 | -1 to 1 |
| phase (deg) | 184.4 | 188.9 | 170 to 190 |

The rc extraction keeps M1, M2 and M2c split finger by finger, since the
regrouping reads the C-only netlist; the split devices carry a fraction of
their gate resistance (DR17), so these ac figures are not those of the
regrouped rows below. Four CI runs of the core before its phase trim, with one layout, gave ac
figures up to 0.02 dB and 0.26 deg apart while every C-only figure was the
same: the rc netlist that signoff extracts splits and names the wiring's
pieces and their capacitors differently from one run to the next (its line
count the same), so the rc run is not repeatable to that level. Their phase
at ss_hot_bcs was 189.77 to 190.03 deg, and the last of them failed; the
7 fF phase trim on outp gives it 1.1 deg of margin (`doc/failures.rst`). The core as first drawn gave 367.8 mV on vdd, 96.7 mV on
vss and a gain of 6.6 dB at tt on the same run; `doc/failures.rst` gives the
steps between.

Antenna. The xcg plates put 301 um2 of TopMetal1 on each um2 of M1 gate
against the kit's 200 (Ant.b). A p+ diode (dpantenna, 0.45 um square) sits
on vg1 inside the load array's well, reached from the xcg bank on TopMetal1;
the kit's n+ diode stalled ngspice's transients at the point where its model
changes equation (`doc/failures.rst`). `make antenna` (`layout/antenna.py`, in
CI) runs the kit's deck (`run_drc.py --antenna_only`, one thread), prints each
of its 31 rules with its marker count, and fails on any marker, a missing,
empty or unreadable report, an unknown or missing rule, or a deck that ends
without a verdict. The core passes; with the diode left out it reports 24
markers (Ant.b on TopMetal1 and TopMetal2 at the twelve gates).
`tests/test_antenna.py` reads written reports (markers in either order, a
marker in a placed cell, garbled, truncated and incomplete reports) and runs
the deck on a small gate with a 300 um line (flagged), a 150 um line, the
300 um line with a 0.45 um diode (passed) and with a 0.35 um diode, under the
deck's least area (flagged).

Wiring capacitance of the extracted core (`scripts/wiring.py` on the netlist
of `signoff extract signoff/lna_core.toml`, all capacitors on the net, to
ground and to other nets, this tree): rfin 48.2 fF (25.9 fF to vss, 11.0 fF
to the M2 gate through Cc's plate edges, 5.2 fF to outp), outp 71.0 fF besides
the phase trim itself
(36.4 fF to vdd in the load array, 11.7 fF to repcg), outn 66.8 fF (32.8 fF
to vdd, 8.6 fF to the cascode node, 7.4 fF to senseb). The core as first drawn
had 44.6, 63.9 and 64.1 fF, and the schematic estimates 20, 15 and 15 fF.

## Results

Each cell gives the extracted core first and the schematic second. The
extracted figures come from `signoff run signoff/maglessbalun.toml` and
`signoff run signoff/lna_core.toml` in the clean-clone CI run at f7e0a94, the
redrawn core with its phase trim. lna_core is taken from
its layout (C only) with the fingers of its multi-finger devices regrouped
into the schematic's instances (`make extracted`), and bias_gm from its
schematic, so signoff's own table labels every row "on the schematic". The schematic figures come from
`signoff sim signoff/maglessbalun.toml ac noise psrr loop startup function
model --schematic` (the first step of `make results`) on the same commit, with
the estimated wire loads of `cells/lna_core_wired.spice`. The corners are tt
(1.2 V, 27 C), ss_hot (1.08 V, 125 C, passives wcs), ss_cold (1.08 V, -40 C,
wcs), ss_hot_bcs (1.08 V, 125 C, bcs) and ff_cold (1.32 V, -40 C, bcs). A row
with samples gives the range of 20 fixed-seed mismatch samples at each corner
(the least, for psrr).

| Row | Limit | tt | ss_hot | ss_cold | ss_hot_bcs | ff_cold | Status (extracted) |
|---|---|---|---|---|---|---|---|
| nf (dB) | at most 4.5 | 6.39 / 6.65 | 7.43 / 7.71 | 5.48 / 5.75 | 7.34 / 7.54 | 5.74 / 5.99 | open |
| gain (dB) | at least 13 | 13.95 / 13.94 | 13.41 / 13.44 | 14.02 / 14.04 | 14.68 / 14.69 | 13.75 / 13.68 | met |
| s11 (dB) | at most -9 | -13.60 / -12.27 | -13.06 / -11.59 | -13.52 / -11.89 | -13.02 / -12.18 | -13.80 / -12.79 | met |
| imbalance (dB) | -1 to 1 | -0.52 / +0.09 | -0.59 / +0.12 | -0.74 / -0.06 | -0.43 / +0.18 | +0.15 / +0.61 | met |
| phase (deg) | 170 to 190 | 175.7 / 181.2 | 180.1 / 185.6 | 176.3 / 181.9 | 178.8 / 183.8 | 172.8 / 177.9 | met |
| psrr at 100 MHz, 20 samples (dB) | at least 26 | 28.78 / 27.66 | 27.88 / 28.43 | 28.22 / 28.50 | 29.30 / 28.60 | 28.77 / 27.98 | met |
| loop_pm, the worst loop (deg) | at least 50 | 70.0 / 71.2 | 75.3 / 76.4 | 67.3 / 68.8 | 81.2 / 81.9 | 64.4 / 65.5 | met |
| power (mW) | at most 20 | 12.24 / 12.24 |  |  |  |  | met |
| function gain at 4 GHz (dB) | at least 13 | 14.77 / 14.76 | 14.37 / 14.41 | 14.99 / 15.03 | 15.56 / 15.57 | 14.38 / 14.31 | met |
| startup_time (us) | at most 20 | 4.6 / 4.6 | 19.6 / 19.4 | 11.5 / 11.4 | 35.9 / 35.8 | 3.3 / 3.3 | open at ss_hot_bcs |
| startup_level | 0.95 to 1.05 | 1.000 / 1.000 | 1.000 / 1.000 | 1.001 / 1.001 | 1.000 / 1.000 | 1.000 / 1.000 | met |
| imbalance, 20 samples (dB) | -1 to 1 | -1.23 to +0.03 / -0.52 to +0.91 | -1.13 to -0.17 / -0.36 to +0.75 | -1.45 to -0.18 / -0.45 to +0.82 | -0.93 to -0.08 / -0.31 to +0.76 | -0.64 to +0.74 / -0.04 to +1.49 | open (9 of 100 outside) |
| phase, 20 samples (deg) | 170 to 190 | 174.5 to 178.0 / 179.6 to 182.8 | 178.8 to 182.4 / 183.7 to 187.1 | 174.9 to 178.8 / 179.7 to 183.7 | 177.8 to 181.1 / 181.9 to 185.4 | 171.2 to 174.6 / 176.8 to 179.6 | met |
| model_gain (dB) | -1 to 1 | -0.16 / -0.26 | -0.18 / -0.29 | -0.16 / -0.27 | -0.19 / -0.30 | -0.12 / -0.22 | met |
| core_gain, `signoff/lna_core.toml` (dB) | at least 13 | 14.78 / 15.07 | 14.39 / 14.80 | 15.00 / 15.42 | 15.59 / 15.86 | 14.39 / 14.53 | met |
| psrr_swept, 100 kHz to 1 GHz (dB, stretch) | at least 26 | 16.4 / 16.2 | 13.7 / 14.4 | 15.8 / 15.9 | 10.1 / 10.6 | 17.9 / 18.6 | missed |

core_gain comes from `signoff run signoff/lna_core.toml` (extracted) and
`signoff sim signoff/lna_core.toml core --schematic`; that configuration's
schematic holds no wire loads, since LVS reads it. Of the stretch rows,
nf_typ is missed at 6.39 dB against 3 dB, iip3, from the model, is met at
-5.3, -3.9, -6.5, -2.1 and -5.8 dBm, and psrr_swept is missed at every
corner, worst at 0.5 to 0.9 MHz. model_gain and iip3 are figures of the
model bench in the same run (see the Model section); the model is fitted to
and judged against the extracted circuit. Every open row, with its reason, is
listed in `signoff/pending`. The locked limits give the nf row its
out_of_reach records as sentences, while signoff reads each entry as the path
of a record file, so it reports the row as an error (no such file) under its
pending entry.

The balance was centred on the core as first drawn. The redraw and the phase
trim moved the extracted imbalance by -0.21 to -0.33 dB at each corner, the
gain by -0.15 to -0.22 dB and S11 by 0.14 to 0.23 dB (against the clean-clone
run at 2fce2ad, before the redraw: -0.25, -0.28, -0.41, -0.18 and +0.36 dB of
imbalance, a least gain of 13.62 dB); the trim's own share is given in
`doc/failures.rst`. The schematic, whose wire loads are estimates, reads 0.5
to 0.7 dB higher in imbalance. The extracted core has 0.01 dB more gain than
the schematic and 0.3 dB less noise at tt, and 0.8 to 1.6 dB better S11.

### Split netlist

Magic extracts M1, M2 and M2c one finger an instance, and the kit's RF model
adds its gate resistance offset once an instance, so that netlist carries a
fraction of the drawn devices' gate resistance. The rows above are judged on
the regrouped netlist (`scripts/regroup.py`), in which each multi-finger
device of the schematic is one instance again and every extracted capacitor
stays. For comparison, the split netlist of the same layout gives (`signoff
sim` of the ac and noise benches on this tree with a scratch copy of the
configuration that names `build/extracted/lna_core.spice`, nominal sample):

| Row | tt | ss_hot | ss_cold | ss_hot_bcs | ff_cold |
|---|---|---|---|---|---|
| nf (dB) | 6.29 | 7.29 | 5.39 | 7.19 | 5.67 |
| gain (dB) | 14.44 | 13.89 | 14.53 | 15.21 | 14.21 |
| s11 (dB) | -10.72 | -10.55 | -10.68 | -10.11 | -10.64 |
| imbalance (dB) | +0.42 | +0.35 | +0.29 | +0.62 | +1.02 |
| phase (deg) | 182.4 | 186.3 | 182.9 | 185.9 | 180.1 |

The split netlist reads about 1 dB higher in imbalance, 6 to 7 deg more in phase
and 0.1 dB lower in NF, with 2.5 to 3.2 dB worse S11, and misses the
imbalance at ff_cold. The 16 fF trim on outp
that had centred the balance on it is gone; the 7 fF MIM on outp now is a
phase trim for the rc extraction (`doc/failures.rst`). On the regrouped netlist the
balance is centred by the CS replica instead, with one of its thirty-two
units left idle in its slot (`doc/failures.rst` gives the attempts).

### Loops

The loop bench breaks each loop in turn with the other two closed and prints
its phase margin, unity-gain frequency, low-frequency loop gain and the
distance of the loop amplifier's output from the nearer rail. From the same
run (extracted core, nominal supply):

| Corner | Replica loop | Load servo | icg regulator |
|---|---|---|---|
| tt | 85.3 deg, 0.47 MHz, 43.4 dB, 364 mV | 70.0 deg, 4.99 MHz, 31.4 dB, 284 mV | 87.5 deg, 1.09 MHz, 29.7 dB, 425 mV |
| ss_hot | 85.4 deg, 0.34 MHz, 40.6 dB, 217 mV | 75.3 deg, 2.84 MHz, 25.4 dB, 118 mV | 89.5 deg, 0.71 MHz, 27.1 dB, 398 mV |
| ss_cold | 87.6 deg, 0.35 MHz, 44.2 dB, 185 mV | 67.3 deg, 5.51 MHz, 33.4 dB, 145 mV | 86.6 deg, 1.14 MHz, 31.7 dB, 496 mV |
| ss_hot_bcs | 81.2 deg, 0.57 MHz, 38.0 dB, 171 mV | 94.0 deg, 1.54 MHz, 13.6 dB, 34 mV | 89.9 deg, 0.89 MHz, 25.3 dB, 427 mV |
| ff_cold | 84.8 deg, 0.63 MHz, 43.6 dB, 513 mV | 64.4 deg, 7.77 MHz, 34.9 dB, 444 mV | 86.0 deg, 1.62 MHz, 30.7 dB, 421 mV |

At 0.9 vdd (`signoff sim signoff/maglessbalun.toml loop --at vdd=0.972`, this
tree, nominal sample) the servo's gate line is 73.7 mV from vss with 23.6 dB
at tt, 27.9 mV with 13.7 dB at ss_hot and 118.6 mV with 32.2 dB at ff_cold,
and the regulator keeps 26.5 dB or more. At ss_hot_bcs the servo has no loop
gain above one there, and at ss_cold the bench gives no figure, because its
operating point lies 3.5 mV from where the supply ramp ends.

The servo holds its range at every corner at the nominal supply except
ss_hot_bcs. There the gate line is clamped at vss by design: the loads are
fully on and their resistance is set by the overdrive alone, the servo's
loop gain is 13.6 dB, and the ac rows still hold (imbalance -0.43 dB, phase 178.8 deg, least gain 14.68 dB, S11 -13.02 dB). The bias takes three quarters
of its resistor in rsil, so that the current rises less at 125 C, and three
shares of rsil were tried without giving ss_hot_bcs a loop at 0.9 vdd
(`doc/failures.rst`). The range of 100 mV at 0.9 vdd and a row holding every
regulating loop at 20 dB stay in `signoff/pending` (servo_range, loop_gain).

startup_time misses at ss_hot_bcs only (35.9 us, line sensitivity 0.44).
With the gate line clamped, OUTP falls faster than vdd over the last tenth of
the ramp and M1's drain conductance moves I1. At ss_hot, where the servo now
keeps its loop, it is 19.6 us.

The sampled imbalance misses in 9 samples of 100 on the redrawn core, worst
-1.450 dB at ss_cold (sample 6), and reaches +0.742 dB at ff_cold; the
nominal balance spans -0.74 to +0.15 dB over the corners. Before the phase
trim the samples added 0.44 dB of sigma at tt, and runs with the kit's
mismatch switched off group by group (`doc/failures.rst`, Balance under mismatch on the redrawn core) put
0.38 dB of that sigma on M2, which the replica loop biases by voltage, on the
CG and CS replicas and on their loads: random errors, which placement in
common centroid does not change. With those devices' mismatch off the
spread at tt is -0.67 to +0.14 dB (sigma 0.22 dB), so the row waits for a
loop that sets M2's current from the outputs' own DC levels. A scratch
prototype of that loop on the schematic (the replica OTA's pair on outp and
outn through 20 kohm) cut the sigma at tt from 0.33 to 0.12 dB and moved the
balance by +0.5 dB; it was not kept (`doc/failures.rst`).

![Gain, S11 and noise figure against frequency, extracted core](doc/plots/band_extracted.png)

The curves come from the sweep bench on the extracted core with its fingers
regrouped, at the five corners, drawn by `make plots` (`scripts/plots.py`,
which also draws `doc/plots/band_schematic.png` from the schematic). The band
of the specification is shaded, and each limit is a dashed line.

### Operating point

From the diag bench (`make diag`, schematic, nominal sample, this tree). The
loads' Rdc and Rinc come from a 20 uA DC step into each output.

| Corner | Supply current (mA) | OUTP, OUTN (V) | Load gate (V) | R1 Rdc, Rinc (ohm) | R1 Rinc/Rdc | R2 Rinc/Rdc | Least VDS - Vdsat, M1 M2 M2c (mV) |
|---|---|---|---|---|---|---|---|
| tt | 10.20 | 0.985, 0.972 | 0.284 | 170, 283 | 1.66 | 1.71 | 617, 181, 432 |
| ss_hot | 9.83 | 0.831, 0.818 | 0.118 | 203, 353 | 1.74 | 1.79 | 424, 189, 227 |
| ss_cold | 7.90 | 0.883, 0.875 | 0.145 | 199, 350 | 1.76 | 1.80 | 576, 152, 423 |
| ss_hot_bcs | 13.42 | 0.776, 0.761 | 0.034 | 181, 325 | 1.79 | 1.85 | 326, 173, 155 |
| ff_cold | 11.16 | 1.137, 1.125 | 0.444 | 133, 209 | 1.56 | 1.62 | 787, 179, 605 |

The replicas sit within 20 mV of their main devices' margins, and the OTA
tails keep 118 mV or more. The sense units run at 0.55 to 0.59 and 1.28 to
1.38 of the load unit current. R2 reads a higher ratio than R1 because the
replica loads stand at 31 to 12 units against the main loads' 30 to 12, which
runs the CS stage about 3 percent above the load ratio and centres the
balance. At ss_hot_bcs the gate line is 34 mV from vss and the ratio is set
by the overdrive, not the servo (see Loops).

## Noise

The noise figure misses its limit at every corner. The contribution tables at
4 GHz, tt, from the diag bench (schematic, `make diag` on this tree), give each source's share of the
output noise power at each output. The 50-ohm source is taken at 290 K.

| Source | OUTP | OUTN | OUTP - OUTN |
|---|---|---|---|
| 50-ohm source | 11.5 % | 11.6 % | 22.5 % |
| load R1 | 48.0 % | 0.5 % | 28.8 % |
| load R2 | 0.0 % | 39.1 % | 18.4 % |
| CS device M2 | 0.2 % | 33.6 % | 15.6 % |
| Rb | 3.4 % | 3.5 % | 6.7 % |
| CG device M1 | 36.7 % | 9.4 % | 6.6 % |
| cascode M2c | 0.0 % | 2.3 % | 1.4 % |
| spot noise figure | 9.41 dB | 9.35 dB | 6.48 dB |

The cancelling is shown directly by the diag bench (same runs, schematic)
with a test current across M1 (drain to source) at 4 GHz. Its transfer to OUTP alone is 40.3 dBohm and to OUTP - OUTN
36.5 dBohm, while the signal gain from rfin rises by 5.9 dB from OUTP to
OUTP - OUTN, so M1's noise is suppressed by 9.7 dB relative to the signal (9.1
to 9.8 dB over the five corners). The residual (2 Rs / (Rs + Rb))^2, 0.20 at
Rb = 173 ohm, and the 6 dB by which the signal rises from OUTP to OUTP - OUTN
lead one to expect about 13 dB. The cancelling itself falls with frequency:
on the circuit before the bias moved to rsil, the test current's transfer to
OUTP - OUTN lay 6.2 dB below its transfer to OUTP at 0.5 GHz and 4.4 dB below
at 4 GHz (diag bench at tt with its frequency moved to 0.5 GHz for one scratch
run, schematic), as the CS path's lag grows. On this tree it lies 3.8 dB below
at 4 GHz.

In the plan's terms, F - 1 is (T / 290 K) times the sum of Rs/Rb, the CS
terms, the load term fnt k(eta) gd0 (1 + 1/n) / (gm1'^2 Rs) and the residual
CG term. Measured at tt and 4 GHz by the diag bench (schematic), in units of the
source's own noise, the terms are: loads 2.10 (R1 1.28, R2 0.82), M2 0.69, Rb 0.30, M1 0.29 and M2c
0.06, for F - 1 = 3.45. The Rb term is the expected Rs/Rb = 0.29. With
Rinc/Rdc = 1.66 (eta about 0.57, gd0 about 8.2 mS), fnt = 1.85 and gm1' about
14 mS, the load expression gives 1.7, against the measured 2.10. At ss_hot
F - 1 is 4.62, 1.34 times that at tt, and the loads' share is 49 percent.

The load term is at its floor. gm1' is fixed by the match (gm1' + 1/Rb =
1/Rs), n = 2.5 by the balance, Rinc1 by the drop that the overdrive allows at
1.08 V (the servo's gate line is clamped at vss at ss_hot_bcs), and a higher Rinc/Rdc buys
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

On the redrawn core (the CI run at f7e0a94) the model's gain is 0.12 to
0.19 dB below the whole circuit's at the five corners, and its IIP3 is
-5.3 dBm at tt (-2.1 to -6.5 dBm over the corners). The core block's own
two-tone run, with the outputs unloaded, gives -6.1 dBm at tt (-2.9 to
-7.4 dBm), so the model reads 0.7 to 0.9 dB higher than the block. The model bench takes about
a minute a corner.

The planted fault `tests/faults/bias_lines_crossed.patch` crosses icg and ild
where the top cell connects the core. Neither block run contains the top
cell, so the model keeps its gain while the whole circuit's falls to 5 to
9 dB, and model_gain must fail; signoff's faults check confirms it at every
corner.

`make records` fits the model at the five corners, keeps the cards in
`model/params/` and runs `scripts/records.py`, which simulates the model alone
(with the mixer loads) and writes `records/band_C.csv` (gain, S11, NF,
imbalance and phase from 0.5 to 10 GHz), `records/maglessbalun_C.s3p` (the
three-port S-parameters at 50 ohm, by scikit-rf) and `records/two_tone_C.csv`
(IIP3 at 4 GHz against tone spacing from 10 to 400 MHz and level from -40 to
-15 dBm), and the plots `doc/plots/model_band.png` and
`doc/plots/model_two_tone.png`. These files are generated and committed with
their generator. The intercept moves with level, from -6.2 dBm at -40 dBm to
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
every bench of the LNA at tt on the extracted and regrouped core, and the core bench), and
one passes the tests:

    make setup tt
    make setup test

`make layout` writes the core's GDS, `make rules` measures LU.b and the
wide-metal spacing on it, `make extracted` extracts the core with `signoff
extract` and regroups its fingers into the schematic's instances
(`scripts/regroup.py`, which writes `build/regrouped/lna_core.spice`, the
netlist that every row simulates), `make signoff` runs the whole sign-off of every
corner and mismatch set, `make diag` the diag, bias and load benches at the
five corners on the schematic, and `make plots` draws the band plots and the
layout picture. `make model` compiles the model to
`build/model/maglessbalun.osdi`, `make records` writes the model's records,
`make results` writes the datasheet's tables (`doc/results.rst` and
`doc/mismatch.rst`, by `scripts/datasheet.py`) from the extracted run of `make
signoff` and schematic runs that it starts, and `make datasheet` builds
`build/doc/datasheet.html` with docutils. `.ci/run` installs what it uses, runs the tests, builds the
layout, runs the rule measurement and `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`.

The whole of `.ci/run` on a clean clone, with an empty HOME, took 13 min 53 s
on 8 cores at f7e0a94, the redrawn core with its phase trim, with no other
job on the machine (318 tests); runs of the core before the trim took 15 min
23 s to 16 min 31 s. The spec check of `signoff/maglessbalun.toml` took 515 s (five
corners, 200 mismatch runs of the ac and psrr benches, the model bench at
each corner) and its fault reruns 95 s; `signoff/wiring.toml` took 132 s
(the rc extraction, the drops and ac benches at two corners), and
`signoff/lna_core.toml`, the layout, the rule measurement and the antenna
deck about a minute together. At tt with one thread a run (`signoff sim`,
nominal sample, this tree) the start-up bench took 201 s beside the function
and ac benches, the longest; earlier, alone, the loop bench took 42 s and the
swept psrr bench 25 s. The start-up bench's slow ramp takes a step of at
most 0.25 us, which gives the settling times of a 50 ns step within 0.03 us
at a third of the time. An earlier run at four corners, with the 50 ns step,
took 31 min 28 s. `signoff/lna_core.toml` and `signoff/wiring.toml` end
SIGNOFF PASS and `signoff/maglessbalun.toml` SIGNOFF OPEN.

## Verification

| Bench | Analysis | Figures |
|---|---|---|
| ac | .ac 1 to 10 GHz | gain_min_db, s11_max_db, imbalance_db, phase_deg |
| noise | .noise to OUTP - OUTN, 3.1 to 4.8 GHz | nf_max_db |
| psrr | .ac at 100 MHz on vdd, and from 100 kHz to 1 GHz | psrr_db and each output's supply gain, psrr_min_db with its frequency and both supply gains there |
| loop | .ac with Tian's probe at loopa-loopb, srva-srvb and rega-regb, each with the other two closed | margin, unity-gain frequency, low-frequency gain and rail distance of each loop (pm_loop_deg, pm_srv_deg, pm_reg_deg, ...), pm_deg (the worst), gain_min_db, rail_min_mv |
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

The ac, noise, psrr, sweep and diag benches take the live bias point as the
starting guess of their operating point (`benches/live_bias.inc`, the
nodesets of the start-up bench): on the extracted core one mismatch sample
at ff_cold otherwise settled in the bias's dead state. The guess also puts
loopa at 0.6 V and the servo's gate line at 0.15 V, since the planted
bias_lines_crossed fault otherwise settled at ss_cold with both outputs near
vss. The ac, noise, psrr,
loop, sweep and diag benches and the drops bench include `benches/live_op.inc`,
which checks that the operating point is the one that the end of a 40 us
supply ramp reaches (outp, outn and loopa within 2 mV, and srva and rega in the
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
mismatch samples at every corner, as the psrr row does, and the stretch row
`psrr_swept` prints the worst supply rejection of the sweep. The planted fault
`tests/faults/no_startup.patch` disconnects the start-up injector and must
fail the startup_level row, and `tests/faults/bias_lines_crossed.patch`
crosses two bias lines in the top cell and must fail model_gain; signoff's
faults check confirms both.

The drawn core's checks: DRC and LVS by `signoff run
signoff/lna_core.toml`, with the planted layout fault
`tests/faults/r2_units_removed.patch`, which LVS must fail; the project's
own LU.b and wide-metal measurement `layout/rules.py` (`make rules` in CI),
with `tests/test_rules.py`; `scripts/wiring.py`, which sums a net's
capacitors in the extracted netlist, with `tests/test_wiring.py`; the kit's
antenna deck by `layout/antenna.py` (`make antenna` in CI), with
`tests/test_antenna.py`; the supply drops and ac rows on the rc extraction
by `signoff run signoff/wiring.toml`, with `tests/test_drops.py`; and
`tests/test_wired_core.py`, which keeps the schematic-only wired core's
instances equal to the drawn core's schematic.

The review of the plan, with the case that covers each finding, is in
`doc/design_review.rst`. The design failures met so far, with their causes and
fixes, are in `doc/failures.rst`. The hand-run crossings of the
specification's ranges are in `doc/crossings.rst`.
