Design review
=============

The plan was reviewed against the specification before the first circuit was
drawn (DR1 to DR10), and the second plan after the first circuit had been
measured (DR11 to DR15, B1 and B2). The first review was worked by hand from
the kit's model files. The last column names the bench or run that covers each
finding. A row marked open is also listed in ``signoff/pending``. Figures are
from the extracted core unless the schematic is named, and name their run;
``signoff run`` means the whole run of ``signoff/maglessbalun.toml`` on this
tree, with lna_core from its layout and bias_gm from its schematic.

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
     - Confirmed. The loads are the largest term at every corner (46 percent
       of the differential noise at tt, diag bench). Every lever of the plan
       was spent, and four attempts are recorded in ``doc/failures.rst``. NF
       is 6.24, 6.97, 5.53 and 5.85 dB at tt, ss_hot, ss_cold and ff_cold (``signoff run``). The same core with rppd loads of the same incremental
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
       and the M1 gate filter holds 8 pF. The worst of 20 samples is 30.1,
       32.0, 30.4 and 33.1 dB at tt, ss_hot, ss_cold and ff_cold
       (``signoff run``). Closed.
     - ``psrr``, 20 mismatch samples at every corner
   * - DR3
     - The phase budget had no room for the cascode node of the CS stage
       (7 to 8 degrees at 4 GHz).
     - serious
     - OUTP keeps the longer output time constant (its pole near 3.3 GHz
       against OUTN's near 6.8 GHz at tt), which takes back the lag of the
       cascode node. The phase is 181.6 to 187.4 deg at the four corners
       (``signoff run``). Over 80 mismatch samples it spans 179.9 to 190.8
       deg, one sample outside (ss_hot sample 16). Open under mismatch; see
       ``doc/failures.rst``.
     - ``phase`` at every corner
   * - DR4
     - The balance rule left out gmb1, the Cc divider and the output
       resistance of M1, a net error of +0.7 to +1.5 dB.
     - serious
     - M2 and M2c were sized from four-corner runs for equal output amplitudes
       at 4 GHz, with M1 at M2's length, and the replica loop sets only the
       current ratio. A 16 fF trim on outp centres the extracted core. The
       nominal imbalance is -0.42 to +0.33 dB over the corners (``signoff
       run``). Closed; see DR11.
     - ``imbalance`` at every corner
   * - DR5
     - Triode loads turn main-to-replica current mismatch into gain imbalance,
       0.8 to 1.9 dB at one sigma near saturation.
     - serious
     - Replicas at full scale, built of the main devices' own units, loads held at
       Rinc/Rdc of about 1.6 by the servo, and every array built of repeated
       instances, because the kit's mismatch model draws one length error for
       each instance. A scratch attribution (mismatch switched off group by
       group with the kit's ``mm_ok``) guided it. The imbalance spans -1.04 to +1.02 dB over 80 samples, with two samples outside (ss_cold sample 16 and ff_cold, ``signoff run``), and the attribution at tt (schematic) fell from 0.45 to 0.28 dB of sigma. Open.
     - ``imbalance_mismatch`` and ``phase_mismatch``, 20 samples at every
       corner, and the samples of ``psrr``
   * - DR6
     - vb1 headroom binds at ss_hot, where the constant-gm bias raises I1 and
       vb1 approaches vdd, so the PMOS that feeds the vb1 diode leaves
       saturation.
     - serious
     - Rb is 173 ohm, M1 is 0.13 um long, and the icg output's cascode is
       regulated. vb1 is 0.85 V at ss_hot (diag bench, schematic), and the
       gain there is 15.3 dB (``signoff run``). The crossing of ss with bcs
       passives at 125 C keeps its gain and match but misses the phase by
       2.5 deg on the extracted core, see ``doc/crossings.rst``. Open for
       that crossing.
     - ``function``, ``nf`` and ``s11`` at ss_hot, and the crossing runs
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
       of 1.67, 1.80, 1.76 and 1.56 for R1 at tt, ss_hot, ss_cold and ff_cold. At ss_hot the gate line reaches vss, so the ratio
       there is set by the overdrive, not the servo.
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
       there and S11 is -10.16 dB at worst. Closed.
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
       by M2c's width, which also sets OUTN's pole. The nominal imbalance is -0.21, -0.23, -0.42 and +0.33 dB and the phase 183.1, 187.4, 184.6 and 181.6 deg at tt, ss_hot, ss_cold and ff_cold (``signoff run``). Closed.
     - ``imbalance`` and ``phase`` at every corner, nominal and 20 samples
   * - DR12
     - The five-transistor OTAs cannot reach their output levels: the servo
       must drive the gate line to 0.05 to 0.3 V, below its tail, and the
       replica OTA at ff_cold must bring loopa about 0.6 V below repcg.
     - fatal
     - The servo is a two-stage amplifier whose NMOS sink reaches vss. The
       replica OTA has a thick-oxide pair and takes loopa from a compensated
       rhigh divider. The tails keep 131 mV or more of VDS - Vdsat at every corner (diag bench), the replica OTA's tail +17 mV at ss_hot and 0.972 V (scratch run), and the loops keep 63.9 deg or more (``signoff run``). Closed.
     - ``loop_pm`` (both loops), the diag bench's tail margins
   * - DR13
     - The CG stack does not fit at ss_hot and at 0.92 vdd, where the
       startup_time row asks the currents to be settled.
     - serious
     - No cascode on M1; Rb lowered to 173 ohm and M1 shortened, so vb1 is
       0.85 V at ss_hot against 0.98 V before. startup_time is 4.5, 33.2, 13.3 and 11.0 us, with a line sensitivity of 0.40 at ss_hot (``signoff run``), where the servo's gate line is at vss and M1's drain conductance moves I1; a lower vb1 would cost 0.3 dB of NF. Open at ss_hot.
     - ``startup_time`` and the startup bench's line sensitivity, and the
       crossing runs
   * - DR14
     - Replica and load mismatch break the imbalance rows (sigma 0.95 dB at
       tt in the first circuit, about 0.45 dB needed).
     - serious
     - As DR5. imbalance_mismatch spans -1.04 to +1.02 dB, two samples of 80 outside, and phase_mismatch 179.9 to 190.8 deg, one outside (``signoff run``). Open at ss_cold, ff_cold and ss_hot.
     - ``imbalance_mismatch`` and ``phase_mismatch``, 20 samples at every
       corner
   * - DR15
     - The servo loop cannot be probed on the drawn core, and wire loads
       break LVS.
     - serious
     - The servo breaks at srva-srvb like loopa-loopb, and the loop bench
       prints each loop's margin with the other closed. On the extracted core the replica loop keeps 85.1 to 87.5 deg and the servo 63.9 to 91.8 deg at the four corners (``signoff run``). The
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
