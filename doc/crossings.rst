Crossings of the ranges
=======================

The specification's corners pair the slow process with the low supply and
high-resistance passives, and the fast process with the high supply and
low-resistance passives. Its ranges also allow the crossings below, which the
constant-gm bias makes the highest-current and the lowest-headroom cases. They
are run by hand, not in CI:

    signoff sim signoff/crossings/crossings.toml ac loop bias -j 2 --samples 0

``signoff/crossings/crossings.toml`` defines the three corners, with lna_core
from its layout as in ``signoff/maglessbalun.toml``. The figures below are
from that run on the extracted core of this tree (bias_gm from its
schematic), nominal sample.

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
     - 14.86
     - -10.79
     - +0.06
     - 183.1
     - 83.7
     - 57.2
   * - ff_hot_low
     - ff, 1.08 V, 125 C, bcs
     - 17.56
     - 15.11
     - -9.82
     - +0.47
     - 184.7
     - 82.2
     - 76.0
   * - ss_hot_bcs
     - ss, 1.08 V, 125 C, bcs
     - 16.63
     - 16.81
     - -9.17
     - -0.24
     - 192.5
     - not given
     - not given

ss_cold_bcs and ff_hot_low hold every limit of the specification's rows that
these benches measure. The bias bench holds its outputs there (icg of 93 and
188 uA).

ss_hot_bcs misses the phase limit by 2.5 deg (0.2 deg on the schematic before
the core was drawn), and the loop bench gives no
margin, because the servo's low-frequency gain is not above one. The
low-resistance rppd of the bias raises every current (icg 166 uA, 16.6 mA in
all), the load gate line sits at vss, and the loads leave the ratio that the
servo holds, so the servo loop is open there and OUTP's pole moves down. The
first circuit lost its CG headroom at the same crossing (I1 of 1.44 mA,
imbalance -3.5 dB); the present one keeps its imbalance at -0.24 dB. The case
is listed in ``signoff/pending``. Loads wide enough for the servo to keep its
range there cost gain at every corner (a scratch run with all load-type
devices 1.25 times wider lost 0.6 dB at 4 GHz at tt).
