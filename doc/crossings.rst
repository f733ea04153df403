Crossings of the ranges
=======================

The specification's corners pair the slow process with the low supply and
high-resistance passives, and the fast process with the high supply and
low-resistance passives. Its ranges also allow the crossings below, which the
constant-gm bias makes the highest-current and the lowest-headroom cases. They
are run by hand, not in CI:

    signoff sim signoff/crossings/crossings.toml ac loop bias -j 2 --samples 0

``signoff/crossings/crossings.toml`` defines the three corners. The figures
below are from that run on the schematic of this tree, nominal sample.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Supply current (mA)
     - Gain, least 3.1 to 4.8 GHz (dB)
     - S11, worst (dB)
     - Imbalance (dB)
     - Phase (deg)
     - Replica loop margin (deg)
     - Servo margin (deg)
   * - ss_cold_bcs
     - ss, 1.08 V, -40 C, bcs
     - 8.63
     - 14.49
     - -12.55
     - -0.06
     - 183.3
     - 84.4
     - 59.9
   * - ff_hot_low
     - ff, 1.08 V, 125 C, bcs
     - 17.56
     - 14.52
     - -12.25
     - +0.08
     - 182.4
     - 82.8
     - 77.6
   * - ss_hot_bcs
     - ss, 1.08 V, 125 C, bcs
     - 16.63
     - 16.26
     - -11.45
     - -0.68
     - 190.2
     - not given
     - not given

ss_cold_bcs and ff_hot_low hold every limit of the specification's rows that
these benches measure. The bias bench holds its outputs there (icg of 93 and
188 uA).

ss_hot_bcs misses the phase limit by 0.2 deg, and the loop bench gives no
margin, because the servo's low-frequency gain is not above one. The
low-resistance rppd of the bias raises every current (icg 166 uA, 16.6 mA in
all), the load gate line sits at vss, and the loads leave the ratio that the
servo holds, so the servo loop is open there and OUTP's pole moves down. The
first circuit lost its CG headroom at the same crossing (I1 of 1.44 mA,
imbalance -3.5 dB); the present one keeps its imbalance at -0.68 dB. The case
is listed in ``signoff/pending``. Loads wide enough for the servo to keep its
range there cost gain at every corner (a scratch run with all load-type
devices 1.25 times wider lost 0.6 dB at 4 GHz at tt).
