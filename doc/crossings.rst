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
stability  every feedback loop, by its phase margin
startup    the self-biased blocks
tpcharge   test-pulse generator
========== ===================================================================================

The sequencer has no analog corner and is not part of the sweep.

Running the sweep
-----------------

``sweeps/crossings.toml`` is a configuration of kind models with the leaf cells of
``signoff/addqfe.toml`` (the core from its extracted layout, the other cells from their
schematics), the four benches, the six crossings and the specification's rows for those benches.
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

The figures below come from one ``make crossings`` on the circuits of commit 339e2c9, which are
those of the sign-off configuration. The core is its extracted layout, and the shaper, buffer and
generator are schematics with junction areas and estimated wire loads. The charge bench runs the
core and the generator alone, as in sign-off. Its six runs were made again on commit 6478332 with
the sequencer's 3 us precharge, which the bench now keeps, and their figures are those below. The sweep took 16 minutes with two runs at a time
on a shared machine, and every run ended with exit status 0.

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
     - 9.60
     - 9.82
     - 10.65
     - 9.55
     - 9.72
     - 9.08
   * - gain, electrons (mV/fC)
     - 8.5 to 11.5
     - 9.60
     - 9.86
     - 10.71
     - 9.62
     - 9.73
     - 9.11
   * - peaking time, holes (ns)
     - 56.25 to 93.75
     - 84.3
     - 64.6
     - 62.1
     - 65.9
     - 83.4
     - 88.4
   * - peaking time, electrons (ns)
     - 56.25 to 93.75
     - 84.2
     - 64.5
     - 61.3
     - 65.3
     - 83.1
     - 88.2
   * - resting offset, pulse bench (mV)
     - none
     - 10.3
     - -8.2
     - 11.2
     - -2.8
     - 2.7
     - -4.8
   * - preamplifier phase margin (deg)
     - at least 55
     - 102.9
     - 107.2
     - 99.9
     - 104.6
     - 105.6
     - 118.2
   * - integrator phase margin (deg)
     - at least 45
     - 55.4
     - 66.5
     - 46.7
     - 64.5
     - 58.8
     - 70.9
   * - biquad phase margin (deg)
     - at least 45
     - 56.0
     - 66.3
     - 59.3
     - 67.5
     - 55.0
     - 58.8
   * - reference copy phase margin (deg)
     - at least 45
     - 94.5
     - 69.6
     - 78.4
     - 69.6
     - 87.0
     - 75.1
   * - buffer phase margin (deg)
     - at least 45
     - 63.8
     - 64.0
     - 62.2
     - 63.5
     - 64.3
     - 65.1
   * - buffer common-mode phase margin (deg)
     - at least 45
     - 90.4
     - 99.2
     - 94.4
     - 94.0
     - 92.3
     - 95.1
   * - start-up settling (us)
     - at most 20
     - 7.25
     - 6.49
     - 7.73
     - 12.55
     - 6.24
     - 6.50
   * - gain after start-up, holes / electrons (mV/fC)
     - 8.5 to 11.5
     - 9.71 / 9.71
     - 9.92 / 9.97
     - 10.79 / 10.84
     - 9.64 / 9.72
     - 9.83 / 9.85
     - 9.18 / 9.21
   * - test-pulse charge residual (fC)
     - at most 0.5
     - 0.026
     - 0.133
     - 0.020
     - 0.028
     - 0.027
     - 0.303

``signoff sim`` printed every row of the configuration as met at every crossing. The reference
copy's phase margin is a row of the sign-off configuration only and is listed here as printed.
The charge runs also print the ranges of the deck's two measures (``holes_before`` and the like),
which are kept in the text files and judge nothing.

The stability bench at ss_cold_high and ss_bcs_cold found its operating point only through
ngspice's transient fallback, after gmin and source stepping failed, because it ran on KLU. On the
default sparse solver the same bench converged by gmin stepping at both crossings, with phase
margins within 0.3 deg of those above (``signoff sim sweeps/crossings.toml stability --corner C
--samples 0`` on the circuits of commit 6478332 with KLU removed, which the bench now is). No other run of the
sweep used the fallback.

Smallest margins
----------------

The integrator's phase margin at ss_bcs_cold (46.7 deg) is 1.7 deg above its limit, and the
biquad's at ff_wcs_cold (55.0 deg) 10 deg. The test-pulse residual at ff_wcs_hot (0.303 fC) is
the largest. It is set by the electrons, whose charges bow away from their line (0.30 fC above it
at code 0, 0.26 fC below at code 16 and 0.23 fC above at code 63) with fast transistors at 85 C. At ff_wcs_hot the gain (9.08 mV/fC) is
0.58 mV/fC inside its limit and the peaking time (88.4 ns) 5.3 ns.

Not run
-------

The noise, tail, train, linearity, power and function benches were not run at the crossings, nor
was any mismatch sample. The sequencer has no analog corner.

Earlier sweep
-------------

The first sweep, on commit 2d66c3e, had two charge runs (ss_cold_high and ss_bcs_cold) time out
and a pulse run at ss_bcs_cold that did not settle, all three because gmin stepping failed on
nodes isolated between two off transistors at ss and -40 C. The 1 TOhm shunt on every node
(rshunt) that every configuration now carries came from that sweep.
