Design failures
===============

Each entry gives what was seen, its cause and the fix. Every figure comes from
the schematic. Unless another run is named, it was printed by a single
``signoff sim signoff/maglessbalun.toml BENCH --corner CORNER`` run of the
bench that gives the figure, on the cells of that moment.

Load diode starved of current
-----------------------------

The first whole-circuit run at tt had both outputs at 0.25 V, S11 of -5.9 dB
and an imbalance of -6.3 dB. The ild sink carried 80 uA, so the diode unit set
the load gate at 0.4 V and the loads had too little overdrive for I1. The sink
count was raised from 7 to 13 half units. The outputs now sit at 0.98 V at tt.

Loads in saturation at ss_hot
-----------------------------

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
--------------------------------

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
--------------------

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
-------------------------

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
-------------------------------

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
---------------------------------------------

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
