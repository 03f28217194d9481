Crossings of the ranges
=======================

The five sign-off corners pair slow transistors, slow passives and the low supply, and fast
transistors, fast passives and the high supply. The crossings pair them the other way, within the
same ranges of supply (1.08 to 1.32 V) and temperature (-40 to 85 C). Each block's shortest bench
is run once at every crossing, by hand and outside CI, before the corners count as closed.

============= =========== ====== =========== ============
crossing      transistors supply temperature rppd and MIM
============= =========== ====== =========== ============
ss_cold_high  ss          1.32 V -40 C       wcs
ff_hot_low    ff          1.08 V 85 C        bcs
ss_bcs_cold   ss          1.08 V -40 C       bcs
ss_bcs_hot    ss          1.08 V 85 C        bcs
ff_wcs_cold   ff          1.32 V -40 C       wcs
ff_wcs_hot    ff          1.32 V 85 C        wcs
============= =========== ====== =========== ============

The HBT corner follows the transistors, although the channel has no bipolar device.

========== ===================================================================================
bench      blocks
========== ===================================================================================
pulse      drawn core (preamplifier and pole-zero network), shaper and buffer, by gain and
           peaking time
linearity  shaper and buffer at full swing, 2 to 63 fC of each polarity
stability  every feedback loop, by its phase margin
startup    the self-biased blocks
tpcharge   test-pulse generator
========== ===================================================================================

The sequencer has no analog corner and is not part of the sweep.

Running the sweep
-----------------

``sweeps/crossings.toml`` is a configuration of kind models with the leaf cells of
``signoff/addqfe.toml`` (the core from its extracted layout, the other cells from their
schematics), the five benches, the six crossings and the specification's rows for those benches.
Where gmin and source stepping find no operating point, ngspice's transient fallback runs 40 us,
as in the sign-off configuration.
It lies outside ``signoff/`` because CI signs off every configuration there.

::

   make crossings

builds the netlists, the loop-gain copies and the core's GDS, then runs
``signoff sim sweeps/crossings.toml BENCH --corner CROSSING --samples 0 -j 1`` for every bench and
crossing, two runs at a time. Each run's printed figures and verdicts are kept in
``build/crossings/BENCH.CROSSING.txt``, whose last line is the exit status of ``signoff sim``, and
its records and logs in ``build/crossings/BENCH.CROSSING/``. The target fails when any run ends
with a non-zero status. No mismatch samples are run.

Results
-------

The charge residuals come from one ``make crossings`` on the circuits of commit 019c3dd. The
buffer's common-mode compensation changed after it, so the pulse, linearity, stability and
startup benches were run again at the six crossings on the present circuits with
``signoff sim sweeps/crossings.toml BENCH --corner ... --samples 0``, and their rows below come
from those runs. The charge bench runs the core and the generator alone, as in sign-off, and does
not see the buffer. The core is its extracted layout, and the shaper, buffer and generator are
schematics with junction areas and estimated wire loads. Every run ended with exit status 0. The
startup bench was then run at the six crossings once more, with its power-down case, after the
power-on clamps were added (one ``signoff sim`` of the six, its exit status not kept); its rows
below come from that run, which printed both start-up rows as met at every crossing.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss_cold_high
     - ff_hot_low
     - ss_bcs_cold
     - ss_bcs_hot
     - ff_wcs_cold
     - ff_wcs_hot
   * - gain, holes (mV/fC)
     - 8.5 to 11.5
     - 9.30
     - 10.40
     - 10.71
     - 10.23
     - 9.39
     - 8.99
   * - gain, electrons (mV/fC)
     - 8.5 to 11.5
     - 9.30
     - 10.48
     - 10.71
     - 10.27
     - 9.40
     - 9.02
   * - peaking time, holes (ns)
     - 56.25 to 93.75
     - 87.6
     - 61.0
     - 60.4
     - 61.1
     - 86.8
     - 89.1
   * - peaking time, electrons (ns)
     - 56.25 to 93.75
     - 87.4
     - 60.6
     - 60.2
     - 60.8
     - 86.5
     - 88.7
   * - resting offset, pulse bench (mV)
     - none
     - 10.4
     - -4.5
     - 11.5
     - -1.5
     - 3.7
     - -0.2
   * - rise of ``pre``, holes / electrons (ns)
     - 5 at the corners (project row, not judged here)
     - 3.13 / 3.19
     - 6.37 / 6.08
     - 4.72 / 4.75
     - 5.88 / 5.93
     - 2.94 / 2.97
     - 3.99 / 3.99
   * - linearity, 2 to 63 fC (%)
     - at most 3
     - 0.10
     - 1.97
     - 1.00
     - 1.09
     - 0.14
     - 0.35
   * - preamplifier phase margin (deg)
     - at least 55
     - 74.1
     - 85.1
     - 86.4
     - 82.1
     - 71.2
     - 76.5
   * - integrator phase margin (deg)
     - at least 45
     - 65.3
     - 59.4
     - 67.0
     - 62.9
     - 62.0
     - 61.8
   * - biquad phase margin (deg)
     - at least 45
     - 50.0
     - 61.0
     - 54.7
     - 63.3
     - 49.3
     - 53.5
   * - reference copy phase margin (deg)
     - at least 45
     - 93.5
     - 69.4
     - 78.1
     - 69.4
     - 86.9
     - 75.0
   * - buffer phase margin (deg)
     - at least 45
     - 64.8
     - 65.4
     - 63.2
     - 64.9
     - 65.2
     - 66.4
   * - buffer common-mode phase margin (deg)
     - at least 45
     - 60.8
     - 54.2
     - 54.0
     - 51.3
     - 61.7
     - 61.4
   * - start-up settling (us)
     - at most 20
     - 7.46
     - 6.16
     - 14.51
     - 15.16
     - 6.60
     - 6.99
   * - start-up after a 5 us power-down (us)
     - at most 20
     - 5.93
     - 4.13
     - 10.56
     - 14.77
     - 5.71
     - 6.05
   * - gain after start-up, holes / electrons (mV/fC)
     - 8.5 to 11.5
     - 9.41 / 9.40
     - 10.55 / 10.64
     - 10.85 / 10.86
     - 10.37 / 10.40
     - 9.50 / 9.50
     - 9.10 / 9.13
   * - test-pulse charge residual (fC)
     - at most 0.5
     - 0.027
     - 0.131
     - 0.020
     - 0.027
     - 0.026
     - 0.304

``signoff sim`` printed every row of the configuration as met at every crossing. The buffer's
common-mode loop is opened at the error pair's sensing gate, where only that loop passes; its
smallest margin, 51.3 deg at ss_bcs_hot, is where the MIM corner makes the loop fastest. The reference
copy's phase margin is a row of the sign-off configuration only and is listed here as printed.
The charge runs also print the ranges of the deck's
two measures (``holes_before`` and the like), which are kept in the text files and judge nothing.

Rows missed outside this configuration
--------------------------------------

The rise of ``pre`` is a row of the sign-off configuration at its five corners only. At ff_hot_low
it is 6.37 ns for holes and at ss_bcs_hot 5.93 ns for electrons, against its 5 ns. The stability
bench also prints the loops of the other peaking-time modes. In the 25 ns mode the integrator has
38.7 deg at ff_hot_low, 43.0 deg at ss_bcs_hot and 44.3 deg at ff_wcs_hot, against 45 deg, as it
misses at ff_hot in sign-off. Neither is mended here, and neither is a row of this configuration.

Smallest margins
----------------

The largest linearity error is 1.97% for holes at ff_hot_low, where ``sh`` falls to about 0.15 V
at 63 fC. Before the biquad's output stage and the buffer's input pull-ups it was 3.28% there and
9.60% at ss_bcs_cold (doc/design_notes.rst). Start-up takes 14.5 and 15.2 us at the two slow
crossings with fast passives, where the level-shift reference is still settling when the shaper's
power-on pulse ends. After a 5 us power-down the slowest return is 14.8 us, at ss_bcs_hot. The
test-pulse residual at ff_wcs_hot (0.304 fC) is the largest. It is set by
the electrons, whose charges bow away from their line with fast transistors at 85 C. At ff_wcs_hot
the gain (8.99 mV/fC) is 0.49 mV/fC inside its limit.

Not run
-------

The noise, tail, train, power, function and mode benches were not run at the crossings, nor was any
mismatch sample. The sequencer has no analog corner.

Earlier sweep
-------------

The first sweep, on commit 2d66c3e, had two charge runs (ss_cold_high and ss_bcs_cold) time out
and a pulse run at ss_bcs_cold that did not settle, all three because gmin stepping failed on
nodes isolated between two off transistors at ss and -40 C. The 1 TOhm shunt on every node
(rshunt) that every configuration now carries came from that sweep.
