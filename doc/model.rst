Channel model
=============

The channel model ``model/addqfe_channel.va`` describes the whole channel, from the strip input to
the differential output, as the equations of its blocks. Its ports are ``in``, ``outp``, ``outn``,
``vdd`` and ``vss``. Every state is the voltage of an internal node against ``vss``, integrated
with ``ddt``, and the model uses no events, so OpenVAF compiles it for ngspice (``make model``
writes ``build/model/addqfe_channel.osdi``). The test-pulse generator is not part of the model.

The parameters are fitted at each corner by the ``model`` bench, from simulations of the extracted
core and the schematic shaper and buffer at that corner. The defaults in the source are the fit at
tt. A parameter set holds for the corner, supply and 10 pF detector it was fitted at.

Equations
---------

The preamplifier's input is a virtual ground at ``vin0``, which takes the input current through
``gin``. The input current and the current of the feedback transistor Mf charge Cf, and the
preamplifier output ``pre`` follows that charge through a second-order rise (``fpre``, ``qpre``)
that stands for the closed loop's finite bandwidth with the detector at the input.

Mf has its source on ``in`` and its drain on ``pre``. Its current from ``pre`` to ``in`` follows the
EKV interpolation against v = pre - in::

   I_f(v) = ispec * (F(xpinch) - F(xpinch - v / uslope)),   F(x) = ln(1 + exp(x / 2))^2

In weak inversion (``xpinch`` well below zero) this is the weak-inversion law I_0 (1 - exp(-v /
uslope)). For electrons (current out of ``in``) ``pre`` rises and the current saturates at ispec
F(xpinch), near the feedback bias. For holes ``pre`` falls, Mf conducts in reverse and the current
grows exponentially. The Mf now drawn (0.5 um by 20 um at about 45 nA) runs in moderate inversion,
with ``xpinch`` about 2.5, where the hole side grows exponentially at first and then quadratically.
A law of pure weak inversion was fitted to the same points and missed them by up to 29%.

The pole-zero network delivers Cpz times the rate of ``pref`` plus ``npz`` times Mf's current into
the integrator's virtual ground: Mpz has its drain on ``pre`` and sees the same voltages as Mf, and
the Cpz units are driven by the follower's output ``pref``, which the model takes as a lag of
``tfol`` behind ``pre``. The rate of ``pref`` is a state of its own, a lag of ``tfol`` behind the
rate of ``pre``, so that Cpz's current is not the difference of two states. The shaper and the buffer
follow as transfer functions, each written as state equations:

.. list-table::
   :header-rows: 1

   * - Block
     - Transfer function
   * - integrator, current into ``sum`` to its output
     - -rs / (1 + s rs cs) (1 - s zint) / (1 + s tint)
   * - biquad
     - -kbq w^2 / (s^2 + s w / qbq + w^2) (1 - s zbq), w = 2 pi fbq
   * - buffer, ``sh`` to outp - outn
     - gbuf (1 + s zbuf)^2 / (1 + s tbuf) w^2 / (s^2 + s w / qbuf + w^2), w = 2 pi fbuf

The right-half-plane zeros of the integrator and the biquad come from the feedthrough of their
feedback capacitors, which gives the channel a precursor of opposite sign of about 0.6% of the
peak in its first 20 ns. The peaking time is measured from 1% of the peak, so the model needs it
(see the design notes).

The resting offset ``voff`` is added to the buffer's output, a second-order term ``kquad`` bends it,
and a smooth clamp limits it between ``vlow`` and ``vhigh`` with a softness ``vsoft``. The outputs
sit at ``kcm`` times the supply, plus and minus half the differential voltage, each behind 10 Ohm.

Parameters
----------

The values are those of the fit at tt in one ``signoff sim signoff/addqfe.toml model --corner tt``
with the model of commit 9ad0fd8 (run on its working tree before the Verilog-A defaults were set to
this fit; the bench's card sets every fitted parameter).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - tt
     - Fitted from
   * - vin0
     - input rest level
     - 0.3434 V
     - DC, ``in`` at zero current
   * - cf
     - feedback capacitance
     - 0.626 pF
     - AC, ``pre`` over a current into ``in``, 0.2 to 5 MHz
   * - fpre, qpre
     - preamplifier rise
     - 80.0 MHz, 0.85
     - AC, current into the integrator over a current into ``in``, with tfol
   * - tfol
     - lag of the follower on Cpz
     - 3.33 ns
     - AC, ``pref`` over ``pre``, 0.2 to 5 MHz
   * - ispec, xpinch, uslope
     - Mf's law
     - 23.7 nA, 2.49, 28.2 mV
     - DC, currents of both signs into ``in`` against pre - in, within 0.2 V
   * - cpz, npz
     - pole-zero capacitance and current ratio
     - 4.81 pF, 8.00
     - AC, current into the integrator over a current into ``in``
   * - rs, cs, tint, zint
     - integrator
     - 18.5 kOhm, 1.77 pF, 4.16 ns, 3.35 ns
     - AC, integrator output over a current into ``sum``
   * - kbq, fbq, qbq, zbq
     - biquad
     - 4.55, 4.50 MHz, 0.55, 2.44 ns
     - AC, ``sh`` over the integrator output
   * - gbuf, tbuf, zbuf, fbuf, qbuf
     - buffer
     - 1.954, 25.0 ns, 10.5 ns, 29.8 MHz, 0.78
     - AC, outp - outn over ``sh``, with the discriminator load
   * - voff, kcm
     - resting offset and output common mode
     - 1.58 mV, 0.477
     - DC, outputs at zero current
   * - vhigh, vlow, vsoft, kquad
     - output swing
     - 0.953 V, -1.025 V, 69 mV, +0.00009 /V
     - DC, outp - outn for currents of up to 12 uA into ``sum``

Note that ``cs`` alone is not the drawn Cs. The product rs cs plus tint and zint gives the
integrator's low-frequency time constant (40.3 ns at tt), and the amplifier's own response takes
the rest.

Model bench
-----------

The ``model`` bench is a command bench (``python3 -m addqfe.model``) that runs once for each
corner. It writes its decks into the run folder, each with the corner's header and the cells'
netlists that the sign-off command supplies, and runs ngspice on them one after the other:

1. ``blocks/blocks_dc.sp``: the channel testbench (``benches/fixture.spice``) with DC sweeps of a
   current into ``in`` (0 to 300 nA and 0 to -150 nA) and into ``sum`` (plus and minus 12 uA).
2. ``blocks/blocks_ac.sp``: the same testbench with an AC current into ``in`` (recording ``pre``,
   the follower's output ``pref``, the integrator's output and outp - outn) and then into ``sum``,
   from 10 kHz to 200 MHz.
3. The fit, which writes ``addqfe_channel.model`` (a model card) and ``addqfe_channel.json``.
4. ``model_10fc/model_pulse.sp``: the model with the 10 pF detector, the 2 ns triangular current
   pulse and the discriminator load of ``benches/pulse.sp``, 10 fC of holes and then of electrons.
5. ``channel_10fc/channel_pulse.sp``: the transistor channel on the same pulses, as
   ``benches/pulse.sp``.
6. ``model_63fc`` and ``channel_63fc``: both again on 63 fC, the linearity row's largest charge.

Every block is simulated in its place in the channel with its real neighbours, so no ideal source
stands between blocks. The blocks' responses are ratios of node voltages of these runs. Both pulse
records are measured by ``addqfe.post``, as the pulse bench measures the transistors. The bench
stops with a non-zero exit status when ngspice fails or its log reports an error, when a fit
misses its data by more than 8% in the pulse's band, when a fitted time constant or frequency ends
on its bound, or when a figure cannot be measured.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Row
   * - peak_error_pct
     - larger of the two polarities of \|model peak - transistor peak\| / transistor peak
     - model_agreement, at most 3%
   * - gain_pos_mv_per_fc, gain_neg_mv_per_fc
     - the model's gain at 10 fC of holes and of electrons
     - model_gain_positive, model_gain_negative, 8.5 to 11.5 mV/fC
   * - peaking_pos_ns, peaking_neg_ns
     - the model's peaking time, 1% of the peak to the peak
     - model_peaking_positive, model_peaking_negative, 56.25 to 93.75 ns
   * - peaking_error_ns
     - larger difference of the model's peaking time from the transistors'
     - none
   * - peak_error_63fc_pct
     - peak_error_pct for 63 fC
     - none

Results
-------

The figures below come from the ``model`` bench at each corner, run by ``make model-sweeps``
(``signoff sim signoff/addqfe.toml model --corner C --samples 0 -j 1``) on commit cc3de5d at tt
and ss_cold and on commit 2c12296 at the other corners, which differs from cc3de5d in documents,
tests and the CI's tool check only. The core is the extracted layout and the shaper, buffer and
injector are schematic netlists. The model's figures come from the model, the transistors' from
the same bench's transistor run. The wall time is that of the bench's command, single-threaded,
with up to seven other simulations of the project on the machine's eight cores. These runs predate
the fast preamplifier and the buffer's input pull-ups. In the CI run of commit d9151dc the model's
feedback-law fit fails at ss_cold (0.598 against 0.05).

With the follower's lag in the model (commit 9ad0fd8), one ``signoff sim signoff/addqfe.toml model
--corner tt,ss_hot,ff_cold,ff_hot -j 4`` on the circuit of commit c16e70b, core extracted, gave the
figures of the second table. ss_cold was not run; its fit stops at the feedback law, which the
follower does not touch. The last column is the largest weighted error of the preamplifier's fit
of Cf against its limit of 0.08, recomputed with ``addqfe.model``'s fit from the run's own AC and DC
records; the model of commit c16e70b, on the same circuit, gave 0.0799 at ss_hot in another such
run, and peak errors of 0.50, 0.38 and 0.95% (1.87, 2.25 and 5.61% at 63 fC) at tt, ff_cold and
ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, holes / electrons, model (mV/fC)
     - Gain, transistors (mV/fC)
     - Peaking, model (ns)
     - Peaking, transistors (ns)
     - peak_error_pct
     - peak_error_63fc_pct
     - Preamplifier fit
   * - tt
     - 9.843 / 9.823
     - 9.804 / 9.826
     - 74.39 / 74.38
     - 73.38 / 73.10
     - 0.40
     - 1.77
     - 0.0076
   * - ss_hot
     - 8.680 / 8.665
     - 8.667 / 8.677
     - 92.54 / 92.53
     - 90.89 / 90.58
     - 0.15
     - 0.99
     - 0.0066
   * - ff_cold
     - 11.173 / 11.146
     - 11.141 / 11.172
     - 58.75 / 58.75
     - 58.42 / 58.11
     - 0.29
     - 2.15
     - 0.0088
   * - ff_hot
     - 10.789 / 10.758
     - 10.700 / 10.780
     - 61.02 / 61.01
     - 59.57 / 59.16
     - 0.83
     - 5.49
     - 0.0109

The model's peaking time is 0.3 to 2.0 ns longer than the transistors' (the first table's 0.67 ns
predates the fast preamplifier), and the follower's own fit misses pref over pre by at most 0.023
(weighted) in its band.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, holes / electrons, model (mV/fC)
     - Gain, transistors (mV/fC)
     - Peaking, model (ns)
     - Peaking, transistors (ns)
     - peak_error_pct
     - Wall time
   * - tt
     - 9.815 / 9.791
     - 9.852 / 9.868
     - 73.87 / 73.84
     - 73.94 / 73.75
     - 0.79
     - 127 s
   * - ss_cold
     - 9.294 / 9.251
     - 9.311 / 9.344
     - 86.40 / 86.38
     - 87.07 / 86.28
     - 0.99
     - 125 s
   * - ss_hot
     - 8.559 / 8.548
     - 8.574 / 8.619
     - 91.84 / 91.80
     - 92.03 / 91.43
     - 0.83
     - 111 s
   * - ff_cold
     - 11.218 / 11.183
     - 11.263 / 11.292
     - 58.59 / 58.55
     - 58.70 / 58.51
     - 0.96
     - 179 s
   * - ff_hot
     - 10.307 / 10.289
     - 10.301 / 10.352
     - 62.60 / 62.56
     - 62.56 / 62.40
     - 0.61
     - 109 s

The model's peaking time lies within 0.67 ns of the transistors' at every corner. Its gain for
electrons is 0.2 to 0.5% below its gain for holes, where the transistors' is 0.2 to 0.5% above, and
that sets the peak error. The model's gain at ss_hot (8.548 mV/fC) has 0.6% of margin to the row,
as the transistors' has.

Planted fault
-------------

``tests/faults/buffer_feedback_one_unit.patch`` draws the buffer's feedback resistor on the ``sh``
side from one rppd unit instead of two, and the [[fault]] entry of ``signoff/addqfe.toml``
rebuilds the netlists and expects the row model_gain_positive to fail. With the patch applied to a
copy of commit 6aab89a, ``signoff sim signoff/addqfe.toml model --corner tt`` fitted a buffer gain
of 1.22 and gave a model gain of 6.63 mV/fC for holes and 6.61 mV/fC for electrons, against 6.68
and 6.69 mV/fC of the transistors in the same run (peak error 1.13%), so both model gain rows
failed at tt. Two slips that were tried first moved the gain too little to be caught. The ``vmid``
side input resistor drawn from one unit gave +2.5% at tt, and one of the two ``sh`` side input
capacitors left out gave -3.5%, because the ``vmid`` side is capacitive in the pulse's band and
the ``sh`` side resistive.

Long sweeps
-----------

``make model-sweeps`` runs, at every corner, the ``model`` bench for the parameter set, the
transistor benches ``linearity`` and ``train`` of the same corner, and then the model's own
sweeps (``python3 -m addqfe.model_sweeps``), and keeps one record for each corner in
``build/model_sweeps`` with the commit and the exit status of each step. The run of commits
cc3de5d (tt, ss_cold) and 2c12296 (ss_hot, ff_cold, ff_hot) gave exit status 0 in every step at
every corner. Each model sweep takes a few seconds.

The fine-step linearity sweep gives 1 to 63 fC in steps of 1 fC, 1.2 us apart, for each polarity.
Its linearity error is the largest deviation of the peaks from their least-squares line over the
line's value at 63 fC, as in the linearity row. At the transistor bench's six charges (2, 5, 10,
20, 40 and 63 fC) the peaks of both are compared, each measured against the 50 ns before its
pulse, and the linearity error is taken over those six points for both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, 1 to 63 fC, holes / electrons (%)
     - Model, six charges (%)
     - Transistors, six charges (%)
     - Model against transistors at the six charges, holes (%)
     - Electrons (%)
   * - tt
     - 0.15 / 0.28
     - 0.10 / 0.21
     - 0.66 / 0.07
     - -0.94 -0.75 -1.15 -1.07 -0.27 +1.74
     - -1.04 -1.00 -1.66 -2.11 -2.48 -2.92
   * - ss_cold
     - 0.32 / 0.34
     - 0.12 / 0.27
     - 0.77 / 0.12
     - -1.03 -0.75 -1.02 +0.11 -2.54 -3.24
     - -1.18 -1.16 -1.93 -2.40 -2.80 -3.25
   * - ss_hot
     - 0.49 / 0.28
     - 0.30 / 0.21
     - 0.58 / 0.74
     - -0.90 -0.66 -0.35 -0.29 +1.97 +2.32
     - -1.03 -1.03 -1.16 -2.09 -2.34 -1.13
   * - ff_cold
     - 0.17 / 0.28
     - 0.13 / 0.20
     - 0.72 / 0.08
     - -1.05 -0.83 -1.30 -1.07 -0.19 +2.10
     - -1.17 -1.12 -1.88 -2.24 -2.66 -3.05
   * - ff_hot
     - 0.08 / 0.33
     - 0.05 / 0.23
     - 1.36 / 0.15
     - -0.63 -0.40 +0.71 -0.37 +1.12 +4.77
     - -0.78 -0.77 -0.44 -1.98 -2.54 -3.19

The model is more linear than the transistors. Its peaks agree with theirs within 3% up to 20 fC
at every corner, but at 40 and 63 fC they differ by up to 3.25% for electrons (ss_cold) and
4.77% for holes (ff_hot). The transistors' bend at full scale comes from inside the shaper and
buffer, which the model does not carry, and the DC swing sweep through ``sum`` that sets the
output's second-order term does not show it. The model's linearity figures therefore do not stand
in for the transistors' at 40 and 63 fC.

The pulse trains are 100 pulses at 400 kHz (2.5 us apart) of 10 fC and of 63 fC, each polarity
from rest. Each peak is measured from the level at rest, as in the train row, and the figure is
the largest change of a peak from the first. The first five pulses of the 63 fC trains are
compared with the transistor bench's five 63 fC pulses at 400 kHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, 100 at 10 fC, holes / electrons (%)
     - Model, 100 at 63 fC (%)
     - Model, first 5 at 63 fC (%)
     - Transistors, 5 at 63 fC (%)
     - Model against transistors, first peak at 63 fC, holes / electrons (%)
   * - tt
     - 0.046 / 0.006
     - 0.045 / 0.051
     - 0.042 / 0.051
     - 0.119 / 0.107
     - +1.41 / -2.33
   * - ss_cold
     - 0.017 / 0.002
     - 0.034 / 0.068
     - 0.034 / 0.067
     - 0.132 / 0.114
     - -3.42 / -2.67
   * - ss_hot
     - 0.048 / 0.036
     - 0.082 / 0.076
     - 0.082 / 0.076
     - 0.189 / 0.108
     - +0.99 / -1.66
   * - ff_cold
     - 0.004 / 0.002
     - 0.013 / 0.026
     - 0.013 / 0.026
     - 0.115 / 0.088
     - +1.84 / -2.61
   * - ff_hot
     - 0.040 / 0.014
     - 0.028 / 0.049
     - 0.028 / 0.049
     - 0.958 / 0.106
     - +3.57 / -2.72

In the model neither polarity stops carrying the mean current of 63 fC at 400 kHz (25 nA) at
any corner: Mf saturates for electrons at ispec F(xpinch), which the fits put at 49 nA (ss_cold)
to 64 nA (ff_hot), and every peak lies within 0.09% of the first. The transistors
change by at most 0.96% (holes at ff_hot) over their five pulses, and the model does not show
that change.

Not compared: the fine steps other than the six charges, the 10 fC trains and the pulses 6 to 100
of the 63 fC trains, for which no transistor run exists (each would take longer than CI allows),
and the baseline between pulses, the undershoot and the recovery of either sweep.

Full scale
----------

The ``model`` bench also compares model and transistors on 63 fC. Run with ``signoff sim
signoff/addqfe.toml model --corner C --samples 0 -j 1`` from the working tree that became commit
3130731 (which adds only a check for a missing figure), two corners at a time, it gave the figures
below. The model is that of the tables above, the transistors are the extracted core with the
schematic shaper and buffer, and the wall time is that of the bench's command. The other corners
were not run.

.. list-table::
   :header-rows: 1

   * - Corner
     - peak_error_pct
     - peak_error_63fc_pct
     - Wall time
   * - ss_cold
     - 0.99
     - 2.73
     - 157 s
   * - ff_hot
     - 0.61
     - 4.37
     - 152 s

Where the transistor chain bends at full scale, and the equations tried for it, is described in
the design notes.

Limits of the model
-------------------

The model is linear apart from Mf's law, the output's second-order term and its clamp. The
amplifiers' own swing limits and slew inside the channel are not modelled, nor is noise. The rise
of the preamplifier is fitted with the bench's 10 pF detector and does not follow another detector
capacitance. The blocks are fitted from 10 kHz to 50 MHz, so the reference filters and bias loops
that act below 10 kHz are left out, and the baseline after a long train may differ from the
transistors'. The resting offset is that of the corner without mismatch.
