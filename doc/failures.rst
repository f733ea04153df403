Design failures
===============

Each entry gives what was seen, its cause and the fix. Every figure comes from
the schematic. Unless another run is named, it was printed by a single
``signoff sim signoff/maglessbalun.toml BENCH --corner CORNER`` run of the
bench that gives the figure, on the cells of that moment. A scratch run is a
copy of a bench or a cell changed for one question and not committed.

The first part covers the first circuit, the second part the circuit of the
second plan (loads under a servo, split CS device, cascoded bias).

First circuit
-------------

Load diode starved of current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first whole-circuit run at tt had both outputs at 0.25 V, S11 of -5.9 dB
and an imbalance of -6.3 dB. The ild sink carried 80 uA, so the diode unit set
the load gate at 0.4 V and the loads had too little overdrive for I1. The sink
count was raised from 7 to 13 half units. The outputs now sit at 0.98 V at tt.

Loads in saturation at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With R1 of eight 1.5 um units, the loads left triode at ss_hot (VSD 0.59 V,
Rinc/Rdc 3.3), the outputs fell to 0.49 V, M1 entered triode, S11 rose to
-7.7 dB and the imbalance reached -5.6 dB. The constant-gm bias raises I1 by
about 20 percent at 125 C while the load overdrive falls, and the ild sink
cannot pull the gate line below about 0.1 V there. The loads were widened to
twelve units (R2 to 24), which brings ss_hot back to VSD 0.33 V and S11 of
-11.5 dB at the cost of 1 dB of gain at tt. The load bias still does not hold
VSD/Vov over corners (Rinc/Rdc is 1.6 at tt, 2.0 at ss_hot and 2.2 at
ss_cold), so the imbalance row is missed at ss_hot and ff_cold. A servo that
sets the load gate from a replica drop is the next step.

Noise figure far above its limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sizing (M1 100 um / 0.2 um at 1 mA, M2 120 um / 0.13 um at 2 mA,
n = 2, loads at Rinc/Rdc about 1.6) gives NF of 7.74 dB at tt and 8.56 dB at
ss_hot, against 4.5 dB (`signoff run`, schematic, with the cells of this
commit). At 4 GHz the differential noise is shared by the CS device (25
percent, of which about half is the gate resistance that the kit's RF model
adds), the two loads (43 percent), the source (20 percent) and the CG device
(7 percent, down from 37 percent at OUTP alone). The load term is
about three times the estimate of the plan because the plan's expression leaves
out the factor 1/(1 - eta/2) between the drop and gd0, and because the kit
multiplies the PMOS channel noise by 1.85. With rppd loads of the same DC drop
and ideal bias currents (a scratch run, not committed) the same core gives
6.2 dB and 13.3 dB of gain, so in this kit the triode load buys about 2 dB
of gain for 1.1 dB of noise.

Three levers were swept at tt with ideal bias currents (scratch runs, not
committed): the M2 finger width (10 um fingers gave 7.34 dB, 5 um 7.51 dB and
2.5 um 7.69 dB, because the RF model's gate resistance grows with the finger
count), gm1'/I1 and n (M1 of 100 to 200 um, n of 2 to 4, 3.9 to 6.8 mA) and
the load drop (6 to 8 units, ild of 200 to 260 uA). The best point reached
6.9 dB, with the imbalance or phase out of its limit. The row stays open.

Supply ripple on vb1
~~~~~~~~~~~~~~~~~~~~

The first psrr run gave 14.6 dB at tt, and the first whole ``signoff run``
8.9 dB worst over the mismatch samples of all corners. OUTP followed vdd by 0.72 and OUTN by 0.90. vb1 was
found to carry 0.13 of the ripple. It came from the drain capacitance of the
icg mirror through a 5 kohm filter, and from the drain-gate capacitance of M1,
M2c and the replicas, whose drains follow vdd, into a 1.35 pF cap. The M1 gate
then turned it into OUTP ripple with the gain of the CG stage. The filter
resistor was raised to about 55 kohm and a second RC section was added for the
M1 gate alone (2 pF on vb1, 4 pF on the M1 gate). vb1 now carries 0.02 of the
ripple and psrr was 23.6 dB at tt without mismatch, still short of 26 dB. The
M1 gate still carries 0.01 of the ripple through the drain-gate capacitance of
M1 itself, which the CG stage turns into about 0.05 at OUTP, and OUTP follows
vdd by 0.94 against 0.99 at OUTN. A cascode on the CG device would remove both
paths and is the next candidate.

Phase at the slow corners
~~~~~~~~~~~~~~~~~~~~~~~~~

After the gate filter was added the phase reached 193.6 deg at ss_cold and
191.1 deg at ss_hot. The CS path lagged by more than the longer OUTP time
constant gave back. M2c was cut from 120 um to 80 um, which shortens the
time constant of the cascode node, and its replica was cut to 20 um with it.
The phase is now 181.7 to 187.7 deg at the four corners. A first try cut M2c
alone, which left the replica at a ratio of 1/2.7 instead of 1/4. The replica
loop then held a different current density in M2 and its replica, and the
imbalance moved by 0.4 dB at tt. Widening M2 by 8 percent to correct it moved
the imbalance by a further 1.2 dB for the same reason, because near saturation
the triode loads turn every current error into a gain error. Both replica
ratios are therefore kept exact.

Idle current follows the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

startup_time is 59 to 77 us on the 1 ms ramp at every corner, against 20 us.
The current still follows vdd after vdd has passed 90 percent. At tt, in a
scratch operating-point deck that was not committed, a step of vdd from 1.2 V to
1.104 V lowers the supply current by 4.0 percent. The bias
core falls by 2.6 percent, icg with it, I1 by a further 1.1 percent through
the drain conductance of M1, and ild by 8.1 percent. The row needs the current
within 2 percent at 92 percent of vdd, so the line sensitivity must come down
by about half. Doubling the length of every PMOS of the bias (1 um, with
twice the width) halved the fall of the core, to 1.5 percent, but left I1
falling 2.8 percent, because M1 loses drain voltage with vdd while its
diode replica does not. startup_time went only from 77 to 75 us at ss_hot,
so the change was reverted. A cascode on M1 together with cascoded PMOS
mirrors in the bias core is needed.

Cascode on the CG device, tried and set aside
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A cascode on M1 (40 um / 0.13 um, gate on vdd through a 55 kohm and 2 pF
filter, with a matching cascode on the CG replica) raised psrr at tt from 23.0
to 33.8 dB and at ss_hot from 17 to 29.1 dB, nominal sample, and brought the
phase to 178 deg at tt. It also raised the gain of the CG path, because the
output resistance of M1 no longer loaded OUTP, and the imbalance went to
+2.4 dB at tt. A wider M2 at the same current (160 um) recovered only 0.3 dB,
since gm2/I2 saturates near 11 /V while the balance asks for the gm1'/I1 of
M1 (about 15 /V). Moving M1 to a higher current density (80 um at 1.3 mA)
with wider loads dropped the gain to 12.3 dB at tt and 9.2 dB at ss_hot before
the load bias was retuned. The change was reverted. The balance of the two
paths has to be set again around the cascode, by the current densities of M1
and M2, before it can land.

Second circuit
--------------

Noise figure of the second circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the three blocks of the second plan joined (the servo-held loads at
n = 2.5, M2 as eight instances, the cascoded bias), the first whole
``signoff run`` gave NF of 6.75 dB at tt and 7.73 dB at ss_hot. At 4 GHz and
tt the diag bench gives these shares of the differential output noise:
source 22.7 %, load R1 29.1 %, load R2 19.3 %, M2 14.7 %, M1 7.6 %, Rb 3.9 %,
M2c 2.6 %. The loads are the largest term, and the row stays open after the
attempts below. The analysis is in the noise section of the README.

Each attempt below was made once in a block bench with stand-in loads (the
CG and CS block's own runs) and once as a scratch run on the joined circuit
(the ``x`` deck for NF at tt and ss_hot, the diag bench for the table at tt).

1. M2 split into eight like instances, each with its own gate strap, which
   divides the gate resistance of the kit's RF model. Block runs: 7.04 to
   6.90 dB at tt and 7.59 to 7.41 dB at ss_hot. On the joined circuit, M2 as
   one 200 um device of 24 fingers (replica 100 um) gives 7.88 dB at tt and
   8.86 dB at ss_hot, with M2 at 24.5 % of the noise against 14.7 % for the
   split device. Kept.
2. A wider M1 (240 um, reference and replica scaled with it). Block runs:
   7.00 dB at tt and 7.65 dB at ss_hot. Joined circuit: 6.86 and 7.82 dB,
   with R1 at 26.3 %, R2 21.6 %, M2 16.3 % and M1 6.9 %. The extra drain
   capacitance moved the imbalance to -1.12 dB at tt and cut the gain at
   4.8 GHz to 11.8 dB. Not kept.
3. A higher CG current (icg and ild 25 percent up). Block runs (I1 of
   1.47 mA): 6.19 dB at tt and 7.56 dB at ss_hot, with vb1 at 1.02 V at
   ss_hot. Joined circuit: 6.45 dB at tt and 7.79 dB at ss_hot, with R1 at
   29.2 %, R2 18.6 %, M2 15.5 %, M1 6.0 % and the source 24.1 % at tt. At
   ss_hot vb1 reaches 1.013 V, the icg mirror leaves saturation, I1 rises only
   to 1.49 mA and the servo's gate line sits at 3 mV. Not kept, because the
   gain falls at ss_hot and the power rises to 10.3 mW for 0.3 dB at tt.
4. The gm-boosted CG of the plan: M1's gate AC-coupled to OUTN, M1 of 60 um
   at 0.43 mA. Block runs with stand-in loads: 6.68 dB at tt and 7.70 dB at
   ss_hot, S11 of -14.8 dB, and the local loop stable (152 deg of phase margin
   at 21 MHz with the port connected, 95 deg at 3.2 GHz with the input open,
   at tt; 141 and 96 deg at ss_hot). The boost multiplies the CG path's gain
   by 1 + A at OUTP, so the imbalance was +9.6 dB and the phase 139 deg.
   Balance would need M1 at a gm/I of about 4 /V, which gives back the noise
   it saves. Set aside, and the contribution table was not taken.

The band and balance work below (a shorter M1 with fewer fingers over a lower
Rb, Cc of 4 pF, wider M2c, repeated load units) moved NF to 6.61, 7.32, 5.94
and 6.23 dB at tt, ss_hot, ss_cold and ff_cold (``signoff run``), with the
loads at 46 percent of the differential noise at tt. The same core with rppd
loads of the same incremental resistance (scratch run, before the last
balance step) gave 4.77, 5.38, 4.35 and 4.40 dB.

vb1 reference below the rppd minimum width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first circuit's vb1 reference resistor was an rppd of 0.4 um width, below
the kit's minimum. The reference is now built of Rb's own 600 ohm units
(2 um by 4.37 um), six in series under M1/12, so it also tracks Rb.

Idle current through M1's drain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

M1's drain follows vdd while its diode reference does not, so I1 moved with
the supply through M1's drain conductance and took the idle current with it.
A small branch in the CG stage senses OUTP through about 110 kohm and draws
about 8 uA off the reference in proportion to it, which cancels the drain
conductance of M1 at DC.

Balance after the cascode gate was decoupled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once M2c's gate had its own 1 pF to vss, OUTN lost the lag that the cascode
node had given it, and the balance and phase moved. M2c was widened from
140 um to 240 um, whose drain capacitance restores OUTN's time constant.

Bias and replica OTA
~~~~~~~~~~~~~~~~~~~~

- The bias core stalled at ss_cold with its start-up injector sourced on nc.
  The injector now discharges pb straight to vss.
- The first vb2 generator let M2's drain fall into triode. vb2 now comes
  from a device at M2c's current density over an rppd of 40 squares, which
  sets M2's VDS.
- A thin-oxide pair in the replica OTA could not bring its output down to
  the CS gate level at ff_cold (DR12). The OTA keeps a low-voltage pair and
  takes loopa from a compensated rhigh divider at 2/5 of the way from iota
  to its output, with a matching string on the mirror side so the divider
  adds no offset.
- The cascoded mirrors hold each bias output within a line sensitivity of
  0.065 (0.057 at 0.99 V at ss_hot), from the bias bench.
- The replica OTA has a systematic offset of 4.3, 8.2, 13.6 and -2.9 mV at
  tt, ss_hot, ss_cold and ff_cold (0.9 to 2.7 percent of I2), from the bias
  block's own runs.

Start-up bench stall and the replica OTA range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- On the joined circuit the 1 ms ramp stopped with "timestep too small" at
  516 us at tt (vdd 0.62 V) and at 800 us at ss_cold. The stall is physical.
  While the bias core turns on, the load servo's start-up aid rings at about
  10 MHz for 1.5 us at tt, and at ss_cold and ff_cold it holds the gate line
  up until the starved-unit detector trips and then pulls it to vss in 0.3 to
  0.5 us. A 1 us step cannot follow these events. The slow ramp's step is
  capped at 50 ns, which runs all four corners, and a ramp transient that
  stops early now fails both start-up figures. The bench takes 37 to 49 s a
  corner.
- With the supply held at 0.9 vdd and then ramped to vdd (scratch deck), the
  idle current's line sensitivity was 0.21 at tt, 1.21 at ff_cold and 0.62 at
  ss_cold. At ff_cold the replica OTA's output sat 46 mV above its tail with
  the input pair in triode, at ss_cold its output was stuck high against its
  PMOS load, and the loop was 16 to 31 mV off. A low-voltage pair of
  4 um / 8 um with a wide tail left the tail at 0.10 V at ss_hot (76 mV into
  triode) and the pair in triode at ff_cold, with offsets of 13 to 27 mV,
  because its gate-source drop rises most at hot. The OTA now has a
  thick-oxide pair of 320 um / 4 um, a tail at half of iota, a mirror of
  4 um length, and takes loopa at 3/5 of a compensated divider of 480 kohm
  units. Its systematic offset is -0.13, +0.82, +1.07 and -1.25 mV at tt,
  ss_hot, ss_cold and ff_cold, its sigma over 20 samples 0.35 mV, its tail
  margin 224, 102, 116 and 383 mV, and the replica loop keeps 74 to 77 deg of
  phase margin with the servo closed. ff_cold and ss_cold then hold a line
  sensitivity of 0.08 and 0.14.
- The ff_cold mismatch sample 15 that gave an operating point 1.17 V away
  from the end of the supply ramp was not a second state. The operating
  point did not converge on the old OTA's divider nodes, and ngspice fell
  back to the supply's value at t = 0, 0 V. With the present OTA all 80
  samples converge within 0.007 mV of the ramp.
- Once the replica loop held the ratio it was built for, the old balance,
  which had leaned on the OTA's errors, moved from -0.24, -0.57, +0.33 and
  -0.67 dB to -0.35, -0.86, -0.47 and +1.08 dB at tt, ss_hot, ss_cold and
  ff_cold, and the gain at ff_cold fell from 12.16 to 11.31 dB. The balance
  of the stages had to be set again (see below).

Load servo
~~~~~~~~~~

- The servo first sensed two units at 0.8 and 1.2 times the load unit
  current. Their mismatch was a large part of the small difference of their
  drops, so the held ratio spread widely over mismatch samples. The sense
  currents are now 0.6 and 1.4 times the unit current.
- With its gate line high the sense units starve and the tap wins the error
  pair, which can hold the line high. A clamp turns the second stage off once
  sensea falls, a starved-unit detector pulls the line down once senseb
  falls, and weak pulls hold the line at vss until the bias runs. The clamp
  and the detector were sized to win on the 1 ms ramp and in every mismatch
  sample of the load bench.
- The kit's mismatch model draws one length error per instance, so one
  wide sense device does not average it. Each sense unit is now four
  repeated 2 um instances, with sinks and cascodes four times larger. The
  spread of the held ratio over 20 samples at tt went from 1.32 to 1.58 to
  1.34 to 1.52, for 0.55 mA more supply current. A larger error pair
  (8 um / 5 um) cut the servo's margin to 34 to 38 deg, and 2 um / 10 um put
  its tail into triode at ss_hot. The pair stays 2 um / 2.5 um.
- The servo's zero resistor was lengthened from 2 um to 6 um, which raised
  pm_srv at tt, ss_cold and ff_cold from 61, 60 and 58 deg to 73, 73 and
  69 deg. 8 um starts to lose margin at ss_cold.
- On the 1 ms ramp at ss_cold both sense units starve. senseb cannot fall,
  because its cascode takes its gate from sensea, and the clamp cannot beat
  the tail below 0.8 V, so the gate line sat near 0.37 V while vdd went from
  0.4 to 0.8 V, with OUTP at 0 V. The start-up detector now watches sensea
  as well and pulls harder, which cut the starved time on the load bench's
  slow ramp from 204 to 107 us at ss_cold and from 148 to 66 us at ss_hot.
- With the 0.6 pF line capacitor the gate line followed vdd by only 0.81 at
  100 MHz, so the load current moved with the ripple (scratch run of the
  joined circuit at tt). A 2.4 pF line capacitor brings it to 0.94. The
  servo's phase margin fell from 72 to about 60 deg with it.

Gain at the top of the band
~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the joined circuit the gain missed at every corner at 4.8 GHz: 12.24,
11.63, 11.79 and 12.16 dB at tt, ss_hot, ss_cold and ff_cold (``signoff
run``), with 13.08 dB at 4 GHz at tt. OUTP had its pole near 3 GHz, because
M1 (180 um / 0.2 um, 36 fingers) alone put about 162 fF on it, and outp/rfin
fell 2.4 dB from 3.1 to 4.8 GHz against 1.3 dB for outn/rfin. At ss_hot vb1
stood at 0.978 V and the icg mirror out of saturation, so I1 and the gain fell
there too. The fix, from block runs on the four corners:

- Rb from 300 to 200 ohm with M1 unchanged lifted the gain at ss_hot from
  11.67 to 13.08 dB, because the icg mirror came back into saturation, but NF
  at tt rose from 6.75 to 7.01 dB.
- A narrower M1 at L = 0.2 um with Rb of 200 ohm reached 13.0 to 13.2 dB, but
  NF at tt was 6.96 dB and the imbalance spread over 1.45 dB between the
  corners, because M1 and M2 then sat at different gm/I.
- Fewer M1 fingers at the same width (36 to 12) gave 0.4 dB of gain and
  0.13 dB less NF, because the kit's RF model puts less drain capacitance on
  fewer, wider fingers. Six fingers gave nothing more, and three moved the
  balance by -1 dB.
- A longer M1 (0.25 and 0.3 um) made every row worse. A shorter one (0.13 um)
  cut the corner spread of the imbalance from 1.45 to about 0.6 dB, because
  M1 and M2 then share one length, and was kept.
- Cc from 2 to 4 pF lowered NF by 0.1 dB and raised the gain by 0.2 dB.
- Rb of rhigh, or a reference string partly of rhigh, to flatten I1 over
  temperature, cost 0.1 dB of NF at ss_hot or pushed the loads toward
  saturation at ss_cold. Loads of 10 and 24 units gave 2 dB more gain and
  0.35 dB less NF, but Rinc/Rdc rose to 2.1 to 2.4 and psrr fell to 16 dB.
  An M1 split into instances worsened S11 by 1 to 2 dB. All set aside.

M1 is now 144 um / 0.13 um with 12 fingers over Rb of 173 ohm (three units),
and vb1 is 0.85 V at ss_hot. The gain was 14.32, 14.95, 13.70 and 13.68 dB and
NF 6.67, 7.35, 6.06 and 6.21 dB (``signoff run`` of the CG and CS block's
branch, with the former OTA).

Balance over corners and under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the accurate replica OTA, the nominal imbalance was -0.17, -0.59, -0.61
and +0.65 dB and 14 of 80 mismatch samples fell outside 1 dB (``signoff
run``). The balance at 4 GHz comes from the two output poles: at tt OUTP is
2.0 dB above OUTN at 100 MHz and falls 3.4 dB by 4 GHz (pole near 3.3 GHz)
where OUTN falls 1.2 dB (pole near 6.8 GHz). OUTP's fall spreads from 2.8 dB
at ff_cold to 4.7 dB at ss_cold as R1 follows the corner, and M1's drain
conductance spreads from 0.64 to 1.41 mS. Every lever that narrows the spread
moves a pole, and with equal poles the cascode node's lag of 15 to 20 deg
alone would take the phase to about 195 deg.

- A longer M1 (0.16 um) cut its drain conductance only from 0.91 to 0.84 mS
  and widened the spread. Narrower M1 of 120, 96 and 72 um cut the spread to
  1.07, 0.89 and 0.70 dB but raised NF by up to 0.22 dB, and at 72 um the
  phase reached 189.3 deg. A cap of 53 to 95 fF from OUTN to vss cut the
  spread to 0.5 dB but doubled the phase spread under mismatch (sigma
  1.7 deg, 191.6 deg at ss_hot). All set aside.
- A per-group attribution (scratch runs, 20 seeds, mismatch switched off in
  every group but one with the kit's ``mm_ok``) showed that the kit draws one
  length error of 2 nm (1 sigma) for each instance whatever its width, 1.5
  percent at 0.13 um. Loads and replicas built as single instances gave 0.43
  and 0.48 dB of sigma. They are now built of repeated single-unit instances,
  as they will be drawn.
- The kept state: M2c of two 110 um instances brings OUTN's pole toward
  OUTP's, M1 is 138 um, M2 eight instances of 19 um, the replicas are full
  scale (a larger share of the replica current error averages out), and the
  replica loads stand at 16 to 6 units against the main loads' 2.5 to 1,
  which runs the CS stage about 7 percent above the load ratio and trims the
  balance. The attribution at tt fell from 0.454 to 0.281 dB for all groups
  together; the largest left are the CS replica (0.18), M2 (0.16), the first
  replica load and the servo's sense units (0.14 each). The supply power at
  tt rose from 9.4 to 12.6 mW.

One sample over after the harness was shared
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the loop and core benches were moved onto the shared harness, the DUT
line left the harness for each bench, so the mixer loads' instances now come
before the DUT's. The kit's mismatch draws follow the instance order, so the
fixed-seed samples were drawn afresh. In the new set ff_cold sample 10 reads
+1.04 dB, one of 80 outside 1 dB, where the old set had spanned -0.99 to
+0.75 dB (both ``signoff run``). The new set stands, because a failing case
stays in. The balance spreads by 0.65 dB over the nominal corners
(-0.40 dB at ss_hot to +0.25 dB at ff_cold) and by about 0.3 dB of sigma, so
the worst of 20 sits at the limit; a trim of M2 or of the replica ratio moves
every corner alike and only trades ff_cold against ss_cold (-0.98 dB). The
row is listed in ``signoff/pending``.

Idle current over the last tenth of vdd at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

startup_time at ss_hot was 47.7 us with a line sensitivity of 0.62 against
the row's 20 us (``signoff run``). Scratch operating points at 1.08 and
0.972 V showed icg falling 3.9 percent, because the icg output cascode had
0.138 V at 0.972 V and PSP's vdsat stays near 140 mV at 125 C, and I1 falling
5.7 percent.

1. A regulated icg cascode: a small amplifier (thick-oxide pair) drives the
   cascode gate so that the mirror device keeps the VSD of the core's own
   device, and a 1 Mohm tie to pc keeps the operating point from a dead
   state. The icg line sensitivity fell from 0.39 to 0.07 at ss_hot and the
   supply current's from 0.63 to 0.39. Kept.
2. A stronger supply-compensation branch reaches the slope only by drawing
   more DC current, which moved I1 by -5.8, -2.5, -4.8 and -9.2 percent over
   the corners and cost 0.17 dB of NF and 0.7 dB of gain at ff_cold. A divider
   on its gate held I1 but cut psrr at ss_hot to 25.5 dB. A thick-oxide sense
   device cuts off at ss_hot. Current injected into the bias core had the
   wrong corner trend. A booster PMOS beside the icg mirror collapsed the
   operating point at ff_cold. All set aside.
3. Rb of 130 ohm (four units, scratch run) lowered vb1 to 0.76 V at ss_hot
   and I1's sensitivity to 0.36, but raised NF by 0.3 dB at tt and at ss_hot.
   Set aside, because NF comes first.
4. The servo's current sinks leave saturation at ss_hot and 0.972 V. Sinks
   of twice the width (scratch run) moved startup_time only from 33.1 to
   32.6 us. Set aside.

The replica OTA's tail now runs at a sixteenth of iota, which keeps it in
saturation at ss_hot down to 0.972 V (+17 mV) and slows the replica loop to a
crossover of 0.3 to 0.5 MHz with 86 to 88 deg of margin. startup_time at
ss_hot is 33.1 us with a line sensitivity of 0.40 (``signoff run``). At
ss_hot the servo's gate line sits at vss, so OUTP falls 1.8 times as fast as
vdd and M1, at 0.13 um, loses 2.9 percent of its current through its drain
conductance; cancelling that would take about 31 uS of slope in the
compensation branch against the 11 uS that it has without moving I1 at the
other corners. The row stays open.

Slow settling of the CS gate at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the three blocks were joined with the wider Cc, the function bench at
ss_cold stopped with its outputs still moving 72 mV in the 5 us before the
tone, and startup_time at ss_cold was 20.7 us (``signoff run``). A scratch
start-up transient showed the replica OTA's output at its upper rail from
3 us on, while loopa crept from 0.39 to 0.62 V over 30 us. loopa must charge
the CS gate node (Cc of 4 pF and the M2 gates, about 4.3 pF behind the
30 kohm of xrh) through the divider's 1.15 Mohm, so its compensation (3 pF
over 2 pF) no longer matched the divider at low frequency. A larger xrh
(300 kohm) changed nothing. xcf is now 9.6 pF, 3/2 of all that loopa carries,
and the outputs settle within 12 us at ss_cold; startup_time is 7.9 us there
and the replica loop keeps 66 to 67 deg of margin.

Supply rejection of the second circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- On the joined circuit the worst psrr of 20 samples was 22.7, 20.2, 21.0
  and 26.7 dB at tt, ss_hot, ss_cold and ff_cold. At tt and 100 MHz,
  OUTP - OUTN carried -0.041 - 0.040j per volt of vdd (scratch run). With
  rfin forced quiet it was -0.222 (OUTP 0.79 against OUTN 1.01), so M1's
  drain conductance unbalances the outputs directly and the rfin ripple
  (0.028 at -10 deg) cancels most of it. The quadrature part comes from that
  rfin ripple, whose phase the port's DC block sets at 100 MHz. It is about
  0.043 at ss_hot, which holds the nominal figure near 27.3 dB there even
  with the in-phase part nulled.
- Forcing the load gate line's ripple from 0.85 to 1.05 of vdd moved
  OUTP - OUTN only from 0.060 to 0.053 at tt, because one line moves both
  loads. The line is not a lever.
- vb2 ripple lowers OUTN's supply gain by about 0.3 per unit of ripple at
  every corner, which cancels the in-phase part. vb2 is now partly decoupled
  to vdd (0.55 pF, 19 um square) and carries about 0.25 of the ripple. Worst
  of 20 samples at tt, ss_hot, ss_cold and ff_cold: 27.3, 23.7, 25.4 and
  29.3 dB with 17 um, 26.9, 24.3, 26.1 and 27.1 dB with 19 um, 26.0, 24.8,
  26.7 and 25.3 dB with 21 um. The nominal figures went from 24.9, 21.8,
  22.3 and 28.9 dB to 27.8, 26.7, 27.4 and 28.6 dB.
- The spread over samples follows the difference of the two outputs' DC
  drops: psrr runs from 23.7 dB at +30 mV to 29.8 dB at -10 mV. All
  load-type PMOS devices scaled by 1.25 (scratch run) gave 27.5, 26.0, 26.4
  and 28.3 dB worst of 20, and lift the ss_hot gate line to 0.107 V, at a
  cost of 0.6 dB of gain at 4 GHz because the servo holds the same ratio at a
  smaller drop.
- An ideal supply-proportional sink of about 1 mS at rfin (scratch run)
  quiets rfin and removes the quadrature part, but the in-phase part then
  grows to -0.17 to -0.22 and balancing it with vb2 spreads from 22.1 to
  37.7 dB over the corners. Set aside.

Noise bench and diagnostic bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The source resistor's ``temp=16.85`` put it at 317 K in ngspice 45, so
  every NF read 0.07 to 0.14 dB high. The port resistor is now noiseless and
  the bench prints F = 1 + inoise^2/(4 k 290 K 50 ohm); a test runs the
  same computation on a matched resistive pad.
- The diag bench's first contribution tables left the noiseless port's share
  out of the total, so the shares summed to 129 percent at the differential
  output. The source's share is now added to the total.

Drawn core
----------

The core is drawn by ``layout/lna_core.tcl`` from the kit's Magic device
generators. Figures in this part come from the extracted core (lna_core from
the layout, C only, bias_gm from its schematic) unless the schematic is named.
"Scratch run" here means the extracted netlist with chosen capacitors taken
out or added, simulated through a scratch configuration, not committed.

Capacitors larger than the generator draws
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's Magic generator clamps cap_cmim at 30 um a side, so the seven caps
above that (the M1 gate's 8 pF, Cc, the vb1 filter cap, the servo's gate-line
cap and the replica OTA's three) became arrays of two to eight equal units of
25.3 to 30 um, in the schematic as well, so that LVS matches them unit for
unit. The total areas agree within 1.4 percent. At tt the schematic's ac,
noise, psrr and loop figures moved by at most 0.01 dB and 0.1 deg
(``signoff sim`` of each bench, ``--samples 0``, before and after).

Resistors that Magic does not write whole
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, so
  LVS finds no resistor. ``layout/resistor_layers.py`` adds both over each
  resistor's body and heads, grown by 0.18 um, and closes the gaps under the
  0.31 um EXTBlock space between the bars of one generator call (EXTB.b).
- The generator's snake resistors failed Rhi.a, Rhi.f and EXTB.c at their
  bends. Long resistors are straight units in series, joined in metal.
- The first whole-core GDS held no resistor for LVS, although each block's
  GDS, written first in the same Magic session, held them. The second write
  left pSD out of resistor cells that the first had already written. The
  script now writes one GDS, the core, in which each block is a cell for its
  own checks.

Balance after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

The first extracted core (ac bench, ``--samples 0``, four corners) gave an
imbalance of -0.89, -0.83, -1.20 and -0.33 dB and a phase of 186.7, 191.1,
190.9 and 185.0 deg at tt, ss_hot, ss_cold and ff_cold, against -0.30, -0.40,
-0.28 and +0.25 dB and 183.4 to 187.2 deg on the schematic. S11 went from
-11.6 dB at worst to -9.9 dB at ss_cold. The extraction put 54.7 fF between
rfin and outp and 89 fF between outn and the cascode node: M1 and M2c had
their source and drain stripes interleaved, each with Metal2 stacked over its
Metal1, facing each other along the whole finger. In scratch runs at ss_cold,
taking out the rfin-outp coupling alone moved the imbalance from -1.20 to
+0.46 dB, and taking out the outn-cas coupling alone moved the phase by 3 deg.

M1, M2 and M2c were redrawn with Metal1 only on their stripes, contacts on
the three fifths of each stripe nearest its own bus (source stripes at one
end, drain stripes at the other, so the two nets face each other over one
fifth of the finger), and no bus over a stripe of the other net. rfin-outp
fell to 5.2 fF, outn-cas to 8.6 fF and the M2 gate net from 77 to 58 fF
(block extractions). The shorter contacts add some source and drain
resistance, which the C-only extraction does not show; it is estimated under
1 ohm at M1's source. Full-length contacts on Metal1 alone left 20 fF of
rfin-outp.

The balance then read +0.16, +0.17, +0.11 and +0.63 dB, and the phase 190.3
deg at ss_hot. Both move together with a capacitance on outp alone: 20 fF
there moved the imbalance by -0.45 dB and the phase by -3.3 deg at ss_hot
and ff_cold alike (scratch runs). A 16 fF MIM (3 um square, ``xtrim`` in
lna_core, drawn in the channel beside outp's riser) centres the corners: the
scratch sweep gave -0.17, -0.19, -0.37 and +0.37 dB and 181.9 to 187.7 deg.
Its cost is 0.2 dB of gain at 4.8 GHz.

Putting the extracted totals back into the schematic as wire loads to vss
(rfin 45 fF, outp and outn 64 fF, the M1 and M2 gates 56 and 58 fF, a scratch
run) gave 12.2 dB of gain and -1.25 dB of imbalance at ss_cold, far from the
extracted core's 14.0 dB and -0.42 dB: the extracted devices carry the drawn
junction areas and are simulated finger by finger. The schematic keeps its
pre-layout estimates, and the two sets of figures stand side by side in the
README.

Benches on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- At ff_cold, mismatch sample 10, the operating point settled in the dead
  state of the bias (outputs at 0 V), 1.16 V from where the supply ramp ends,
  and the live-point check voided the ac and psrr runs. Every bench that
  takes an operating point now starts it from the live bias point
  (``benches/live_bias.inc``, the nodesets that the start-up bench already
  used), and the check still compares it with the ramp.
- The function bench's outputs still moved 5.7 mV in the 5 us before the tone
  at ss_cold, where the replica loop settles slower on the extracted core. The
  tone now starts at 30 us instead of 20 us.

Own rule measurement
~~~~~~~~~~~~~~~~~~~~

The first cut of ``layout/rules.py`` reported 0.185 um of Metal1 beside a
0.6 um pad in the replica's mirror, where the pad's own run was 0.6 um: it
counted the run of the whole edge that the pad shares with a thin line. It
now counts only the part of the edge that is the wide line's side, and a
test places a short and a long pad on a thin line beside a neighbour.

Balance and phase under mismatch, extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the trim, the whole ``signoff run`` on the extracted core gives a
nominal imbalance of -0.21, -0.23, -0.42 and +0.33 dB and a phase of 183.1,
187.4, 184.6 and 181.6 deg at tt, ss_hot, ss_cold and ff_cold. Over the 20
fixed-seed samples of each corner the imbalance reaches -1.04 dB (ss_cold,
sample 16) and +1.02 dB (ff_cold), and the phase 190.8 deg (ss_hot, sample
16): two samples of 80 outside the imbalance limit and one outside the phase
limit, which the schematic had held. Attempts on the phase (scratch runs on
the extracted netlist, 20 samples at every corner):

1. The trim as drawn, 16 fF: phase 179.9 to 190.8 deg, imbalance -1.04 to
   +1.02 dB (the ``signoff run`` above).
2. 4 fF more on outp: phase up to 190.2 deg, still one sample out, and the
   imbalance down to -1.17 dB with four samples out. Every capacitance on the
   output side (on outp, on outn, from rfin to either output) moves the phase
   and the imbalance along nearly one line, about 7 deg for each dB, so the
   trim trades one row for the other.
3. The cascode node moves the phase nearly alone (20 fF to vss there moved
   ss_hot by +0.8 deg and the imbalance by +0.04 dB). Taking every wiring
   capacitance of that node out of the extracted netlist, which no layout
   could do, moved the nominal phase at ss_hot from 187.4 to 186.5 deg; one
   sample run at ss_cold (sample 18) then settled its operating point away
   from the supply ramp's, so that set gave no figure. The node's capacitance
   is mostly M2c's own gate-source and junction capacitance (85 um2 of
   junction), which the balance of the output poles fixes.

Both rows stay open in ``signoff/pending`` with these figures.

Model
-----

Figures in this part come from the model bench (``signoff sim
signoff/maglessbalun.toml model``) on the extracted core, at the corner
named.

Cubic at the input of each path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first fit put each path's cubic on its transconductance, ahead of the
output pole. Fitted to the two-tone run of the core block at tt, the cubic
came out complex, at 110 to 148 deg, so a real coefficient could not hold both
the size and the phase of the third-order products. Referred to each output's
own swing, the same products gave a coefficient at 158 to 178 deg, nearly
real: the distortion comes mostly from the triode loads, which see the output
swing. The model puts the cubic on the output loads.

Second operating point of the softening load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loads' cubic came out negative at every corner (the load's conductance
falls with the swing, k3 of -0.025 A/V^3 on OUTP at tt). Written as
i = v / r + k3 v^3, such a load carries no current again at
v = +/-(-1 / (r k3))^(1/2), 0.42 V from the operating point at tt, and
ngspice's operating point of the model settled there: OUTP at 0.568 V
against 0.983 V, and a model gain of 10.99 dB against the transistors'
15.50 dB (gain_error_db -4.50 at tt). A softening load is now written as
(v / r) (1 + 2 b v^2) / (1 + 3 b v^2) with b = -k3 r, which has the same
cubic and keeps its conductance between 2/3 and 1 of 1/r, so it has one
operating point. The gain error became -0.09 dB at tt.

Planted slip with no figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first slip tried for the model's fault crossed ild and iserv at the
core. At tt, ss_cold and ff_cold the whole circuit's operating point then
lay 23 to 57 mV from where a 40 us supply ramp ends, so the live-point check
stopped the bench with no figure, and signoff counts a crash as no catch.
The fault crosses icg and ild instead, which gives a gain error of +6.9 to
+9.4 dB at the four corners (the circuit's gain falls to 5.2 to 9.2 dB).

Regrouped core and the fifth corner
-----------------------------------

Figures in this part come from the extracted core with its fingers regrouped
into the schematic's instances (``make extracted``) and from bias_gm's
schematic, each printed by ``signoff sim`` of the bench named with
``--samples 0`` unless samples are named. The corners are given in the order
tt, ss_hot, ss_cold, ss_hot_bcs and ff_cold. A scratch run is a copy of a cell
or of the regrouped netlist changed for one question and not committed.

RF devices split by the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts M1, M2 and M2c one finger an instance, and the kit's RF model
adds its gate resistance offset once an instance, so the split netlist gave M1
a fraction of its drawn gate resistance (6.9 ohm against 43 ohm in the real
part of the gate impedance). The 16 fF trim on outp had been centred on that
netlist. ``scripts/regroup.py`` now merges the fingers back into each
multi-finger instance of the schematic and leaves the single-unit arrays as
extracted, and both configurations sign off on its output. With the bias of
that moment (ac bench, trim in), the split and the regrouped netlists gave:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Imbalance (dB)
     - Phase (deg)
     - Least gain (dB)
     - S11 (dB)
   * - split
     - -0.21, -0.23, -0.42, -0.24, +0.33
     - 183.1, 187.4, 184.6, 192.5, 181.6
     - 14.71, 15.28, 14.04, 16.81, 13.69
     - -10.76, -10.16, -10.77, -9.17, -10.99
   * - regrouped
     - -1.14, -1.25, -1.40, -1.51, -0.51
     - 176.4, 180.5, 178.5, 184.5, 174.8
     - 14.25, 14.78, 13.59, 16.30, 13.28
     - -13.67, -13.06, -13.31, -12.00, -13.98

The balance moved down by about 1 dB, the phase by about 7 deg, S11 improved
by about 3 dB, and NF at tt went from 6.24 to 6.34 dB.

Balance on the regrouped core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the bias changes below, the regrouped core with the trim gave an
imbalance of -1.12, -1.19, -1.37, -0.99 and -0.43 dB and a phase of 176.4,
180.9, 177.2, 180.0 and 173.3 deg. Attempts, each on the ac bench at the five
corners:

1. The trim removed: -0.77, -0.75, -0.91, -0.67 and -0.17 dB, phase 178.7
   to 183.3 deg, least gain 13.83 dB (ss_hot).
2. The trim removed and one CS replica unit moved into R2 (thirty-one units
   in each): +0.31, +0.23, +0.13, +0.37 and +0.95 dB, least gain 13.41 dB.
   It overshoots and costs 0.4 dB of gain, so it was not kept.
3. The trim removed and one of the thirty-two CS replica units left idle in
   its slot (drain on vdd), a replica ratio of 2.58 against 2.5: -0.25, -0.28,
   -0.41, -0.18 and +0.36 dB, phase 174.4 to 181.8 deg, least gain 13.62 dB,
   S11 -13.2 dB at worst. Kept and drawn. Over 20 fixed-seed samples at each
   corner the imbalance spans -1.002 dB (ss_cold, sample 19) to +0.939 dB
   (ff_cold), one sample of 100 outside the limit, and the phase 172.5 to
   183.8 deg, inside.
4. A small capacitor on outn, 2 and 3 fF (scratch runs on the regrouped
   netlist), which would centre the sampled spread: the imbalance moved by
   +0.023 and +0.034 dB at tt and by +0.015 and +0.022 dB at ff_cold. At
   ss_cold both netlists gave no figure, because the operating point settled
   with the outputs near 15 mV, 870 mV from where the supply ramp ends. The
   benches start the operating point from the live bias point, and still a
   change of a few femtofarads led ngspice to the other solution. With
   nodesets on the servo's gate line (0.15 V) and loopa (0.6 V) added to that
   guess (scratch), ss_cold converged live and moved by +0.044 dB with 3 fF,
   which would put the sampled spread inside the limit by about 0.04 dB at
   each end (estimated from the nominal shifts, not run). 3 fF is under the
   kit generator's smallest MIM (2 um a side, about 6 fF), so it would be a
   metal or MOS capacitor. It was not drawn, because the redrawn core will
   move the balance by more than that.

5. One CS replica unit narrowed from 2 to 1.88 um, which moves every corner
   by about +0.03 dB, the centre of the sampled spread. Edited in place in the
   regrouped netlist (scratch), the 100 samples spanned -0.972 to +0.967 dB,
   inside the limit. Drawn (xlr2_24, top-aligned in its slot, DRC and LVS
   clean), the nominal figures were the same to 0.01 dB, but the samples
   spanned -0.968 to +1.346 dB with five outside, at a sigma of 0.38 to
   0.42 dB against 0.31 to 0.33 dB before. The kit draws one error an
   instance in the order of the netlist, and the new extraction numbers its
   devices afresh, so the fixed seeds gave another set of 100 draws. One set
   of 20 samples a corner cannot judge a trim of 0.03 dB, and the change was
   reverted.

imbalance_mismatch stays in ``signoff/pending`` with the figure of attempt 3.
With a sigma of 0.3 to 0.4 dB and the nominal balance at -0.41 and +0.36 dB
at ss_cold and ff_cold, one sample in 20 to 30 falls outside at those corners
whatever the draw, so the row needs a smaller mismatch sigma, which the
replicas in common centroid with their devices are meant to give.
The next layout, with its replicas in common centroid, will move the balance
again, and the benches' guess of the operating point should then hold the
core's loops as well as the bias, so that a change of a few femtofarads
cannot lead the solver to the dead solution at ss_cold.

Sense current and range of the load servo
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ild's cascode took its gate from pc while icg's is regulated, so the two
did not track where the unregulated cascode runs short of headroom, and ild
was I1/22 at tt against the I1/20 that the sense ratio assumes. ild's cascode now shares the regulated gate of icg,
so ild is a fixed share of icg at every corner (I1/21.7 at tt). Raising it to
I1/20 (scratch run) cost 0.55 to 0.78 dB of gain over the corners and was
not kept. The divider tap holds R1 at Rinc/Rdc of 1.56 to 1.79 over the
corners with the sense currents as they are (diag bench).

Before the change below, the servo's gate line sat at 49 mV with 15.9 dB of
loop gain at ss_hot, and at ss_hot_bcs it had no loop. The constant-gm bias
raises the load current at 125 C and with the low passive corner, where the
loads need the most overdrive. Three quarters of the beta multiplier's
resistor is now rsil, whose +3100 ppm/K makes the current rise less at
125 C. At the corners' own supplies the line is then 284, 118, 145, 34 and
444 mV from vss with 31.4, 25.4, 33.4, 13.6 and 34.9 dB of loop gain (loop
bench). At 0.972 V the rsil share was tried three times:

1. Half of the resistor in rsil (scratch run): 73 mV at tt and 11.6 mV at
   ss_hot with 8.8 dB of loop gain.
2. Three quarters (kept): 73.7 mV at tt, 27.9 mV at ss_hot with 13.7 dB, and
   118.6 mV at ff_cold.
3. All of it in rsil (scratch run): 41.5 mV at ss_hot with 15.6 dB.

At ss_hot_bcs and 0.972 V the loop gain stays under one in all three, and at
ss_cold and 0.972 V the loop bench gives no figure, because its operating
point lies 2.5 to 3.5 mV from the supply ramp's. Since no share gave
ss_hot_bcs a loop, the line is clamped at vss there by design: the loads are fully
on and set by their overdrive alone, and the ac rows hold there (imbalance
-0.18 dB, phase 180.3 deg, least gain 14.86 dB, S11 -13.2 dB). servo_range
and the loop-gain row stay in ``signoff/pending``.

Start-up time at the hot corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the rsil share and the regulated ild, startup_time is 19.6 us at ss_hot
(line sensitivity 0.27) and 36.0 us at ss_hot_bcs (0.44), where the servo is
clamped, so OUTP falls faster than vdd and M1's drain conductance moves I1.
The rsil attempts above did not unclamp the line at ss_hot_bcs, and the
earlier attempts on the line sensitivity are in "Idle current over the last
tenth of vdd at ss_hot". The row stays open at ss_hot_bcs.

The slow ramp of the start-up bench took its step from the ramp time. Capped
at 0.25 us, it gives the same settling times as a 50 ns step within 0.03 us
at a third of the run time.

Supply rejection off 100 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The swept psrr bench gives its worst at 0.5 to 0.9 MHz, where the three
loops cross over: 16.4, 13.6, 15.8, 10.0 and 17.8 dB, with OUTP following
vdd by 1.03 to 1.33 against OUTN's 0.86 to 1.02. At 100 MHz the row holds
(30.8, 30.2, 31.2, 35.1 and 31.1 dB). Attempts at tt (scratch runs on the
schematic of bias_gm and the regrouped core):

1. Four more 25.5 um caps on vb1 and a DC-neutral rhigh divider that gives
   vb2 0.31 of the ripple: 14.9 dB at 0.63 MHz.
2. vb2 fed through a high-pass from vdd (27 um cap, 2 kohm to vss, 27 um cap
   to vb2) in place of xcvb: 17.6 dB, 25.8 dB or more above 17 MHz and 47 dB
   at 100 MHz.
3. Attempt 2 with 110 kohm more in the vb1 filter and two more vb1 caps:
   19.3 dB at tt, 15.3 dB at ss_hot, 11.3 dB at ss_hot_bcs and 20.7 dB at
   ff_cold.
4. Attempt 3 with the CG replica's gates moved from vb1 to the M1 gate:
   20.1, 16.0, 11.9 and 21.4 dB at the same corners. A 2.2 kohm shunt on vb2
   through 4 to 16 pF gave 17.1 to 18.2 dB.

A flat share of the ripple on vb2 of 0, 0.15, 0.30, 0.45 and 0.60 gave 20.8,
19.0, 16.1, 13.9 and 12.2 dB, so the 0.31 share that the review asked for
makes it worse, and with vb1 and vb2 held ideally quiet the bound is 20.8 dB
at tt, so the remainder is not carried by vb1 or vb2. No change was kept, and the stretch row psrr_swept prints the figure.

Wiring with resistance
~~~~~~~~~~~~~~~~~~~~~~

The core as first drawn fed the load array's 9 mA through one 0.4 um Metal3
drop and one via3, and returned the replicas' 3 mA through one via3 and a
0.8 um Metal4 trunk. On the rc extraction (``signoff/wiring.toml``, whole LNA,
tt) the core drew 8.0 mA, the worst drops were 367.8 mV on vdd and 96.7 mV on
vss, and the ac bench gave a gain of 6.6 dB, S11 of -5.8 dB and an imbalance
of +8.7 dB. The steps below are scratch runs of the ac bench and of the drops
bench's measurement at tt on the rc extraction, in the order they were made;
the scratch ac bench gives its imbalance at 3.95 GHz.

1. TopMetal2 rails over and under the core with the pins on them, a TopMetal1
   strap and a stack every other slot over each live row's vdd bus, and a
   TopMetal2 plate and trunk from the array to the top rail: 9.0 mA, vdd 8.9
   mV, vss 49.5 mV (at the CS replica's sources), gain 14.2 to 16.3 dB, S11
   -11.7 dB, imbalance -0.63 dB.
2. The CS replica's sources and the Rb replica straight down to the vss rail,
   and the vdd pin over the trunk: vdd 4.1 mV and vss 14.5 mV, but the
   imbalance went to +4.5 dB. The replica loop's inputs tapped repcs and
   repcg part way along the force path from the array, and repcs spread over
   180 mV between the load units and the replica's drains.
3. The replica drains fed from the array's joins by their own TopMetal2
   lines, with the old route left as a sense line that carries no current:
   +1.45 dB. The sense then read the joins, 19 mV under the mean of the
   repcs units and 9 mV under that of repcg, because the replica tracks are
   fed at one end.
4. The sense lines tap the top live row 0.42 of the way from the join, where
   an evenly loaded line fed at one end sits at the mean of its units:
   +0.99 dB. Stacks every 5 um under the stages, closer to M2's sources,
   and a larger stack at the Rb replica's strip: +0.46 dB, vss 11.0 mV.
5. The servo's sense tracks split the same way (its amplifier, clamp,
   starve sense and drop divider tap sensea and senseb at their units, the
   cascodes take the current from the joins): +0.62 dB, which moves with the
   servo's gate line.
6. The Rb units' returns: the CG stage's three units down to the vss strip
   on Metal3 drops (its gate ring's 0.6 um Metal1 had carried 1.3 mA), and
   the Rb replica's row on a via2 array the length of the row and 5 um of
   Metal5: vss 8.0 mV at tt and 8.4 mV at ss_hot_bcs.

Two changes moved the wiring capacitance. The stacks beside the lowest
track put 7 fF on outp: the outp track was lifted 0.4 um off the vdd bus
and the stacks kept 1 um clear of the output straps, which left 5.7 fF. The
load block's vss trunk first ran in TopMetal2 over the CS stage's input
capacitors, whose top plates are rfin, and added 5.8 fF there: it was moved
east of them.

Metal4 beside the replica and sense tracks was tried for their current
density (the D track's worst run is 2.8 mA against 0.3 mA for its 0.3 um of
Metal2). With a band beside outn's track too, outn rose from 66.8 to
135.6 fF (41.7 fF to senseb, 29.9 fF to repcg); without it, the repcs band
over the outp track put outp at 74.0 fF, and the rc run gave an imbalance of
+1.32 and +1.59 dB and a phase of 190.4 and 194.6 deg at tt and ss_hot_bcs.
It was removed. The array's tracks stay as drawn and are listed as open,
since room for them needs a taller row pitch.

Before the phase trim below, ``signoff run signoff/wiring.toml`` (clean-clone
CI runs at 3388538, 1cc4f6d and eb16ba7) gave drops of 4.98 and 6.46 mV on vdd and
6.49 and 8.35 mV on vss, a gain of 13.74 and 14.69 dB, S11 of -11.69 and
-11.05 dB, an imbalance of +0.56 to +0.57 and +0.63 to +0.65 dB and a phase
of 185.4 to 185.6 and 189.8 to 189.9 deg at tt and ss_hot_bcs. Every row of
the configuration was met, the phase at ss_hot_bcs by 0.07 to 0.22 deg. The
runs differ in the ac figures only, by up to 0.02 dB and 0.15 deg, with
the same layout and the same C-only figures: the rc netlists of two runs hold
the same number of lines but split and name the wiring's pieces and their
capacitors differently, so the rc run is not repeatable to that level; a working-tree run before the benches' guess named the
core's loops came within 0.005 dB and 0.01 deg of the second.

Antenna diode
~~~~~~~~~~~~~

The kit's antenna deck flagged the twelve M1 gates (Ant.b on TopMetal1 and
TopMetal2, 301 um2 of the xcg plates' TopMetal1 on each um2 of gate against
200). The first diode was the kit's n+ diode in the substrate (dantenna),
0.45 um square, under the vg1 rail: the deck passed, but the start-up and
function benches at tt ran for over 15 minutes without ending (the README
gives 188 s for the start-up bench, the longest, before the diode). A two-node deck (100 kohm into 8 pF, ramped to
1.2 V, with the diode to ground) stalled the same way with ngspice 45 at
reltol 1e-3 and 1e-4, gear and trapezoidal: the kit's model steps its reverse
current where ngspice changes its junction equation (at 3 n vt, 78 mV), and
its 0.7 us transit time turns that step into a charge step that the time
step cannot resolve. The kit's p+ diode in an n-well (dpantenna) carries a
1 ps transit time and no such step, and the same deck ran through at 27,
125 and -40 C. Fix: dpantenna, 0.45 um square, with its anode on vg1 and its
well merged into the load array's well (vdd), so that it is reverse biased
by vdd - vg1; vg1 reaches it on TopMetal1 from the xcg bank. ``make
antenna`` passes on the core and reports 24 markers (Ant.b on TopMetal1 and
TopMetal2 at the twelve gates) with the diode left out; the start-up and
function benches at tt took 3 min 21 s and 59 s with it.

Balance under mismatch on the redrawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the redrawn core the ac bench at tt gives an imbalance of -0.34 dB, and
its 20 fixed-seed samples span -1.464 to +0.187 dB (sigma 0.44 dB), three of
them outside the limit. The draws are not those of the previous issue's
figure, since the extraction numbers its devices afresh. To find where the
spread comes from, the regrouped netlist was copied with the kit's switch
``mm_ok=0`` on every device but one group, and the same 20 samples run at tt
(scratch, ``signoff sim`` of the ac bench; bias_gm keeps its mismatch in
each run):

====================================================  ===============  ============
Devices with mismatch                                 imbalance (dB)   sigma (dB)
====================================================  ===============  ============
every device (the row's run)                          -1.464..+0.187   0.442
bias_gm only                                          -0.402..-0.290   0.029
M2 (eight instances)                                  -0.758..+0.217   0.213
M2c                                                   -0.383..-0.273   0.027
CG and CS replica devices                             -0.626..-0.039   0.180
replica load units                                    -0.551..-0.135   0.108
R1 and R2 load units                                  -0.578..-0.232   0.092
M1, its reference and its slope branch                -0.488..-0.194   0.076
the servo's sense devices                             -0.554..+0.038   0.142
the servo's amplifier, sinks and the replica OTA      -0.496..-0.014   0.125
resistors and capacitors                              -0.608..-0.117   0.111
every device but M2, the replicas and their loads     -0.674..+0.142   0.221
====================================================  ===============  ============

M2 is voltage-biased: the replica loop copies the CS replica's gate voltage
to it, so its own threshold and length errors move its current, and the
kit draws its length error (2 nm at one sigma) once an instance without
scaling it by area. With the CG and CS replicas, whose errors move the
copied current the same way, and their loads, they give sigma 0.38 dB of the
0.44 dB. Drawing the replicas in common centroid removes gradients, which
the kit's model does not draw, and leaves these random errors as they are, so
the row can't be met by placement alone. A loop that holds the DC levels of
outp and outn equal to the ratio of the loads themselves, instead of those of
the replicas, sets M2's current through M2, so that its errors and the
replicas' drop out: with their mismatch off, the spread at tt is -0.67 to
+0.14 dB (sigma 0.22 dB), inside the limit. A scratch prototype on the schematic (``--schematic``, 20 samples, a copy of
the cells in which the replica OTA's pair takes its gates from outp and outn
through 20 kohm each, the replicas left running beside it) gave:

==========  =========================  =========================
Corner      imbalance, as committed    imbalance, pair on outputs
==========  =========================  =========================
tt          -0.401..+1.002 (0.332)     +0.481..+0.945 (0.122)
ss_cold     -0.281..+0.970 (0.336)     +0.396..+0.908 (0.137)
ff_cold     +0.031..+1.566 (0.365)     +0.943..+1.450 (0.122)
==========  =========================  =========================

(dB, sigma in brackets). The sigma falls to about a third, and the nominal
balance moves by +0.4 to +0.5 dB, because the outputs then sit at one DC
level where the replicas had put outn 13 mV under outp, and the least gain
at ff_cold falls from 13.74 to 13.47 dB. It was not kept: the replicas would
then carry their 3 mA for nothing, the balance needs centring again, the
20 kohm with the pair's gate (320 um by 4 um of thick oxide, some pF) puts a pole near the loop's crossover,
and the loop bench's break at loopa-loopb no longer opens this loop. That
loop is a change of the replica block and of the load array's rows, and is
not made here; the row stays in ``signoff/pending`` with the five-corner
figures of the redrawn core.

Planted fault at ss_cold on the redrawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the redrawn core, the bias_lines_crossed fault's rerun of the model bench
gave no figure at ss_cold: the operating point settled with outp and outn
at 12 and 18 mV and loopa at vss, where the supply ramp puts them at 1.02 V
and loopa at 0.61 V, so the live-point check stopped the bench, and signoff
counts a bench that stops as a fault not caught. The benches' guess held the
bias core only. Fix: the live-bias guess also names the replica loop's
output (loopa, 0.6 V) and the servo's gate line (srva, 0.15 V). The faulted
circuit then solved at the ramp's point (0.75 mV off) with a gain of 5.85 dB,
the fault is caught at every corner, and the unfaulted ac bench at ss_cold gave
the same figures to 1e-6 dB with and without the new guess.

Phase on the rc extraction at ss_hot_bcs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Four clean-clone CI runs of the same layout gave a phase of 189.93, 189.78,
189.77 and 190.03 deg at ss_hot_bcs on the rc extraction, so the last run
failed ``signoff/wiring.toml``. The rc netlist that signoff extracts names and
splits the wiring's pieces differently from one run to the next, which moves
the ac figures by up to 0.02 dB and 0.26 deg, and the row stood within that of
its limit. The rc extraction also keeps M1, M2 and M2c finger by finger, which
on the C-only netlist reads 7 deg higher than the regrouped one, so the rc
phase sits about 10 deg above the regrouped figure. Fix: a phase trim on
outp, the kit generator's smallest MIM (2 um a side, about 7 fF), drawn
beside the outp riser. On the regrouped netlist (nominal sample, scratch
``signoff sim`` of the ac bench) it moved the phase by -1.0 to -1.2 deg and the
imbalance by -0.13 to -0.22 dB at the five corners, and the least gain by
-0.08 to -0.12 dB; on the rc extraction the phase at ss_hot_bcs fell to
188.88 deg. The clean-clone CI run at f7e0a94 gives 184.4 and 188.9 deg, an
imbalance of +0.39 and +0.47 dB and a least gain of 13.63 and 14.58 dB at tt
and ss_hot_bcs on the rc extraction, and on the regrouped core an imbalance
of -0.52, -0.59, -0.74, -0.43 and +0.15 dB; the 100 samples of
imbalance_mismatch span -1.450 to +0.742 dB, 9 outside (the draws change with
the netlist, as above). A 5 fF capacitor on outp in the netlist alone (scratch) had given
-0.7 deg and -0.11 to -0.13 dB.

With the phase trim drawn, ``make diag`` gave ss_cold's operating point with
the bias dead (0 mA, outputs at 14 and 23 mV) and printed its figures as if
live, since the diag bench alone had neither the live-bias guess nor the
live-point check. Fix: the diag bench includes both, as the row benches do;
it then gives the figures of the README's table at every corner again.
