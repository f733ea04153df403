maglessbalun
============

Inductorless balun LNA, 3.1 to 4.8 GHz, IHP SG13G2
---------------------------------------------------

maglessbalun turns a single-ended 50-ohm input into a differential output for
the mixer of a UWB ranging receiver. It uses no coil. A common-gate (CG)
stage sets the input match and drives OUTP in phase with the input, and a
cascoded common-source (CS) stage, AC-coupled from the input, drives OUTN in
antiphase with about 2.6 times the CG current. The channel noise of the CG
device reaches both outputs in phase and drops out of OUTP - OUTN. The loads
are sg13_lv PMOS devices in triode, held by a servo where their incremental
resistance is about 1.6 times their DC resistance. A constant-gm bias feeds
every block, and a replica loop sets the CS current from the CG current.

The circuit is hand-written SPICE (``cells/``). lna_core, which holds the two
stages, the loads with their servo and the replica loop, is drawn by Magic
scripts (``layout/``) and every row below is also judged on its
extracted netlist. bias_gm stays a schematic. A Verilog-A model
(``model/maglessbalun.va``) carries the records that are too long for the
transistors.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Pin
     - Direction
     - Use and bias
   * - vdd
     - supply
     - 1.08 to 1.32 V. The LNA draws 10.49 mA at tt (the power row below).
   * - vss
     - ground
     - Substrate and ground of both stages.
   * - rfin
     - input
     - 50-ohm RF input. It sits at the CG source, 0.22 V at tt (0.16 to
       0.31 V over the corners), and must be AC-coupled. The benches use
       100 pF.
   * - outp
     - output
     - In phase with rfin. DC 0.98 V at tt (0.78 to 1.16 V).
   * - outn
     - output
     - In antiphase with rfin. DC 0.96 V at tt (0.75 to 1.14 V).

The DC levels come from the model bench's core block run on the extracted
core (``signoff sim signoff/maglessbalun.toml model``). Each output is meant
to drive the gate of a mixer's transconductor directly. The benches load it
with one sg13_lv_nmos of 10 um / 0.13 um in four fingers (``mixer_load``).
The bias is internal, and the block has no enable.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors, bipolars
   * - tt
     - typical
     - 1.20
     - 27
     - typical
   * - ss_hot
     - slow
     - 1.08
     - 125
     - wcs
   * - ss_cold
     - slow
     - 1.08
     - -40
     - wcs
   * - ss_hot_bcs
     - slow
     - 1.08
     - 125
     - bcs
   * - ff_cold
     - fast
     - 1.32
     - -40
     - bcs

The input is driven from a 50-ohm port through a 100 pF DC block, with the
port resistor noiseless and its noise added at 290 K. The mismatch sets are
20 fixed-seed samples at each corner.

Results
-------

Each row gives the figure from the extracted core, from the schematic (with
the estimated wire loads of ``cells/lna_core_wired.spice``) and, where the
model covers it, from the Verilog-A model. The extracted figures come from
``signoff run`` of ``signoff/maglessbalun.toml`` and ``signoff/lna_core.toml``
on this tree, with the core's fingers regrouped into the schematic's
instances (``make extracted``); signoff's own table labels them "on the schematic" because
bias_gm has no layout. The schematic figures come from ``signoff sim
signoff/maglessbalun.toml ac noise psrr loop startup function model
--schematic`` and ``signoff sim signoff/lna_core.toml core --schematic``. The
model figures come from the band record (``make records``), whose model cards
the model bench fitted at each corner to block runs of the extracted core.
Rows with samples give the least and greatest of the set. The tables are
written by ``scripts/datasheet.py`` (``make results``).

.. include:: results.rst

The model gain and IIP3 rows are figures of the model bench itself: the
first compares the model with the whole circuit at 4 GHz, the second is the
model's own two-tone intercept. The IIP3 row is the specification's stretch
row, as is a noise figure of 3 dB at tt.

Mismatch
~~~~~~~~

Statistics of the sampled rows on the extracted core, from the same
``signoff run``.

.. include:: mismatch.rst

Rows not met
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Row
     - Worst, extracted
     - Reason
   * - Noise figure, at most 4.5 dB
     - 7.43 dB at ss_hot (6.39 dB at tt)
     - The triode loads give about half of the differential noise. The same
       core with rppd loads of the same incremental resistance gives 4.77 dB
       at tt on the schematic. See the noise analysis below.
   * - Start-up time, at most 20 us
     - 35.9 us at ss_hot_bcs (19.6 us at ss_hot)
     - The servo's gate line is clamped at vss at ss_hot_bcs, so OUTP falls
       faster than vdd over the end of the ramp and M1's drain conductance
       moves I1.
   * - Imbalance under mismatch, within 1 dB
     - -1.450 dB at ss_cold, 9 of 100 samples
     - The nominal balance spans -0.74 to +0.15 dB over the corners, and the
       samples add about 0.4 dB (one sigma, tt), most of it from M2, the CG
       and CS replicas and their loads, whose random errors move M2's
       current from the CG stage's.
   * - Noise figure at tt, at most 3 dB (stretch)
     - 6.39 dB
     - As for the noise figure.
   * - Supply rejection from 100 kHz to 1 GHz, at least 26 dB (stretch)
     - 10.1 dB at ss_hot_bcs, near 0.8 MHz
     - The loops cross over below 1 MHz, and with vb1 and vb2 held ideally
       quiet the worst is still 20.8 dB at tt.

The attempts on each row are recorded in ``doc/failures.rst``. The two
crossings of the specification's ranges outside the corner set hold every
row that their benches measure (``doc/crossings.rst``).

Curves
------

.. figure:: plots/band_extracted.png

   Gain, S11, noise figure, imbalance and phase against frequency, extracted
   core with its fingers regrouped, five corners (sweep bench, ``make plots``).

.. figure:: plots/model_band.png

   The same from the model, 0.5 to 10 GHz (``make records``).

.. figure:: plots/model_two_tone.png

   The model's IIP3 at 4 GHz against tone spacing and against level
   (``make records``).

Noise
-----

The contribution tables at 4 GHz and tt come from the diag bench on the
schematic (``make diag``), as each source's share of the output noise power.

.. list-table::
   :header-rows: 1

   * - Source
     - OUTP
     - OUTN
     - OUTP - OUTN
   * - 50-ohm source
     - 11.5 %
     - 11.6 %
     - 22.5 %
   * - load R1
     - 48.0 %
     - 0.5 %
     - 28.8 %
   * - load R2
     - 0.0 %
     - 39.1 %
     - 18.4 %
   * - CS device M2
     - 0.2 %
     - 33.6 %
     - 15.6 %
   * - Rb
     - 3.4 %
     - 3.5 %
     - 6.7 %
   * - CG device M1
     - 36.7 %
     - 9.4 %
     - 6.6 %
   * - cascode M2c
     - 0.0 %
     - 2.3 %
     - 1.4 %

The CG device gives 36.7 percent of the noise at OUTP alone and 6.6 percent
at OUTP - OUTN: its noise is suppressed by 9.7 dB relative to the signal
(9.1 to 9.8 dB over the corners), short of the 13 dB that the residual
(2 Rs / (Rs + Rb))^2 and the signal's rise from OUTP to OUTP - OUTN lead one
to expect, because the CS path lags at 4 GHz. The loads dominate what
remains. A triode device makes about 3.5 times the noise of a resistor of the
same incremental resistance, and the match, the balance and the drop that
1.08 V allows fix the load term near its floor.

Layout
------

.. figure:: plots/layout.png

   lna_core as drawn, 500 um by 237 um (0.118 mm2).

DRC and LVS are clean (``signoff run signoff/lna_core.toml``), and so is the
kit's antenna deck (``make antenna``), with a p+ antenna diode on the M1
gate. The load, replica and sense units form one mirrored common-centroid
array, the CS device is eight 3-finger instances in a row with end dummies,
and the replica OTA's pair is in ABBA rows. vdd and vss are TopMetal2 rails
over and under the core with their pins on them, the load array is strapped
in TopMetal1 and TopMetal2, and the replica and servo senses are Kelvin
lines. On the rc extraction (``signoff run signoff/wiring.toml``) the worst
drops are 6.46 mV on vdd and 8.35 mV on vss (ss_hot_bcs), and gain, S11,
imbalance and phase hold at tt and ss_hot_bcs, the phase with the help of a
7 fF MIM trim on outp. The project's own script
measures the latch-up tie distance (10.8 um at worst against 20 um) and the
wide-metal spaces. The extracted wiring loads rfin with 48.2 fF, outp with
71.0 fF and outn with 66.8 fF.

Model
-----

``model/maglessbalun.va`` has the ports of the block and follows these
equations, with v the input voltage less its DC level and the noise voltage
en added to it:

- input: i = v / rin + cin dv/dt, with a series branch rser, cser;
- each path k (p, n): an internal node x = v / (1 + s tau_k), a current
  g_k (x + tz_k dx/dt) into the output;
- each output: a load i = s / r_k + k3_k s^3 about its DC level vdd - drop_k
  (a softening load, k3 < 0, is written so that it keeps one operating point),
  with c_k to vss;
- en: a flat part nflat, a part rising as f^2 (nrise at 1 GHz) and one falling
  as 1/f^2 (nfall at 1 GHz);
- the supply draws idd.

The model bench (``scripts/model_bench.py``) fits these at each corner from
two block runs: bias_gm alone, held at the core's bias port voltages, and
lna_core alone (extracted), fed by ideal sources at the currents and vb2
that bias_gm gave. The input admittance, output impedances and path gains
come from AC runs from 0.5 to 10 GHz, the noise from .noise, and each load's
cubic from a two-tone transient at 3.8 and 4.2 GHz. The bench then compares
the model's gain at 4 GHz with that of the whole circuit, and prints the
model's IIP3 from the same two tones. The cubic is fitted at -30 dBm per
tone. A softening load is a pure cubic only for small swings, so the model's
intercept moves with level, from -6.2 dBm at -40 dBm to -0.3 dBm at -15 dBm
per tone at tt (two-tone record). The model has no supply rejection, start-up
or bias dynamics.

The model bench's block runs leave out the top cell, which only joins the
core to its bias. A slip there moves the whole circuit away from the model:
the planted fault that crosses the icg and ild lines at the core takes the
circuit's gain to 5 to 9 dB while the model keeps its own, and model_gain
fails at every corner.

Instantiation
-------------

The block, with the kit's models of the corner::

   .include cells/maglessbalun.spice
   xlna vdd vss rfin outp outn maglessbalun
   cdc port rfin 100p

The model, compiled by OpenVAF and loaded in ngspice's ``.spiceinit``
(``make model`` writes ``build/model/maglessbalun.osdi``)::

   * .spiceinit: osdi build/model/maglessbalun.osdi
   .include model/params/tt.inc
   nlna vdd vss rfin outp outn maglessbalun_tt

``model/params`` holds one card for each corner, and ``records/`` the band
record, the two-tone record and the S-parameters (``maglessbalun_C.s3p``,
ports rfin, outp and outn at 50 ohm) of each corner.
