Design review
=============

The plan was reviewed against the specification before the first circuit was
drawn (DR1 to DR10), and the second plan after the first circuit had been
measured (DR11 to DR15, B1 and B2). The drawn and modelled second plan, and
the third plan, were reviewed from a whole CI run, held-out runs on the
extracted core and readings of the circuits, layout, model and records
(DR16 to DR32). The first review was worked by hand from the kit's model
files. The last column names the bench or run that covers each
finding. A row marked open is also listed in ``signoff/pending``. Figures are
from the extracted core unless the schematic is named, and name their run;
``signoff run`` means the whole run of ``signoff/maglessbalun.toml`` in
``.ci/run`` on a clean clone at 2fce2ad, with lna_core from its layout, its
fingers regrouped into the schematic's instances, and bias_gm from its
schematic; ``signoff run``, this tree, means the same run on the redrawn
core with its phase trim, in the clean-clone CI run at f7e0a94. The corners are tt, ss_hot, ss_cold, ss_hot_bcs and ff_cold, in
that order wherever five figures are given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - Load noise dominates the noise figure. A triode load at VSD/Vov of 0.6
       has channel noise 0.74 gd0, and the kit multiplies the PMOS thermal
       noise by 1.85, so the load term is 0.75 to 1.5 and NF reaches 5.1 to
       6.5 dB at ss_hot.
     - fatal
     - Confirmed. The loads are the largest term at every corner (47 percent
       of the differential noise at tt, diag bench). Every lever of the plan
       was spent, and four attempts are recorded in ``doc/failures.rst``. NF
       is 6.39, 7.43, 5.48, 7.34 and 5.74 dB (``signoff run``, this tree). The same core with rppd loads of the same incremental
       resistance (scratch run) gives 4.77 dB at tt and 5.38 dB at ss_hot.
       Open, with the analysis in the README.
     - ``nf`` at every corner, the diag bench's contribution tables
   * - DR2
     - The outputs follow vdd by different amounts. With the cascode gate on
       vdd and M1 at L = 0.13 um, OUTP - OUTN carries 0.08 to 0.16 of the
       ripple, 16 to 22 dB against 26 dB.
     - fatal
     - The cascode gate has its own bias vb2, partly decoupled to vdd
       (0.55 pF), so that vb2's ripple lowers OUTN's supply gain to OUTP's,
       and the M1 gate filter holds 8 pF. The worst of 20 samples at 100 MHz
       is 29.3, 27.8, 29.4, 28.7 and 29.6 dB (``signoff run``). Closed at
       100 MHz; the rejection below 100 MHz is DR22.
     - ``psrr``, 20 mismatch samples at every corner
   * - DR3
     - The phase budget had no room for the cascode node of the CS stage
       (7 to 8 degrees at 4 GHz).
     - serious
     - OUTP keeps the longer output time constant (its pole near 3.3 GHz
       against OUTN's near 6.8 GHz at tt), which takes back the lag of the
       cascode node. The phase is 174.4 to 181.8 deg at the five corners
       (``signoff run``), and over 100 mismatch samples it spans 172.5 to
       183.8 deg. Closed.
     - ``phase`` at every corner
   * - DR4
     - The balance rule left out gmb1, the Cc divider and the output
       resistance of M1, a net error of +0.7 to +1.5 dB.
     - serious
     - M2 and M2c were sized from four-corner runs for equal output amplitudes
       at 4 GHz, with M1 at M2's length, and the replica loop sets only the
       current ratio. The CS replica, with one of its thirty-two units left
       idle, centres the extracted core. The nominal imbalance is -0.74 to
       +0.15 dB over the corners on the redrawn core (``signoff run``, this
       tree). Closed; see DR11.
     - ``imbalance`` at every corner
   * - DR5
     - Triode loads turn main-to-replica current mismatch into gain imbalance,
       0.8 to 1.9 dB at one sigma near saturation.
     - serious
     - Replicas at full scale, built of the main devices' own units, loads held at
       Rinc/Rdc of about 1.6 by the servo, and every array built of repeated
       instances, because the kit's mismatch model draws one length error for
       each instance. A scratch attribution (mismatch switched off group by
       group with the kit's ``mm_ok``) guided it. The attribution at tt (schematic) fell from 0.45 to 0.28 dB of sigma. On the redrawn core the imbalance spans -1.450 to +0.742 dB over 100 samples, 9 outside (``signoff run``, this tree), and the same attribution on the extracted core at tt, before the phase trim, puts 0.38 of its 0.44 dB of sigma on M2, the replicas and their loads (``doc/failures.rst``). Open.
     - ``imbalance_mismatch`` and ``phase_mismatch``, 20 samples at every
       corner, and the samples of ``psrr``
   * - DR6
     - vb1 headroom binds at ss_hot, where the constant-gm bias raises I1 and
       vb1 approaches vdd, so the PMOS that feeds the vb1 diode leaves
       saturation.
     - serious
     - Rb is 173 ohm, M1 is 0.13 um long, and the icg output's cascode is
       regulated. vb1 was 0.85 V at ss_hot (diag bench, schematic, before the
       bias took rsil), and the least gain there is 13.41 dB on the redrawn
       core (``signoff run``, this tree). ss_hot_bcs is now a corner of CI and
       holds its gain, match and phase (14.68 dB, -13.02 dB, 178.8 deg), and the two other
       crossings hold their rows (``doc/crossings.rst``). Closed.
     - ``function``, ``gain`` and ``s11`` at ss_hot and ss_hot_bcs, and the
       crossing runs
   * - DR7
     - The start-up bench can pass with a broken start-up circuit, when PMOS
       gate lines decoupled to vss start the core on a fast ramp, or when the
       reference comes from a dead operating point.
     - serious
     - PMOS gate lines are decoupled to vdd, the reference is the live
       operating point forced with .nodeset and taken from a transient, the
       absolute idle current is printed, and ramps of 1 us and 1 ms are run.
     - ``startup_time`` and ``startup_level``, and the fault
       ``startup_disconnected``
   * - DR8
     - The load operating point contradicted itself (VSD/Vov of 0.6 gives
       Rinc/Rdc of 1.75, and a 0.3 V drop needs more overdrive than ss_cold
       allows).
     - minor
     - One operating point, held by the servo. The diag bench (schematic) reads Rinc/Rdc
       of 1.66, 1.74, 1.76, 1.79 and 1.56 for R1. At ss_hot_bcs the gate line
       is clamped at vss, so the ratio there is set by the overdrive, not
       the servo.
     - the diag bench, Rinc and Rdc from a 20 uA DC step at every corner
   * - DR9
     - The residual CG noise at the differential output is (2 Rs / (Rs +
       Rb))^2 of its share at OUTP alone, not (Rs/Rb)^2.
     - minor
     - Rb is 300 ohm, for about 0.08.
     - contribution table of the noise bench
   * - DR10
     - The CPU-time sum of the plan was wrong by a factor of two to three.
     - minor
     - Benches run side by side, and a whole run is timed.
     - the time of a whole ``signoff run``, in the README
   * - R1
     - Only one row would be judged on the drawn core, so wiring capacitance
       at rfin (0.1 pF moves S11 from -10.5 to -8.7 dB) or a lost 0.2 dB of
       noise margin would pass CI.
     - serious
     - lna_core is drawn and is a leaf of ``signoff/maglessbalun.toml``
       with its layout, so every row of that configuration (nf, gain, s11,
       imbalance, phase, psrr, loop_pm, start-up, function and the mismatch
       rows) runs on the extracted core at every corner; rfin carries 45 fF
       there and S11 is -13.20 dB at worst. Closed.
     - every row of ``signoff/maglessbalun.toml``; ``core_gain`` in
       ``signoff/lna_core.toml``
   * - R2
     - The ss_hot noise budget assumed a 0.4 V load drop that 1.08 V cannot
       give at VSD/Vov of 0.5, and the imbalance row has no mismatch samples,
       so noise could be bought with balance.
     - serious
     - Confirmed by a scratch simulation of a single load (not committed),
       schematic: with its gate at 0.1 V the
       drop at Rinc/Rdc = 1.5 is 0.27 V at tt and 0.21 V at ss_hot. In the
       whole circuit (``signoff run``, schematic) the loads sit at Rinc/Rdc
       of 2.0 at ss_hot. An imbalance
       row with 20 mismatch samples at ss_hot was added to the project's
       configuration, and was missed (-3.2 dB worst). It is replaced by the
       rows of DR14.
     - ``imbalance_mismatch`` at every corner
   * - DR11
     - Balance needs gm2/I2 = gm1'/I1 less what M1's output resistance takes
       from OUTP, because both loads share one gate line and one drop. M2 at
       L = 0.13 um tops out near 11 /V, and the first circuit balanced only
       through M1's output resistance.
     - fatal
     - M1 now has the same length as M2 (0.13 um), so both devices move alike
       over temperature and process, and the balance is set by M2's width and
       by M2c's width, which also sets OUTN's pole. The nominal imbalance is
       -0.25, -0.28, -0.41, -0.18 and +0.36 dB and the phase 177.3, 181.8,
       178.0, 180.3 and 174.4 deg (``signoff run``). Closed.
     - ``imbalance`` and ``phase`` at every corner, nominal and 20 samples
   * - DR12
     - The five-transistor OTAs cannot reach their output levels: the servo
       must drive the gate line to 0.05 to 0.3 V, below its tail, and the
       replica OTA at ff_cold must bring loopa about 0.6 V below repcg.
     - fatal
     - The servo is a two-stage amplifier whose NMOS sink reaches vss. The
       replica OTA has a thick-oxide pair and takes loopa from a compensated
       rhigh divider. The tails keep 118 mV or more of VDS - Vdsat at every corner (diag
       bench), the replica OTA's tail +17 mV at ss_hot and 0.972 V (scratch
       run), and the loops keep 63.7 deg or more (``signoff run``). Closed.
     - ``loop_pm`` (both loops), the diag bench's tail margins
   * - DR13
     - The CG stack does not fit at ss_hot and at 0.92 vdd, where the
       startup_time row asks the currents to be settled.
     - serious
     - No cascode on M1; Rb lowered to 173 ohm and M1 shortened, so vb1 is
       0.85 V at ss_hot against 0.98 V before. startup_time is 4.6, 19.6,
       11.5, 36.0 and 3.3 us (``signoff run``). At ss_hot_bcs, with a line
       sensitivity of 0.44, the servo's gate line is clamped at vss and M1's
       drain conductance moves I1; a lower vb1 would cost 0.3 dB of NF. Open
       at ss_hot_bcs.
     - ``startup_time`` and the startup bench's line sensitivity, and the
       crossing runs
   * - DR14
     - Replica and load mismatch break the imbalance rows (sigma 0.95 dB at
       tt in the first circuit, about 0.45 dB needed).
     - serious
     - As DR5. On the redrawn core imbalance_mismatch spans -1.450 to
       +0.742 dB, 9 samples of 100 outside, and phase_mismatch 171.2 to
       182.4 deg, inside (``signoff run``, this tree). Open.
     - ``imbalance_mismatch`` and ``phase_mismatch``, 20 samples at every
       corner
   * - DR15
     - The servo loop cannot be probed on the drawn core, and wire loads
       break LVS.
     - serious
     - The servo breaks at srva-srvb like loopa-loopb, and the loop bench
       prints each loop's margin with the others closed. On the extracted core
       the replica loop keeps 81.3 to 87.7 deg, the servo 63.7 to 93.8 deg
       and the icg regulator 86.0 to 89.9 deg at the five corners
       (``signoff run``). The
       wire loads moved to ``cells/lna_core_wired.spice``, which only
       schematic runs use, and LVS matches the drawn core. Closed.
     - ``loop_pm`` at every corner; the lvs check of ``signoff/lna_core.toml``
   * - B1
     - The noise bench's source resistor was at 317 K, because ngspice 45
       reads an instance temperature about 27 K high for noise, so every NF
       read 0.07 to 0.14 dB high.
     - serious
     - The port resistor is noiseless and the bench prints F from inoise at
       290 K.
     - ``tests/test_noise_bench.py``: the bench's computation on a matched
       pad of 3 and 6 dB at -40 and 125 C, within 0.01 dB
   * - B2
     - Row benches probed devices by instance name, which an extracted
       netlist renumbers, so those rows would be void on the drawn core.
     - serious
     - Row benches probe ports and labelled nets only. Operating points,
       Rinc and Rdc and the contribution tables are in the diag bench, which
       no row uses.
     - the rows of ``signoff/maglessbalun.toml``, which run on the
       extracted core
   * - DR16
     - The C-only extraction hides the wiring resistance. With ``parasitics =
       "rc"`` at tt the core draws 8.0 mA, the gain falls to 6.5 dB, S11 to
       -5.7 dB and the imbalance to +9.1 dB, because the load array's 9 mA
       reaches vdd through one 0.4 um Metal3 drop and one via3.
     - fatal
     - TopMetal2 rails over and under the core with the pins on them, a
       TopMetal1 strap and stacks over each live load row, a TopMetal2 plate
       and trunk from the array, the replicas' and Rb's returns straight to
       the vss rail, and Kelvin senses on repcg, repcs, sensea and senseb.
       ``signoff/wiring.toml`` runs the rc extraction at tt and ss_hot_bcs:
       drops of 4.98 and 6.46 mV on vdd and 6.49 and 8.35 mV on vss, gain
       13.63 and 14.58 dB, S11 -11.69 and -11.05 dB, imbalance +0.39 and
       +0.47 dB, phase 184.4 and 188.9 deg (CI run at f7e0a94), every row
       met. Before the 7 fF phase trim on outp the phase at ss_hot_bcs was
       189.77 to 190.03 deg over four CI runs, the rc extraction not being
       repeatable run to run. Open for the load
       array's drain tracks, which stay under-sized (DR32).
     - ``signoff/wiring.toml``; ``wiring`` in ``signoff/pending``
   * - DR17
     - Magic extracts M1, M2 and M2c finger by finger, and the kit's RF model
       adds its gate resistance offset once an instance, so the extracted
       core had a fraction of the drawn gate resistance. Merged back, the
       imbalance was -1.06 to -1.30 dB at tt, ss_hot and ss_cold.
     - fatal
     - ``scripts/regroup.py`` merges the fingers into the schematic's
       instances, and both configurations sign off on its output. The trim
       on outp was removed and one CS replica unit left idle, which brings
       the nominal imbalance to -0.25, -0.28, -0.41, -0.18 and +0.36 dB and
       the phase to 177.3, 181.8, 178.0, 180.3 and 174.4 deg at tt, ss_hot,
       ss_cold, ss_hot_bcs and ff_cold (``signoff run``). The split netlist's
       figures stand beside in the README. Closed, with the sampled
       imbalance open as DR14.
     - ``imbalance`` and ``phase`` at five corners; ``tests/test_regroup.py``
   * - DR18
     - The replicas sit 124 to 157 um from their devices, with other contacts
       and no common guard, and no row sees stress or gradients.
     - serious
     - Open. The replicas are not yet moved. Runs with the kit's mismatch
       switched off group by group (``doc/failures.rst``, Balance under
       mismatch on the redrawn core) show that the sampled imbalance comes
       from random errors of M2, the replicas and their loads (0.38 of
       0.44 dB sigma at tt), which placement does not change; the replica
       block is to be redrawn with a loop on the outputs' DC levels, and
       placed against gradients then.
     - ``replica_centroid`` and ``imbalance_mismatch`` in ``signoff/pending``
   * - DR19
     - The kit's antenna deck flags all twelve M1 gates (ratio 301 against
       200), and no check runs the antenna rules.
     - serious
     - The kit's p+ antenna diode (dpantenna, 0.45 um square) on vg1, in the
       load array's well; the kit's n+ diode stalled ngspice's transients
       (``doc/failures.rst``). ``make antenna`` runs the kit's deck on one
       thread in CI and fails on any marker, a missing or unreadable report
       or a crash: the core passes, and without the diode it reports 24
       markers. Closed.
     - ``make antenna``; ``tests/test_antenna.py`` (written reports, and the
       deck on a small gate with a long line, with and without a diode)
   * - DR20
     - The sense units ran from ild, I1/22 at tt against the I1/20 that the
       sense ratio assumes, and the servo's gate line had no range at ss_hot
       (49 mV) and no loop at ss_hot_bcs.
     - serious
     - ild's cascode now shares icg's regulated gate, so ild is a fixed share
       of icg. Three quarters of the bias resistor is rsil, so the current
       rises less at 125 C: at the corners' supplies the line is 284, 118,
       145, 34 and 444 mV from vss with 31.4, 25.4, 33.4, 13.6 and 34.9 dB of loop gain
       at the five corners (``signoff run``). At 0.972 V it is 73.7 mV at tt and
       27.9 mV at ss_hot, and at ss_hot_bcs it is clamped at vss, where the
       ac rows still hold. Three rsil shares are recorded in
       ``doc/failures.rst``. Open.
     - the loop bench's ``rail_srv_mv`` and ``gain_srv_db``; ``servo_range``
       and ``loop_gain`` in ``signoff/pending``
   * - DR21
     - The regulated icg cascode in bias_gm is a feedback amplifier whose
       stability was not shown.
     - serious
     - The regulator breaks at rega-regb, and the loop bench prints the
       margin, crossover, low-frequency gain and rail distance of each of the
       three loops, with pm_deg the worst. The regulator keeps 87.5 deg or
       more and 25 dB or more of loop gain at the five corners. Closed.
     - ``loop_pm`` at five corners; ``tests/test_loop_gain.py``
   * - DR22
     - Supply rejection holds near 100 MHz only. The extracted core gave
       15.6 dB at 0.56 MHz and stayed under 26 dB from 0.15 to 55 MHz.
     - moderate
     - The psrr bench sweeps 100 kHz to 1 GHz and prints its worst, 16.4,
       13.6, 15.8, 10.0 and 17.8 dB at the five corners. Four attempts on
       vb1 and vb2 reached 20.1 dB at tt, and with both lines held ideally
       quiet the bound is 20.8 dB, so most of the shortfall is not carried
       by the two bias lines. The
       100 MHz row keeps its 20-sample margin. Open as a stretch row.
     - ``psrr`` and the stretch row ``psrr_swept``;
       ``tests/test_psrr_bench.py``
   * - DR23
     - The Touchstone files have no reverse transmission (S12 -29.0 dB on
       the extracted core at tt, 0 in the file).
     - serious
     - Open. The model's part of the gain step adds an output-to-input
       admittance and writes the Touchstone files from the extracted
       transistors.
     - the gain step, in ``signoff/pending``
   * - DR24
     - The model's IIP3 was labelled by configuration, is 0.6 to 0.75 dB
       optimistic, and drifts with level for want of settling.
     - moderate
     - Open. The model's part of the gain step moves the two-tone runs into
       a bench of their own with 40 ns of settling and labels the figure as
       the model's.
     - the gain step, in ``signoff/pending``
   * - DR25
     - One noise voltage drives both of the model's paths, so its
       single-ended NF is 3 dB low.
     - moderate
     - Open. The model's part of the gain step gives each output its own
       source with their correlation.
     - the gain step, in ``signoff/pending``
   * - DR26
     - The model's fits are unbounded (fit_error_outp_pct 12.3 at tt while
       model_gain passes).
     - moderate
     - The input fit is bounded and its warnings fail the bench. The other
       fits are still unbounded (fit_error_outp_pct 10.2 at ss_hot_bcs,
       model bench). Open until the model's part of the gain step bounds
       each fit.
     - the model bench; the gain step, in ``signoff/pending``
   * - DR27
     - Untrue comments and claims: the trim's value, vb1's coupling blamed on
       M2c, Cc's bottom-plate reason, the expected suppression and the
       measured cancelling, the LVS fault's reason and the rule tests'
       coverage.
     - minor
     - The trim is gone, xcb's comment names xm1r and the CG replicas, Cc's
       reason and the README's suppression (about 13 dB) and cancelling
       (6.2 dB at 0.5 GHz, 4.4 dB at 4 GHz, diag bench) are corrected, and
       the README says how the LVS fault fails and which rules the tests
       cover. The fault now leaves four R2 units out and LVS reports xl2 as
       W=60 in the schematic and W=52 in the layout, with no short; the rule
       tests cover the wide-line space on Metal3 to Metal5 and the 10 um
       rule on Metal1 to Metal5. Closed.
     - this table; the README; ``signoff run signoff/lna_core.toml`` (faults);
       ``tests/test_rules.py``
   * - DR28
     - Range for the servo from wider loads would cost about 2 dB of gain
       against 0.20 dB of margin at ff_cold.
     - serious
     - The range comes from the current (rsil, DR20), which costs no load
       width. Where it still clamps (ss_hot_bcs), the clamp is stated and
       the ac rows hold there. startup_time holds at ss_hot (19.6 us) and
       misses at ss_hot_bcs (35.9 us on the redrawn core). Open.
     - the loop bench at five corners; ``startup_time``
   * - DR29
     - The gain step unbalances the outputs by +0.8 to +2.1 dB if both loads
       are cut alike, and its off units load outp in high gain.
     - serious
     - Open. The gain step will size its two steps apart, with a switched
       replica unit where needed, before it is drawn.
     - ``gain_step`` in ``signoff/pending``
   * - DR30
     - Merging every finger would inflate the replicas' mismatch, because
       the kit draws one length error an instance.
     - serious
     - ``scripts/regroup.py`` merges only into the schematic's multi-finger
       instances. The replica combs, loads and sense units stay as drawn,
       and the regrouping fails when the netlists disagree. Closed.
     - ``tests/test_regroup.py``: a split device regrouped, the CS replica
       comb left apart, a mismatched and a garbled netlist failing
   * - DR31
     - CI ran past 30 minutes with a fifth corner.
     - moderate
     - The start-up bench's slow ramp takes a step of at most 0.25 us (a
       third of the time, the same figures within 0.03 us). The CI time is
       in the README. The two-tone runs leave the model bench with the gain
       step. Open for the two-tone bench.
     - the CI time in the README
   * - DR32
     - The current-density table holds for 105 C, and the specification runs
       to 125 C.
     - moderate
     - The vss rail, the load array's stacks, straps, plate and trunk, and
       the heavy returns of Rb and the replicas carry their current and width
       or cut count beside them in the layout scripts, at ff, 1.08 V, 125 C. Open for the load array's drain tracks (the repcs track up to
       2.8 mA on 0.3 um of Metal2 against 0.3 mA); Metal4 beside them raised
       outn's capacitance to 135.6 fF and was removed.
     - ``wiring`` in ``signoff/pending``
