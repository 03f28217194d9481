addqfe charge-readout channel
=============================

addqfe is one channel of a strip readout chip for gas detectors, built in IHP SG13G2 on sg13_lv
devices. It integrates the charge of a strip on a folded-cascode preamplifier with a continuous
MOS feedback transistor, cancels the preamplifier's decay in a pole-zero network built on an
eight-times scaled copy of that transistor, shapes the result in a third-order semi-Gaussian
shaper (one real-pole integrator and a complex-pole biquad) and delivers it differentially to a
discriminator through a single-ended-to-differential buffer. The nominal gain is 10 mV/fC with a
peaking time of 75 ns. Electrons from the strip drive ``outp`` above ``outn``.

A test-pulse generator injects a programmed charge of either polarity into the input, about 1 fC a
code from a 6-bit rppd string DAC. A small sequencer in the 40 MHz clock domain takes the code, the
polarity and a strobe from the tester pins and times the precharge and the step, so that a
production tester can screen every channel by sweeping the codes.

Because the pole-zero transistor Mpz sees the same gate, source and drain voltages as the
feedback transistor Mf, it carries exactly eight times Mf's current, also in Mf's nonlinear range.
The cancellation therefore follows supply, temperature and signal size without trimming.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Source
   * - addqfe_preamp
     - folded-cascode charge preamplifier, NMOS input, Cf with Mf
     - xschem/addqfe_preamp.sch, drawn in addqfe_core
   * - addqfe_pz
     - pole-zero network, 8 Cf units and Mpz
     - xschem/addqfe_pz.sch, drawn in addqfe_core
   * - addqfe_shaper
     - integrator and biquad, third order
     - xschem/addqfe_shaper.sch
   * - addqfe_buffer
     - single-ended to differential, gain of two, common-mode feedback
     - xschem/addqfe_buffer.sch
   * - addqfe_tpgen
     - 64-unit rppd string, one C_code and one Cinj for each polarity
     - xschem/addqfe_tpgen.sch
   * - addqfe_tpseq
     - test-pulse sequencer
     - rtl/addqfe_tpseq.sv
   * - addqfe_channel
     - core, shaper, buffer and test-pulse generator
     - spice/addqfe_channel.spice

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - in
     - input
     - strip input, 10 pF detector capacitance
   * - outp, outn
     - output
     - differential output to the discriminator (1 pF on each side and 40 kOhm across)
   * - code5 to code0
     - input
     - test-pulse code from the sequencer, code5 most significant
   * - pol
     - input
     - test-pulse polarity, 0 for holes and 1 for electrons
   * - sel, pre, fire
     - input
     - select, precharge and step of the test-pulse generator, from the sequencer
   * - ib_pre, ib_fb, ib_sh, ib_buf, ib_cal
     - input
     - bias currents (below)
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

The 6-bit code is carried as six scalar pins because SPICE node names carry no bus.

The sequencer's pins are ``clk`` (40 MHz), ``rst_n``, ``strobe``, ``code_in[5:0]`` and ``pol_in``
from the tester, and ``code[5:0]``, ``pol``, ``pre``, ``fire``, ``sel`` and ``busy`` towards the
channel and the tester.

Bias currents
-------------

Each current flows from a source tied to vdd into its pin.

======= ======= ====================================================================
Pin     Current Into
======= ======= ====================================================================
ib_pre  4 uA    diode of the preamplifier's bias mirrors
ib_fb   1.5 uA  mirror that sets I_fb (about 45 nA) in the gate-bias copy of Mf
ib_sh   3.5 uA  diode of the shaper's bias mirrors
ib_buf  10 uA   diode of the buffer's bias mirrors
ib_cal  10 uA   top of the 64-unit rppd string (5 mV a unit), with no mirror
======= ======= ====================================================================

Operating conditions
--------------------

==================================== =========================================================
Condition                            Range
==================================== =========================================================
supply vdd                           1.08 to 1.32 V
temperature                          -40 to 85 C
detector capacitance                 10 pF (ENC also given at 30 pF)
load                                 1 pF on outp and on outn, 40 kOhm between them
clock                                40 MHz
corners                              tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V,
                                     85 C), ff_cold (1.32 V, -40 C), ff_hot (1.32 V, 85 C)
==================================== =========================================================

The slow corners use the wcs resistor and capacitor models of the PDK and the fast corners the bcs
models. The crossings of process, supply and passives beyond these five corners are recorded in
doc/crossings.rst.

Results
-------

Every row is held at the five corners and, where the row asks for it, in 8 fixed-seed mismatch
samples at tt. The core (preamplifier and pole-zero network) is simulated from its extracted layout
with capacitance. The shaper, buffer and test-pulse generator are schematic netlists with junction
areas and estimated wire loads. The sequencer runs as RTL in Icarus through d_cosim. The source
column gives the netlists of each row.

The figures below come from one run of ``.ci/run`` on a clean clone of commit d9151dc with an
empty HOME, which ends with ``signoff run`` on both configurations.

.. list-table::
   :header-rows: 1
   :widths: 32 18 12 24 14

   * - Row
     - Limit
     - tt
     - Worst corner
     - Source
   * - gain, holes / electrons
     - 8.5 to 11.5 mV/fC
     - 9.80 / 9.83
     - 8.67 (ss_hot), 11.17 (ff_cold)
     - core extracted
   * - peaking time (1% of the peak to the peak), holes / electrons
     - 56.25 to 93.75 ns
     - 73.4 / 73.1
     - 58.1 (ff_cold), 90.9 (ss_hot)
     - core extracted
   * - ENC at 10 pF
     - at most 900 e rms
     - 734
     - 858 (ss_hot)
     - core extracted
   * - ENC at 30 pF (stretch)
     - at most 2,500 e rms
     - 1,247
     - 1,453 (ff_hot)
     - core extracted
   * - undershoot after 63 fC
     - at most 2% of peak
     - 0
     - 0 at every corner and in every mismatch sample
     - core extracted
   * - recovery to 5% after 63 fC
     - at most 3 us
     - 0.29
     - 0.36 us (ss_hot), 0.29 us (mismatch)
     - core extracted
   * - linearity error, 2 to 63 fC
     - at most 3% of full scale
     - 0.22
     - 1.22% (ff_hot), 1.97% at the crossing ff_hot_low
     - core extracted
   * - test-pulse charge residual after a gain and offset fit
     - at most 0.5 fC
     - 0.029
     - 0.134 fC (ff_hot), 0.049 fC (mismatch)
     - injector schematic, core extracted
   * - power, injector idle
     - at most 2 mW at tt
     - 1.70
     -
     - core extracted
   * - preamplifier phase margin, schematic (Middlebrook)
     - at least 55 deg
     - 75.7
     - 75.5 deg (ff_cold)
     - schematic
   * - preamplifier phase margin, extracted core (closed loop)
     - at least 55 deg
     - 77.1
     - 76.7 deg (ss_hot)
     - core extracted
   * - integrator, biquad and buffer phase margins
     - at least 45 deg
     - 63.1, 54.2, 64.4
     - 57.5 (ff_hot), 49.8, 62.3 deg (ff_cold)
     - schematic
   * - buffer common-mode phase margin
     - at least 45 deg
     - 57.6
     - 56.5 deg (ss_hot)
     - schematic
   * - shaper reference copy phase margin
     - at least 45 deg
     - 74.7
     - 65.3 deg (ff_hot)
     - schematic
   * - start-up from a discharged supply, until pre, outp and outn each stay within 5 mV of
       their values 22 us after the ramp, test charges of both polarities after it
     - at most 20 us
     - 6.7
     - 13.5 us (ss_cold)
     - core extracted
   * - start-up after a 5 us power-down from a settled start, the same band 22 us after the
       supply returns (project row; signoff sim of the startup bench on commit 81c435e)
     - at most 20 us
     - 5.2
     - 12.4 us (ss_cold)
     - core extracted
   * - code 40 through sequencer and channel
     - 15% at tt, 25% at every corner
     - 4.5
     - 15.9% (ff_hot)
     - core extracted, sequencer RTL
   * - pulse train, five 63 fC at 400 kHz, change of a peak
     - at most 2%
     - 0.22
     - 0.42% (ss_cold)
     - core extracted
   * - precharge and hold of each sequence, from the analog edges
     - 119.5 to 120.5 cycles
     - 120.00
     - 119.97 (tt), 120.04 (ss_hot)
     - core extracted, sequencer RTL
   * - largest output outside the test pulses
     - at most 2% of the test pulse
     - 0.56
     - 0.79% (ff_hot)
     - core extracted, sequencer RTL
   * - resting offset, outp - outn
     - within 30 mV (mismatch)
     - 1.6
     - 10.1 mV (ss_cold), -7.1 to 9.9 mV (mismatch)
     - core extracted
   * - model against transistors, peak amplitude at 10 fC (this and the next three rows: signoff
       sim of the model bench on commit 9ad0fd8)
     - at most 3%
     - 0.40
     - 0.83% (ff_hot), no value at ss_cold
     - model, core extracted
   * - model against transistors, peak amplitude at 63 fC (project row)
     - at most 3%
     - 1.77
     - 5.49% (ff_hot), unmet
     - model, core extracted
   * - model gain, holes / electrons
     - 8.5 to 11.5 mV/fC
     - 9.84 / 9.82
     - 8.68 / 8.67 (ss_hot), 11.17 / 11.15 (ff_cold), no value at ss_cold
     - model
   * - model peaking time (1% of the peak to the peak), holes / electrons
     - 56.25 to 93.75 ns
     - 74.4 / 74.4
     - 58.7 (ff_cold), 92.5 (ss_hot), no value at ss_cold
     - model
   * - sequencer testbench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     - RTL in Icarus
   * - sequencer setup and hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 13.73, 0.098
     -
     - routed netlist
   * - sequencer routing violations
     - 0
     - 0
     -
     - routed layout

Every row is met but the model's rows at ss_cold, where its fit fails, the model's agreement at
63 fC and the 10 to 30 pF gain change, rows that are listed in ``signoff/pending``. The
sequencer's rows have no analog corner.

The start-up row judges a start from a discharged supply, each signal within 5 mV, so it passes
while outp - outn still drifts slowly. In the start-up records of commit 81c435e (signoff sim of
the startup bench at the five corners, core extracted) outp - outn moves by 0.7 to 1.2 mV in the
last 2 us before the first test charge (ss_cold aside), and by 1.4 mV (ff_cold) to 5.8 mV (ss_hot)
from that charge at 23 us to the power-down at 40 us; at tt it reads 4.9 mV at 23 us, 2.5 mV at
30 us and 1.5 mV at 40 us. The same bench then switches the supply and bias currents off for 5 us
and back, and the project row startup_after_powerdown holds that return to the same band and
20 us. In the same runs it takes 5.2 us at tt and 12.4 us at ss_cold, and 22 us after the return
outp - outn lies within 0.7 mV of its value 22 us after the start from a discharged supply, at
each of the five corners.

Gain and peaking time are untrimmed. Their margins to the limits are 2.0% for the gain and 3.1%
for the peaking time at ss_hot, and 2.9% and 3.3% at ff_cold, where the MIM corner alone moves the
gain by -9.1% and +11.1%. ENC is an estimate from .noise weighted by the shaper, because ngspice has
no periodic noise analysis and its devices are silent in transient.

Peaking-time modes
------------------

The pins tp1 and tp0 select the peaking time. They are static CMOS levels from the chip's
configuration register. Every row of the specification is held in the 75 ns mode. The other modes
are held to the project's own rows at every corner. The figures are from the CI run of d9151dc
on a clean clone (extracted core, schematic shaper, buffer and injector).

.. list-table::
   :header-rows: 1

   * - tp1 tp0
     - Peaking time (1% of the peak to the peak) at tt, holes / electrons
     - Window
     - Gain at tt, worst over corners
     - ENC at 10 pF at tt, worst (limit)
   * - 0 0
     - 24.5 / 24.6 ns
     - 18.75 to 31.25 ns (18.3 at ff_cold and 32.0 at ss_hot, unmet)
     - 9.76 / 9.94 mV/fC, 8.31 (ss_cold) and 11.53 (ff_cold), unmet
     - 961 e, 1,141 e (1,300 e)
   * - 0 1
     - 48.2 / 48.0 ns
     - 37.5 to 62.5 ns
     - 9.80 / 9.87 mV/fC, 8.67 (ss_hot) and 11.22 (ff_hot)
     - 787 e, 919 e (1,000 e)
   * - 1 0
     - 73.4 / 73.1 ns
     - 56.25 to 93.75 ns
     - 9.80 / 9.83 mV/fC, 8.67 (ss_hot) and 11.17 (ff_cold)
     - 734 e, 858 e (900 e)
   * - 1 1
     - 98.3 / 98.1 ns
     - 75 to 125 ns
     - 9.83 / 9.83 mV/fC, 8.69 (ss_hot) and 11.16 (ff_cold)
     - 708 e, 826 e (900 e)

After a change of the pins the output returns within 5 mV of its rest in at most 0.4 us, with an
excursion of up to about 0.8 V on the way (design review P6), so a discriminator must ignore the
first microsecond after a change. In the 25 ns mode the integrator has 37.1 deg of phase margin at
ff_hot and undershoots 10.5% there, and its gain and peaking time leave their windows at the slow
and fast corners. These rows are listed in ``signoff/pending``.

Curves
------

The plots are drawn by ``make datasheet-plots`` (tools/plot_datasheet.py) from a sign-off run's
records. Each names its run by its configuration and short commit hash and says which cells were
extracted. The plots in ``doc/``
are drawn from the CI run of commit d9151dc in the 75 ns mode.

.. image:: datasheet_pulse.png

The 10 fC pulses of both polarities at the five corners (pulse bench). The resting offset is left
in, so the ss_cold curves start at 10.1 mV.

.. image:: datasheet_linearity.png

Peak against charge from 2 to 63 fC, and the deviation of each peak from the least-squares line in
percent of the line at 63 fC (linearity bench).

.. image:: datasheet_enc.png

ENC against detector capacitance. The circles are the noise bench at 10 and 30 pF at each corner,
joined by straight lines. The squares are ``make enc-curve``, which runs the same .noise and 1 fC
pulse at 5, 10, 15, 20, 30 and 40 pF at tt (enc_cdet bench, ``sweeps/enc.toml``, outside CI), and
``make datasheet-plots`` adds them when that run is present. The run of commit 71a5b70, whose
circuits are those of c4d36d8, gives 640, 729, 842, 969, 1,245 and 1,535 e rms, and its 10 and
30 pF points equal those of the noise bench.

.. image:: datasheet_tpcharge.png

Injected charge against code for both polarities at the five corners, and the residual of each
polarity's gain and offset fit (tpcharge bench, the injector into the extracted core with the
shaper's input stood in for by 2 pF). Only codes 0, 1, 8, 16, 31, 32, 48 and 63 are simulated.

Test-pulse sequence
-------------------

The sequencer synchronises ``strobe`` with two flip-flops and latches ``code`` and ``pol`` on its
rising edge. It raises ``sel`` with the latches, ``pre`` one cycle later and ``fire`` after 120
cycles (3 us) of precharge. After another 120 cycles ``sel``, ``pre`` and ``fire`` fall together.
``busy`` is high from the synchronised strobe to the release.

The injector has one branch for each polarity, each with its own 2 pF C_code and Cinj. Only the
branch that ``pol`` selects acts, and the plate of its Cinj moves once, at ``fire``.

=== === ==== ================================================== ============================================
sel pre fire C_code of the selected branch                       plate of its Cinj
=== === ==== ================================================== ============================================
0   x   x    on the plate, relaxing to the idle level            idle (vss for holes, tap 63 for electrons)
1   0   0    floating                                            floating at the idle level
1   1   0    on tap(code), or tap(63 - code) for electrons       floating at the idle level
1   x   1    on the plate                                        stepped by code x 5 mV x 0.89, then relaxing
=== === ==== ================================================== ============================================

Plate and C_code return to the idle level through about 7 MOhm with a time constant of 12 to 31 us
over the corners, which shows at the output as a tail of about 1% of the test pulse. The sequencer
therefore refuses a strobe of the polarity that fired last for 7,400 cycles (185 us) after its
release and keeps ``busy`` high meanwhile. A strobe of the other polarity is taken at once. While
the plate floats, its switch is a T whose middle node is held at the idle level, so the plate does
not leak however long the precharge lasts. After power-up the electron branch reaches its idle
level through the same resistor, so the first electron test pulse must wait about 200 us.

Tester procedure
----------------

The tester sweeps the codes of each polarity through the sequencer. For every code it waits for
``busy`` to fall, which includes the relaxation time above, and reads the differential peak
(``outp - outn`` at the extreme of the pulse, not referred to the baseline). Alternating the
polarities from one code to the next lets each sequence run inside the other polarity's wait, so a
sweep of all 64 codes of both polarities takes about 12 ms. A straight line is fitted
to the peaks against code for each polarity. Its slope is the channel's gain in mV per code, and
its value at code 0 is the offset in mV. Holes drive ``outp`` below ``outn``, so the gain of pol 0
is negative. A channel is flagged when the gain or the offset of either polarity lies outside the
window.

The procedure is ``addqfe/tester.py``. A sweep record holds one line ``polarity code peak_mv`` a
test pulse (``#`` starts a comment) and at least 3 codes of each polarity that it holds. A window
file holds one line ``polarity quantity min max`` for ``gain_mv_per_code`` and ``offset_mv`` of each
polarity::

   python3 -m addqfe.tester RECORD --window WINDOW

prints the fit of each polarity against its window and ends with PASS (exit status 0) or FLAG
(exit status 1). A record or window that is missing, holds an unparsed line, a code outside 0 to
63, a repeated code or too few codes stops it with exit status 2. Its tests are in
``tests/test_tester.py``.

Window
~~~~~~

The window is derived from the records of a sign-off run and, when they are given, of ``make
crossings``::

   python3 -m addqfe.tester --derive RUN/spec --crossings build/crossings > window.txt

``make tester-window`` runs it on ``build/signoff/addqfe`` (``RUN``) and adds ``--crossings
build/crossings`` when that folder exists. It reads:

- the charge of each code from the tpcharge bench (``tpcharge.txt``, lines ``polarity code
  charge_in_coulomb``), fitted to a charge per code and a charge at code 0 for each polarity;
- the gain of each polarity (``gain_pos_mv_per_fc`` and ``gain_neg_mv_per_fc``) and the resting
  offset (``offset_holes_mv``) printed by the pulse bench in its ``post.log``;
- the linearity bench's peaks at the five corners, whose least-squares line does not pass through
  zero. The tester's fit moves its offset by the same amount.

A condition is a corner of the sign-off run or a crossing, whose records ``make crossings`` leaves
in ``build/crossings/BENCH.CROSSING/spec/BENCH/CROSSING/``. Every condition must have both a
tpcharge and a pulse run. A chip sits at one condition, and there the charge per code and the gain
partly cancel, because the MIM corner moves Cinj and Cf together and the rppd corner moves the DAC
step and the shaper together. The two are therefore multiplied condition by condition, and the
gain window spans the lowest to the highest of these products (with the sign of the peak). The
pulse bench's gain is that of 10 fC, while a tester fits its slope over the whole code range, so
the span is then scaled by the lowest and the highest ratio of the linearity bench's fitted slope
(2 to 63 fC) to the pulse bench's gain over the five corners, or by 1 where that is wider. It is
widened on each side by four relative sigmas of the product's mismatch spread, which combines the
relative sigmas of the charge per code and of the gain over the 8 tt samples in quadrature,
because the two benches' samples are separate draws.

The offset of a condition is its resting offset plus its charge at code 0 times its gain. The
offset window spans the lowest to the highest of these offsets, widened on each side by four
sigmas of the resting offset over the tt samples (with the sigma of the charge at code 0 times the
samples' mean gain added in quadrature) and then by the most negative and the most positive
offset of the linearity bench's line (zero where there is none). The derivation reads the
linearity bench at the five corners only, so the bend of the crossings is taken to be that of the
corners.

Four sigma is used because eight samples cover only about 1.5 sigma on either side of the mean.
The 30-sample record of the resting offset (doc/offset_mismatch.rst) has a sigma of 9.0 mV, so
the widening of 28 mV from the 8 samples below is 3.1 sigma of that record.

The derivation stops with exit status 2 when a condition lacks either bench, when a record is
missing or holds an unparsed line, when the two polarities of a charge record do not hold the
same codes from 0 to 63, when a crossing bears the name of a corner, when the linearity bench did
not run at exactly the pulse bench's corners, or when a bench has fewer than 2 mismatch samples.
The window file begins with comment lines that name the run and crossings folders and list every
condition's charge per code, charge at code 0, gain, product and offset, followed by the ranges and
sigmas.

The window below comes from the CI run of commit 6478332 on a clean clone
(``build/signoff/addqfe/spec``, corners and 8 tt samples) and from the six tpcharge and pulse runs
of ``make crossings`` (``build/crossings``, doc/crossings.rst), whose tpcharge runs were made on
the circuits of the same commit. The core is its extracted layout, and the shaper, buffer and
injector are schematic netlists. The tpcharge bench runs the injector into the extracted core
alone, with the shaper's input stood in for by 2 pF, on the sequencer's 3 us precharge.

.. list-table::
   :header-rows: 1

   * - Quantity
     - pol 0 (holes)
     - pol 1 (electrons)
   * - conditions
     - tt, ss_cold, ss_hot, ff_cold, ff_hot and the six crossings
     - the same
   * - products, five corners
     - -10.90 (ss_cold) to -8.14 (ff_hot) mV/code
     - 8.25 (ff_hot) to 10.92 (ss_cold) mV/code
   * - products, with the crossings
     - -11.38 (ff_wcs_cold) to -7.58 (ss_bcs_hot) mV/code
     - 7.62 (ss_bcs_hot) to 11.37 (ff_wcs_cold) mV/code
   * - slope of the linearity bench's line over the gain, five corners
     - 0.963 (ff_hot) to 1.041 (ss_cold)
     - 0.994 to 1.016
   * - products scaled by those ratios
     - -11.85 to -7.30 mV/code
     - 7.57 to 11.55 mV/code
   * - mismatch sigma, charge per code and gain
     - 0.11% and 0.57%, 0.58% for the product
     - 0.12% and 0.56%, 0.57% for the product
   * - offsets, with the crossings
     - -8.1 (ff_hot_low) to 10.2 (ss_bcs_cold) mV
     - -10.8 (ff_hot_low) to 10.9 (ss_bcs_cold) mV
   * - mismatch sigma, resting offset and charge at code 0
     - 7.01 mV and 0.018 fC, 7.02 mV for the offset
     - 7.01 mV and 0.012 fC, 7.01 mV for the offset
   * - offset of the linearity bench's line, five corners
     - -4.35 to 2.90 mV
     - -0.87 to 1.32 mV
   * - **gain window**
     - **-12.12 to -7.13 mV/code**
     - **7.40 to 11.82 mV/code**
   * - **offset window**
     - **-40.5 to 41.2 mV**
     - **-39.7 to 40.2 mV**

The five corners alone span 8.1 to 10.9 mV/code. Every condition with the wcs passives gives a
product of 10.1 to 11.4 mV/code and every one with the bcs passives 7.6 to 8.9 mV/code. Within each
group the product rises with the supply and with fast transistors. The corners pair the wcs
passives with the low supply and slow transistors, so there the two partly cancel, and the
crossings pair them the other way. The rppd and MIM corners are the same in every condition
(doc/crossings.rst), so a chip whose resistors and capacitors lie at opposite corners is not
covered by any condition.

The upper end of each gain window is less than twice its lower end, so a channel whose gain is
doubled or halved leaves the window wherever in it it started, and so does one whose polarity is
swapped.

Example
~~~~~~~

No bench sweeps every code through the whole channel, because each code needs about 3 us of
sequence and the injector's relaxation. The expected sweep of a condition is therefore composed
from two benches of that condition: the tpcharge bench's charge at each code times the pulse
bench's gain, plus the pulse bench's resting offset::

   python3 -m addqfe.tester --derive RUN/spec --crossings build/crossings > window.txt
   python3 -m addqfe.tester --compose RUN/spec --crossings build/crossings --corner tt > sweep_tt.txt
   python3 -m addqfe.tester sweep_tt.txt --window window.txt

The composed sweeps of the runs above at each condition, fitted and held to the window above, give:

============ =========== ======== ======== =========== ======== ======== =======
Condition    Gain, pol 0 Offset   Residual Gain, pol 1 Offset   Residual Verdict
============ =========== ======== ======== =========== ======== ======== =======
tt           -9.60       -0.4     0.03     9.59        0.0      0.29     PASS
ss_cold      -10.90      9.7      0.18     10.92       10.3     0.22     PASS
ss_hot       -10.14      -3.8     0.14     10.17       -3.3     0.29     PASS
ff_cold      -8.89       2.7      0.02     8.89        2.2      0.25     PASS
ff_hot       -8.14       -3.1     0.61     8.25        -7.5     1.38     PASS
ss_cold_high -11.24      9.2      0.03     11.22       9.9      0.25     PASS
ff_hot_low   -7.76       -8.1     0.58     7.86        -10.8    1.32     PASS
ss_bcs_cold  -8.41       10.2     0.10     8.43        10.9     0.21     PASS
ss_bcs_hot   -7.58       -3.6     0.07     7.62        -3.0     0.27     PASS
ff_wcs_cold  -11.38      4.1      0.02     11.37       2.5      0.26     PASS
ff_wcs_hot   -10.66      -0.8     1.16     10.84       -9.1     2.76     PASS
============ =========== ======== ======== =========== ======== ======== =======

Gains are in mV/code, offsets and residuals in mV. The residual is the largest distance of a peak
from the fitted line, which is the tpcharge bench's charge residual times the gain.

The composition leaves out the channel's bend (at most 1.36% of full scale, linearity bench). The
function bench checks it at one code. It runs code 40 of each polarity through the sequencer, the
injector and the whole channel at each corner, and each peak is measured from the 200 ns before its
step. The peaks of the CI run above are compared below with the composed sweep's value at code 40,
which is the fitted charge at code 40 times the pulse bench's gain.

======== ================ ================ =================== ===================
Corner   Holes, function  Holes, composed  Electrons, function Electrons, composed
======== ================ ================ =================== ===================
tt       383.8 mV         384.9 mV         385.9 mV            383.4 mV
ss_cold  459.4 mV         436.8 mV         437.0 mV            436.5 mV
ss_hot   395.1 mV         406.2 mV         407.3 mV            406.5 mV
ff_cold  356.2 mV         355.7 mV         358.8 mV            355.3 mV
ff_hot   323.9 mV         323.9 mV         328.9 mV            327.7 mV
======== ================ ================ =================== ===================

The two agree within 1.0% at every corner but for holes at ss_cold, where the function bench's
peak is 5.2% above the composed one, and for holes at ss_hot, where it is 2.7% below. Both follow
the bend of the hole channel at the slow corners. In the linearity bench the hole peak at 40 fC is
9.62 mV/fC at ss_cold, 3.3% above the pulse bench's 9.31 mV/fC at 10 fC, and 8.42 mV/fC at
ss_hot, 1.8% below its 8.57 mV/fC. The rest (about 2% at ss_cold and 1% at ss_hot) has not been
explained. The crossings have no function or linearity runs.

The bend also changes the slope that a tester fits, which is why the window scales the products
by the linearity bench's ratios. The crossings have no linearity runs, so their bend is taken to
lie within that of the corners.

Model
-----

The Verilog-A model ``model/addqfe_channel.va`` describes the channel from the strip input to the
differential output as the equations of its blocks. Mf's current follows the EKV interpolation, the
pole-zero network adds Cpz, driven by the follower's output (a lag behind ``pre``), and eight
times Mf's current, the integrator, biquad and buffer are
transfer functions, and the output carries the resting offset, a second-order bend and a soft
clamp. OpenVAF compiles it for ngspice (``make model``). The test-pulse generator is not part of
the model. The equations, parameters and bench are described in doc/model.rst.

The parameters are fitted at each corner by the ``model`` bench, from DC and AC runs of the
extracted core with the schematic shaper and buffer at that corner, with the 10 pF detector and
the discriminator load. The same bench then drives 10 fC of each polarity into the model and into
the transistors. The figures below come from one ``signoff sim signoff/addqfe.toml model`` at four
corners with the model of commit 9ad0fd8 on the circuit of commit c16e70b; ss_cold was not run,
where the fit of Mf's law stops (doc/model.rst).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, model, holes / electrons (mV/fC)
     - Gain, transistors (mV/fC)
     - Peaking, model (ns)
     - Peaking, transistors (ns)
     - Peak error (%)
   * - tt
     - 9.843 / 9.823
     - 9.804 / 9.826
     - 74.39 / 74.38
     - 73.38 / 73.10
     - 0.40
   * - ss_hot
     - 8.680 / 8.665
     - 8.667 / 8.677
     - 92.54 / 92.53
     - 90.89 / 90.58
     - 0.15
   * - ff_cold
     - 11.173 / 11.146
     - 11.141 / 11.172
     - 58.75 / 58.75
     - 58.42 / 58.11
     - 0.29
   * - ff_hot
     - 10.789 / 10.758
     - 10.700 / 10.780
     - 61.02 / 61.01
     - 59.57 / 59.16
     - 0.83

The peak error is the larger of the two polarities' difference between the model's and the
transistors' peak, and the row model_agreement holds it to at most 3%.

A parameter set holds for the corner, supply and 10 pF detector it was fitted at. The model is more
linear than the transistors, because their bend at full scale comes from inside the shaper and
buffer. In the runs above the 63 fC peaks of model and transistors differ by 0.99% (ss_hot) to
5.49% (ff_hot). The long sweeps of doc/model.rst, which predate the fast preamplifier and the
follower's lag in the model (commits cc3de5d and 2c12296), gave agreement within 3% up to 20 fC at
every corner, and in a train of 63 fC pulses at 400 kHz the model's peaks stayed within 0.09% of
the first, where the transistors' changed by up to 0.96% (holes at ff_hot). The model has no noise
and no swing limit or slew inside the channel.

Sequencer logic and flow
------------------------

The sequencer is judged outside ngspice at tt alone, because it has no analog corner. The ``logic``
bench runs a self-checking testbench and a reset test in Icarus, and the ``flow`` bench runs the
ihp-sg13g2 platform's OpenROAD flow and times the routed block at the platform's slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners against a 25 ns clock. The function bench runs the
same RTL with the channel through d_cosim. doc/logic.rst describes the checks, the coverage and the
flow's settings.

The testbench holds two copies of the sequencer, one with the lockout shortened to 300 cycles and
3,000 random operations, and one at the default 7,400 cycles with directed lockout cases. Each copy
compares every output with a reference model written from the sequence above, at every clock cycle,
and a coverage item that no run reaches counts as a failure. The reset test counts the output bits
that are ever unknown while ``rst_n`` is low and for 600 cycles after its release.

``signoff sim signoff/addqfe.toml logic`` and ``flow`` on commit acd89fe gave:

======================== ============== =========================================================
Figure                   Value          Where
======================== ============== =========================================================
logic.failures           0              1,385,398 cycles in both copies
logic.reset_unknowns     0
flow.setup_slack_ns      13.734         slow corner, pol_in to busy (fast: 14.422)
flow.hold_slack_ns       0.098          fast corner, code[4] to itself (slow: 0.157)
flow.route_violations    0
======================== ============== =========================================================

The routed block has 260 cells and 48 flip-flops in a core of 13,172 um2. The flow's own LVS is
not run, and the block has no sign-off configuration of its own, so no DRC or LVS of the routed
block is part of the sign-off. With the precharge counter loaded one short (the planted fault
``tests/faults/tpseq_precharge_short.patch``), the logic bench printed 83,051 failures.

Layout
------

The core (the preamplifier and the pole-zero network) is drawn as one cell, addqfe_core, 90.2 um
wide and 319.4 um high, by the Magic Tcl script ``layout/addqfe_core.tcl``. Mf, its gate-bias copy
and the eight Mpz units lie in one common-centroid column under a column of eleven 20 um
cap_cmim units, which holds Cf in the middle with four Cpz units and a dummy on either side.
doc/layout.rst describes the floorplan, DRC, LVS and extraction.

.. image:: addqfe_core_layout.png
