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

The figures below come from one ``make crossings`` on the circuits of commit 019c3dd, which are
those of the sign-off configuration. The core is its extracted layout, and the shaper, buffer and
generator are schematics with junction areas and estimated wire loads. The charge bench runs the
core and the generator alone, as in sign-off. Three runs (linearity and pulse at ss_bcs_cold,
stability at ff_wcs_cold) found their operating point only through the transient fallback, and
their figures are from the same runs made again once the fallback ran 40 us. The sweep took about
40 minutes with five runs at a time beside other simulations, and every run ended with exit
status 0.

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
     - 9.36
     - 10.45
     - 10.79
     - 10.28
     - 9.45
     - 9.04
   * - gain, electrons (mV/fC)
     - 8.5 to 11.5
     - 9.36
     - 10.53
     - 10.79
     - 10.31
     - 9.46
     - 9.07
   * - peaking time, holes (ns)
     - 56.25 to 93.75
     - 87.7
     - 61.8
     - 60.7
     - 61.8
     - 86.9
     - 89.8
   * - peaking time, electrons (ns)
     - 56.25 to 93.75
     - 87.5
     - 61.4
     - 60.5
     - 61.5
     - 86.6
     - 89.3
   * - resting offset, pulse bench (mV)
     - none
     - 10.5
     - -4.7
     - 11.4
     - -1.5
     - 3.6
     - -0.4
   * - rise of ``pre``, holes / electrons (ns)
     - 5 at the corners (project row, not judged here)
     - 3.12 / 3.18
     - 6.37 / 6.08
     - 4.73 / 4.76
     - 5.88 / 5.93
     - 2.94 / 2.97
     - 3.99 / 3.99
   * - linearity, 2 to 63 fC (%)
     - at most 3
     - 0.08
     - 1.95
     - 1.05
     - 0.97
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
     - 50.1
     - 61.1
     - 54.8
     - 63.4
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
     - 64.9
     - 65.5
     - 63.4
     - 65.1
     - 65.2
     - 66.4
   * - figure printed as the buffer's common-mode phase margin (deg)
     - at least 45
     - 88.7
     - 93.5
     - 89.9
     - 86.4
     - 90.3
     - 92.7
   * - start-up settling (us)
     - at most 20
     - 7.37
     - 6.08
     - 14.39
     - 14.98
     - 6.48
     - 6.76
   * - gain after start-up, holes / electrons (mV/fC)
     - 8.5 to 11.5
     - 9.47 / 9.46
     - 10.59 / 10.68
     - 10.93 / 10.93
     - 10.40 / 10.43
     - 9.56 / 9.56
     - 9.16 / 9.18
   * - test-pulse charge residual (fC)
     - at most 0.5
     - 0.027
     - 0.131
     - 0.020
     - 0.027
     - 0.026
     - 0.304

``signoff sim`` printed every row of the configuration as met at every crossing. The reference
copy's phase margin is a row of the sign-off configuration only and is listed here as printed.
The stability bench opens the buffer's common-mode loop at the gates of both output devices,
where the output stages' own Miller loops pass too, so the figure in its row is dominated by those
loops and is not the common-mode loop's margin. The charge runs also print the ranges of the deck's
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

The largest linearity error is 1.95% for holes at ff_hot_low, where ``sh`` falls to about 0.15 V
at 63 fC. Before the biquad's output stage and the buffer's input pull-ups it was 3.28% there and
9.60% at ss_bcs_cold (doc/design_notes.rst). Start-up takes 14.4 and 15.0 us at the two slow
crossings with fast passives, where the level-shift reference is still settling when the shaper's
power-on pulse ends. The test-pulse residual at ff_wcs_hot (0.304 fC) is the largest. It is set by
the electrons, whose charges bow away from their line with fast transistors at 85 C. At ff_wcs_hot
the gain (9.04 mV/fC) is 0.54 mV/fC inside its limit.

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
