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

The figures below come from one ``make crossings`` on the circuits of commit 2d66c3e. The core is
its extracted layout, and the shaper, buffer and generator are schematics with junction areas and
estimated wire loads. The sweep took 82 minutes on two cores of a shared machine. A tpcharge run
that finishes takes 10 to 17 minutes, a pulse run 1.5 to 7, a startup run about 3 and a stability
run 0.5 to 2.5.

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
     - 9.62
     - 9.83
     - 10.39 (not settled)
     - 9.58
     - 9.73
     - 9.08
   * - gain, electrons (mV/fC)
     - 8.5 to 11.5
     - 9.63
     - 9.87
     - 11.06 (not settled)
     - 9.64
     - 9.74
     - 9.10
   * - peaking time, holes (ns)
     - 56.25 to 93.75
     - 84.3
     - 64.8
     - 59.6 (not settled)
     - 65.9
     - 83.4
     - 88.5
   * - peaking time, electrons (ns)
     - 56.25 to 93.75
     - 84.2
     - 64.6
     - 64.4 (not settled)
     - 65.4
     - 83.1
     - 88.3
   * - resting offset, pulse bench (mV)
     - none
     - -5.2
     - 1.1
     - 36.8 (not settled)
     - 1.3
     - -7.1
     - -2.0
   * - preamplifier phase margin (deg)
     - at least 55
     - 102.5
     - 106.7
     - 99.5
     - 104.1
     - 104.9
     - 117.3
   * - integrator phase margin (deg)
     - at least 45
     - 54.7
     - 65.7
     - 45.2
     - 63.3
     - 58.0
     - 70.5
   * - biquad phase margin (deg)
     - at least 45
     - 58.6
     - 68.9
     - 62.5
     - 70.1
     - 58.3
     - 61.8
   * - buffer phase margin (deg)
     - at least 45
     - 63.7
     - 63.4
     - 61.7
     - 62.9
     - 64.0
     - 64.8
   * - buffer common-mode phase margin (deg)
     - at least 45
     - 90.9
     - 99.3
     - 94.5
     - 94.1
     - 92.3
     - 95.2
   * - start-up settling (us)
     - at most 20
     - 9.85
     - 5.72
     - 9.33
     - 9.51
     - 6.30
     - 6.82
   * - gain after start-up, holes / electrons (mV/fC)
     - 8.5 to 11.5
     - 9.74 / 9.74
     - 9.95 / 9.99
     - 10.80 / 10.85
     - 9.68 / 9.74
     - 9.85 / 9.85
     - 9.18 / 9.20
   * - test-pulse charge residual (fC)
     - at most 0.5
     - failed, time-out
     - 0.214
     - failed, time-out
     - 0.113
     - 0.066
     - 0.399

``signoff sim`` printed every row as met except the two tpcharge runs, which it reported as not
measured and which ended with exit status 1. The pulse rows at ss_bcs_cold were printed as met but
are not counted, for the reason given below. The tpcharge runs also print the ranges of the deck's
two measures (``vbefore``, ``vafter``), which are kept in the text files and judge nothing.

Misses
------

tpcharge at ss_cold_high
   ngspice had not finished when the 30-minute bound of a run ran out, so no residual was
   printed. In 16 of the 20 transients that ended, gmin and source stepping failed and the
   transient operating point stopped with "timestep too small" at the core's output (pre). The
   block that fails is the drawn core's operating point at ss and -40 C in the bench's sparse
   solver. The channel itself works at this crossing, because the startup bench brings it up from
   zero supply in 9.9 us with the right gain. The four codes that did converge (holes at 0, 16, 32
   and 48) lie within 0.03 fC of a line of 1.19 fC per code.

tpcharge at ss_bcs_cold
   The run ran out of time in the same way, after 13 of the 22 codes. In 10 of them gmin and
   source stepping failed and the operating point came from ngspice's transient fallback, which
   failed as well for code 0 of electrons. Every charge that came from the fallback is wrong
   (-9.6 fC at code 0 of holes, where the other crossings give 0.4 fC), while codes 1, 8 and 16 of
   holes, whose operating points source stepping found, agree with those of ss_bcs_hot within
   0.1 fC. The deck was run again for code 0 of holes alone, with plate_h, in and pre saved. The
   input and the preamplifier stand still, but plate_h starts at 56 mV instead of vss and relaxes
   through its 7 MOhm resistor with a time constant of about 15 us, so it is still at 53 mV when
   fire comes and the step to the code-0 tap moves it by -48 mV. The fault is the starting state
   that the fallback leaves, not a step of the generator.

pulse at ss_bcs_cold
   The operating point was not found either (gmin and source stepping failed), and the
   differential output drifts from 35.5 mV at the start of the record to 52 mV at 1 us. The
   baseline taken before the injection is therefore wrong, the two polarities' gains differ by 6%
   and the figures do not describe a settled channel. The startup record at the same crossing,
   22 us after the supply ramp, gives 10.80 and 10.85 mV/fC, a resting offset of 0.2 mV and
   peaking times of 62.7 ns (holes) and 60.1 ns (electrons), read with the project's measurement
   functions on its coarser time step. The rows probably hold at this crossing, but the pulse
   bench does not show it.

Smallest margins
----------------

The integrator's phase margin at ss_bcs_cold (45.2 deg) is 0.2 deg above its limit. Its loop
crosses unity at about 71 MHz there, against 20 to 56 MHz at the other crossings. The test-pulse
residual at ff_wcs_hot (0.399 fC) is set by codes 62 and 63 of electrons, which fall 0.26 and
0.40 fC short of the line. The same bend is seen at ff_hot_low (0.15 and 0.21 fC) but not at
ss_bcs_hot or ff_wcs_cold, so it goes with fast transistors at 85 C. At ff_wcs_hot the peaking
time (88.5 ns) is 5.2 ns inside its limit and the gain (9.08 mV/fC) 0.58 mV/fC.

Not run
-------

The noise, tail, linearity, power and function benches were not run at the crossings, nor was any
mismatch sample. The two tpcharge runs that timed out were not repeated with a longer bound or
another solver, and no deck was changed. The sequencer has no analog corner.

After the sweep
---------------

The three misses share one cause. Nodes isolated between two off transistors, as in the
injector's gates, keep almost no conductance at ss and -40 C, and ngspice's gmin stepping failed
there. Every configuration now puts 1 TOhm from every node to ground (rshunt, at most 1 pA). With
it the pulse bench at ss_bcs_cold found its operating point by source stepping and gave 10.67 and
10.74 mV/fC and 62.2 and 61.3 ns, with a resting offset of -1.4 mV (``signoff sim
sweeps/crossings.toml pulse --corner ss_bcs_cold --samples 0`` on the circuits of commit 002c2cf with
the shunt). The two tpcharge runs that timed out were not repeated, and the sweep has not been
run again on the circuits that followed it (the charge bench on the core and injector alone, the
feedback change for pulse trains and the shaper's new reference copy).
