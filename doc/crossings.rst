Crossings of the ranges
=======================

The specification's corners pair the slow process with the low supply and
high-resistance passives, and the fast process with the high supply and
low-resistance passives. Its ranges also allow the crossings below, which the
constant-gm bias makes the highest-current and the lowest-headroom cases.
The slow process with low-resistance passives at 125 C (ss_hot_bcs) is now a
corner of both limits files and runs in CI. The other two are run by hand,
not in CI:

    signoff sim signoff/crossings/crossings.toml ac loop bias -j 2 --samples 0

``signoff/crossings/crossings.toml`` defines the two corners, with lna_core
from its layout and its fingers regrouped (``make extracted``) as in
``signoff/maglessbalun.toml``. The figures below are from that run on the
extracted core of this tree, with its supply grid, antenna diode and phase
trim drawn (bias_gm from its schematic), nominal sample.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Supply current (mA)
     - Gain, least 3.1 to 4.8 GHz (dB)
     - S11, worst (dB)
     - Imbalance (dB)
     - Phase (deg)
     - Replica loop, servo and regulator margins (deg)
     - Servo gate line from vss (mV)
   * - ss_cold_bcs
     - ss, 1.08 V, -40 C, bcs
     - 10.76
     - 15.05
     - -13.50
     - -0.37
     - 173.9
     - 83.3, 61.4, 86.5
     - 79
   * - ff_hot_low
     - ff, 1.08 V, 125 C, bcs
     - 14.14
     - 13.71
     - -13.27
     - +0.12
     - 176.3
     - 82.5, 71.9, 89.5
     - 187

Both crossings hold every limit of the specification's rows that these
benches measure, and every loop keeps 25 dB or more of low-frequency gain.
The bias bench holds its outputs there (icg of 118 and 154 uA). At
ss_cold_bcs the servo's gate line is 79 mV from vss at the nominal supply,
under the 100 mV of range that the load servo is meant to keep.

No mismatch samples were run at the crossings. At ss_cold_bcs the nominal
imbalance, -0.37 dB, is 0.63 dB inside the 1 dB limit; the spread of the
imbalance_mismatch samples at the five corners, on the extracted core in
``signoff run``, is in ``doc/mismatch.rst``.
