Design review
=============

The plan was reviewed against the specification before the first circuit was
drawn. Each finding below was worked by hand from the kit's model files. The
last column names the bench or run that covers it. A row marked open is also
listed in ``signoff/pending``.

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
     - The load term is budgeted as fnt k(eta) I1 (1 + 1/n) / (Vdrop Rs
       gm1'^2), and the sizing moved towards a larger drop and a higher
       gm1'/I1. The first circuit still misses the row, see
       ``doc/failures.rst``. Open.
     - ``nf`` at every corner, and the contribution table of the noise bench
   * - DR2
     - The outputs follow vdd by different amounts. With the cascode gate on
       vdd and M1 at L = 0.13 um, OUTP - OUTN carries 0.08 to 0.16 of the
       ripple, 16 to 22 dB against 26 dB.
     - fatal
     - The cascode gate is on vb1 and M1 has L = 0.2 um. A psrr run on the
       schematic with extra probes (scratch, not committed) then showed vb1
       itself carrying 0.13 of the ripple, which a two-section
       filter cut to 0.02. OUTP still follows vdd by 0.94 against 0.99 at
       OUTN. Open.
     - ``psrr``, 20 mismatch samples at every corner
   * - DR3
     - The phase budget had no room for the cascode node of the CS stage
       (7 to 8 degrees at 4 GHz).
     - serious
     - OUTP keeps the longer output time constant, and the cascode M2c is
       two thirds of M2 to shorten the lag of its node. The phase is 181.7 to
       187.7 deg at the four corners, from ``signoff run`` on the schematic.
     - ``phase`` at every corner
   * - DR4
     - The balance rule left out gmb1, the Cc divider and the output
       resistance of M1, a net error of +0.7 to +1.5 dB.
     - serious
     - M2 was sized from tt runs at 4 GHz for equal output amplitudes, and
       the replica loop sets only the current ratio, with both replica ratios
       kept exact. The balance holds at tt and ss_cold but not yet at ss_hot
       and ff_cold, where the load bias moves. Open.
     - ``imbalance`` at every corner
   * - DR5
     - Triode loads turn main-to-replica current mismatch into gain imbalance,
       0.8 to 1.9 dB at one sigma near saturation.
     - serious
     - The loads stay at VSD/Vov of about 0.5, the replicas are at k = 4, and
       a 20-sample mismatch run of ac and noise is recorded.
     - ``make mismatch``, and the samples of ``psrr``
   * - DR6
     - vb1 headroom binds at ss_hot, where the constant-gm bias raises I1 and
       vb1 approaches vdd, so the PMOS that feeds the vb1 diode leaves
       saturation.
     - serious
     - The icg mirror is sized for a VSD of 0.15 V at ss_hot, and M1 has
       L = 0.2 um for a lower VGS. ss_hot and ff_cold are the highest and
       lowest current corners.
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
     - One operating point, VSD/Vov of about 0.5 and Rinc/Rdc of about 1.5.
     - the ac bench prints each load's Rdc and Rinc at every corner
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
     - The configuration of the drawn core will carry the nf, gain, s11,
       imbalance, phase, psrr and loop_pm rows at the specification's limits
       on the extracted core. Not built yet, because there is no layout.
     - pending, ``lna_core`` configuration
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
       row with 20 mismatch samples at ss_hot is added to the project's
       configuration and is missed (-3.2 dB worst).
     - ``imbalance_mismatch_ss_hot``, open
