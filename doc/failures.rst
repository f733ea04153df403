Design failures
===============

Each entry gives what was seen, its cause and the fix. Figures come from the
schematic unless noted, at the corner named.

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
n = 2, loads at Rinc/Rdc about 1.6) gives NF of 7.7 dB at tt and 8.5 dB at
ss_hot, against 4.5 dB. At 4 GHz the differential noise is shared by the CS
device (25 percent, of which about half is the gate resistance that the kit's
RF model adds), the two loads (42 percent), the source (20 percent) and the
CG device (7 percent, down from 35 percent at OUTP alone). The load term is
about three times the estimate of the plan because the plan's expression leaves
out the factor 1/(1 - eta/2) between the drop and gd0, and because the kit
multiplies the PMOS channel noise by 1.85. With rppd loads of the same DC drop
the same core gives 6.2 dB and 13.3 dB of gain, so in this kit the triode load
buys about 2 dB of gain for 1.1 dB of noise.

Three levers were swept at tt with ideal bias currents (scratch runs, not
committed): the M2 finger width (10 um fingers gave 7.34 dB, 5 um 7.51 dB and
2.5 um 7.69 dB, because the RF model's gate resistance grows with the finger
count), gm1'/I1 and n (M1 of 100 to 200 um, n of 2 to 4, 3.9 to 6.8 mA) and
the load drop (6 to 8 units, ild of 200 to 260 uA). The best point reached
6.9 dB, with the imbalance or phase out of its limit. The row stays open.

Supply ripple on vb1
--------------------

The first psrr run gave 14.6 dB at tt (8.9 dB worst over the mismatch
samples of all corners). OUTP followed vdd by 0.72 and OUTN by 0.90. vb1 was
found to carry 0.13 of the ripple. It came from the drain capacitance of the
icg mirror through a 5 kohm filter, and from the drain-gate capacitance of M1,
M2c and the replicas, whose drains follow vdd, into a 1.35 pF cap. The M1 gate
then turned it into OUTP ripple with the gain of the CG stage. The filter
resistor was raised to about 55 kohm and a second RC section was added for the
M1 gate alone (2 pF on vb1, 4 pF on the M1 gate). vb1 now carries 0.02 of the
ripple and psrr is 23.6 dB at tt without mismatch, still short of 26 dB.
