Changes to the plan
===================

Two changes to the plan followed the review of the first channel. Each was reviewed before it was
built, by reading it against the specification and working concrete cases at the worst corner.

Test-pulse injector
-------------------

The first injector moved the bottom plate of Cinj three times in a sequence: to the start level at
precharge, by the programmed step at fire, and back to vss at release. Each move injects the same
charge as the test pulse. For electrons the precharge gave about -300 mV at the output 2 us ahead
of the test pulse, and for holes the release gave +394 mV after a -397 mV test pulse at tt. A
discriminator sees both as hits of the wrong polarity.

The injector now has one branch for each polarity, each with its own C_code (2 pF) and Cinj. The
bottom plate of each Cinj rests at its branch's idle level, which is vss for holes and the top tap
t63 of the DAC string (63 LSB, 0.315 V) for electrons. A branch is enabled by sel and by the
polarity latched with the code.

1. While a branch is idle, its C_code is connected to its plate, and both rest at the idle level
   through a relaxation resistor of about 7 MOhm (rhigh) from the middle node of the switch
   between them to the idle level.
2. When sel rises, the enabled branch opens the switch between C_code and the plate, so the plate
   floats at the idle level.
3. One clock later pre connects C_code to the tap tree, which charges it to tap(code) for holes and
   tap(63 - code) for electrons. For electrons the six code bits reach the tree inverted, through
   transmission gates controlled by pol.
4. At fire the tap is disconnected first, and after the RC delay already used for break-before-make
   C_code is connected to the floating plate. The plate steps by code x LSB x C_code / (C_code +
   C_plate), upwards for holes and downwards for electrons, which is the test charge.
5. Nothing switches at release. From the step on, C_code and the plate relax back to the idle level
   with tau = R_relax (C_code + C_plate), 19.3 us at tt, 11.6 us at ff_hot and 30.7 us at
   ss_cold.

The relaxation returns the test charge into the input as a slow current. The channel's response to
a slow current is the current times the area of its impulse response (about 128 ns times the peak
per unit charge), so the relaxation shows at the output as a tail of 128 ns / tau of the test
pulse's height, at most 1.1% at the fastest corner. The switch between C_code and the plate is a
T whose middle node is held at the idle level while it is open, so the floating plate does not
leak at 85 C, and a half-size dummy on the plate takes back most of the channel charge that the
switch leaves there when sel isolates the plate (without it, 1.1 to 1.75% of a code-40 pulse).

A branch that has fired must relax for six time constants before its next step is within 0.3%,
which is 185 us at ss_cold. The sequencer therefore refuses a strobe of the polarity that fired
last for 7,400 cycles after its release and keeps busy high meanwhile. After power-up the electron
branch reaches tap 63 through the same resistor, so its first test pulse must wait about 200 us.

Truth table of one branch (pol selects the branch, the other one stays idle):

.. list-table::
   :header-rows: 1

   * - sel
     - pre
     - fire
     - C_code
     - plate
   * - 0
     - x
     - x
     - to plate, relaxing to the idle level
     - idle level
   * - 1
     - 0
     - 0
     - floating
     - floating at the idle level
   * - 1
     - 1
     - 0
     - tap(code), or tap(63 - code) for electrons
     - floating at the idle level
   * - 1
     - x
     - 1
     - to plate
     - stepped, relaxing

The sequencer raises sel with the code and pol latches, pre one cycle later, fire after 120 cycles
of precharge, and drops sel, pre and fire together 120 cycles after fire. A reset
during the precharge drops pre without fire, which connects C_code to the plate and gives one test
pulse at the reset.

The second Cinj (0.22 pF) on the input adds about 2% to the white series noise, and the charge
bench gives each code a transient of its own from the operating point.

Pulse trains
------------

For electrons the feedback transistor Mf carries the mean input current from ``pre`` to ``in``.
With ``pre`` above ``in`` its current saturates near I_fb, because its gate-bias copy carries I_fb
at the same gate and source voltages. Holes drive Mf in reverse, with its source on ``pre``, where
its current grows steeply with the drop across it, so only electrons can run out of current. A
train of 63 fC pulses at 400 kHz is a mean current of 25 nA, and the channel must keep every pulse
of such a train within 2% of the first at every corner, for either polarity.

Failing case
^^^^^^^^^^^^

The train bench runs five 63 fC pulses 2.5 us apart, electrons and then holes, each polarity from
rest. On the schematic channel of commit 0d66f40 it gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - train.droop_pct
     - 0.14
     - 14.6
     - 3.6
     - 0.06
     - 0.08

Ten electron pulses at ss_hot fall from 548 mV to 419 mV (23.5%, still falling), and the baseline
ahead of the tenth pulse sits 5.6 mV above rest. At ss_cold they fall from 596 mV to 246 mV
(58.6%), and at tt the tenth pulse is 0.7% low. Hole peaks move by 0.16% at most.

Mechanism
^^^^^^^^^

The current that Mf carries was taken from a DC copy of Mf and its gate-bias copy at each corner's
V_in and I_fb, both read from the channel's operating point.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_in (V)
     - I_fb (nA)
     - Mf current at 0.1, 0.2, 0.4 V (nA)
     - R_f (MOhm)
     - Fold node (V)
   * - tt
     - 0.344
     - 17.9
     - 17.0, 19.4, 24.1
     - 1.68
     - 0.772
   * - ss_cold
     - 0.439
     - 9.85
     - 8.1, 9.4, 12.0
     - 2.79
     - 0.701
   * - ss_hot
     - 0.351
     - 13.4
     - 13.4, 15.5, 19.2
     - 2.47
     - 0.652
   * - ff_cold
     - 0.343
     - 28.0
     - 25.5, 28.9, 36.0
     - 0.90
     - 0.897
   * - ff_hot
     - 0.251
     - 33.4
     - 41.9, 47.8, 57.8
     - 0.80
     - 0.859

Mf carries 0.95 to 1.43 times I_fb at 0.2 V, and about 12% more for every further 100 mV. At
tt, ss_cold and ss_hot this is less than 25 nA, so there is no steady state. Each pulse leaves
part of its charge on Cf, and ``pre`` starts the next pulse higher. At ss_hot it climbs 49, 43,
39 and 35 mV over the first pulses, from 0.351 V to 0.658 V before the tenth, and at ss_cold about
60 mV a pulse. At ss_hot the loss starts when the top of the pulse on ``pre`` passes about 0.55 V,
0.1 V below the fold node, where the output cascode MCAS leaves saturation. The preamplifier's gain then collapses, the fold node is
dragged up (0.689 V before the tenth pulse), and the step on ``pre`` shrinks from 90.7 mV to
66.2 mV. 150 ns after the tenth pulse 1.3 mV (about 18 fC) still sits on the input, and it drains
through Mf and Mpz over the next microseconds, which is the 5.6 mV on the baseline. A longer train
fails at tt as well, since ``pre`` is still climbing there after ten pulses (0.575 V).

The pole-zero network has no share in the loss. Mpz carries 8.2 to 8.5 times Mf's current
through the train at ss_hot (the excess over 8 comes from ``sum`` sitting 1.8 mV below ``in``), and
the output follows the step on ``pre``. The tenth output pulse is 23.5% low where the tenth step is
27% low.

Two facts make the rate worse than the plan's estimate of U_T / R_f, about 15 nA:

- The 1:100 mirror that sets I_fb pairs 0.5 um and 5 um wide devices in weak inversion, so their
  difference in threshold enters the ratio, and I_fb runs from 9.85 nA (ss_cold) to 33.4 nA
  (ff_hot). tau_f follows, from 1.7 us down to 0.5 us.
- In weak inversion the saturation current and R_f are tied by I_sat R_f of about U_T (26 to 38
  mV above). More current from the same device means a shorter tau_f and more parallel noise in
  equal proportion.

Moving the preamplifier's resting point was not simulated. ``pre`` rests at V_in because Mf
carries no DC current, and more headroom above it only delays the loss. At 60 mV a pulse, ten
pulses at ss_cold would need about 0.5 V more than the 1.08 V supply leaves.

Change
^^^^^^

Mf runs in moderate inversion at three times the bias current, and the mirror ratio is set by
geometry:

.. list-table::
   :header-rows: 1

   * - Device
     - Now
     - Proposed
     - Reason
   * - MNFD, MPFD (mirror diodes)
     - 5 um / 4 um, one finger
     - 5 um / 4 um, 10 fingers
     - fingers of the 0.5 um unit of MNFB and MPFB, so the ratio does not follow the corner
   * - MPFB
     - 0.5 um / 4 um
     - 1.5 um / 4 um, 3 fingers
     - I_fb of 45 nA by ratio (1.5 uA / 100 x 3), 49 to 62 nA as simulated
   * - Mf (MFB) and its gate-bias copy MFD
     - 5 um / 2 um
     - 0.5 um / 20 um
     - moderate inversion at 45 nA, 10 um2 of gate as rule 2 asks
   * - Mpz
     - 40 um / 2 um, 8 fingers
     - 4 um / 20 um, 8 fingers
     - eight units of Mf, w scaled
   * - MRST
     - none
     - 1 um / 0.13 um, drain on ``pre``, source on ``in``, gate on ``por``
     - resets Cf and charges the input at power-up

At W/L = 1/40 and 45 nA the saturation current is larger for the same small-signal R_f, and the
current mismatch between Mf and Mpz falls, because gm / I is lower. Rule 3 then no longer gives R_f
as U_T / I_fb, but the gate is still set by a copy of Mf at I_fb with its source on ``vin_ref``, so
the cancellation tracks as before. Rule 4 needs the new switch. With its gate at ``vdd`` the long
Mf conducts 3 to 6 uS, a hundredth of the present device, and without MRST the start-up took
17.4 us at ss_hot and 17.3 us at ss_cold, because the input and Cf charged through Mf. The switch is off in operation with its
gate at ``vss`` and no voltage across it at rest.

.. list-table::
   :header-rows: 1

   * - Corner
     - I_fb (nA)
     - Mf current at 0.1, 0.2, 0.4 V (nA)
     - R_f (MOhm)
     - tau_f with 0.6 pF (us)
     - vg_fb (V)
   * - tt
     - 53.7
     - 46.6, 52.0, 54.5
     - 1.17
     - 0.70
     - 0.674
   * - ss_cold
     - 49.2
     - 43.9, 46.5, 49.1
     - 1.05
     - 0.63
     - 0.843
   * - ss_hot
     - 51.1
     - 41.9, 49.4, 51.7
     - 1.43
     - 0.86
     - 0.694
   * - ff_cold
     - 57.0
     - 51.9, 55.1, 58.0
     - 0.91
     - 0.55
     - 0.662
   * - ff_hot
     - 61.8
     - 50.8, 60.8, 63.4
     - 1.21
     - 0.73
     - 0.516

At 0.2 V the product of Mf's current and R_f is 49 to 74 mV, against 26 to 38 mV now, and Mf
carries 41.9 nA or more at every corner once 0.1 V lies across it. V_in and the fold node do not
move. In the train ``pre`` settles after two pulses between 0.445 V and 0.535 V at ss_cold, 0.165 V below
the fold node. The gate stays 0.24 V below ``vdd`` at ss_cold, where rule 3 asks for 0.15 V.

Budget
^^^^^^

All figures are from schematic simulations of the changed netlists in ngspice, at the five corners
unless a row names fewer. The present design's figure is given where it was run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Proposed, worst (corner)
     - Now, worst (corner)
   * - train.droop_pct
     - 2%
     - 0.091 (ff_hot)
     - 14.6 (ss_cold)
   * - ten electron pulses, tenth against first
     - 2%
     - 0.09% (ss_cold), 0.06% (ss_hot), 0.08% (tt)
     - 23.5% (ss_hot)
   * - ENC at 10 pF
     - 900 e
     - 846 (ss_hot)
     - 830 (ss_hot)
   * - undershoot after 63 fC
     - 2%
     - 0.010% (ff_hot), 0.046% (8 samples at tt)
     - 0.015% (ff_hot), 0.051% (8 samples at tt)
   * - recovery after 63 fC
     - 3 us
     - 0.335 us (ss_hot), 0.268 us (8 samples at tt)
     - 0.335 us (ss_hot), 0.272 us (8 samples at tt)
   * - start-up
     - 20 us
     - 8.4 us (ss_hot)
     - 10.2 us (ss_hot)
   * - gain, holes and electrons (tt, ss_hot, ff_cold)
     - 8.5 to 11.5 mV/fC
     - 8.62 (ss_hot) to 11.34 (ff_cold)
     - 8.62 (ss_hot) to 11.34 (ff_cold)
   * - peaking time (tt, ss_hot, ff_cold)
     - 56.25 to 93.75 ns
     - 58.3 (ff_cold) to 91.5 (ss_hot)
     - 58.2 (ff_cold) to 91.3 (ss_hot)
   * - preamplifier phase margin (tt, ss_cold, ff_cold)
     - 55 deg
     - 101.6 deg (ff_cold)
     - 101.1 deg (ff_cold)
   * - integrator phase margin (tt, ss_cold, ff_cold)
     - 45 deg
     - 49.0 deg (ff_cold)
     - 48.0 deg (ff_cold)
   * - linearity (ss_cold)
     - 3%
     - 0.82%
     - 0.84%
   * - power (tt)
     - 2 mW
     - 1.636 mW
     - 1.636 mW

The ENC rises by at most 21 e (ss_cold), because R_f falls to 0.91 to 1.43 MOhm. At ff_hot it
falls by 5 e, since R_f there was 0.80 MOhm. The start-up takes 4.5 to 8.4 us over the corners,
against 4.7 to 10.2 us now, because the reset switch charges the input directly.

The pole-zero residue for small pulses is about eps x 130 ns / tau_f. A Monte Carlo of 200 Mf and
Mpz pairs with the kit's mismatch models, near 0 V across them, gives eps at 3 sigma of 3.7% (ff_hot)
to 6.1% (ss_cold) with the proposed devices, which with each corner's tau_f bounds the residue at
1.3% (ff_cold). The present devices give 11.3% to 17.7%, above the 10% that the plan assumes, and
with the 0.54 us tau_f at ff_cold their residue reaches about 4%. At 63 fC Mf saturates and the
residue is spread over the discharge, so the tail rows see much less.


Alternatives that were simulated and dropped:

.. list-table::
   :header-rows: 1

   * - Variant
     - train.droop_pct, ss_cold / ss_hot
     - ENC at ss_hot
     - Start-up at ss_hot
     - Reason
   * - I_fb x 2, present Mf
     - 0.39 / 0.13
     - 852 e
     - 7.5 us
     - Mf carries 28 nA at ss_cold with 0.15 V across it, 12% over the mean. tau_f falls to
       0.35 us and the residue estimate to about 6%
   * - I_fb x 3, present Mf
     - 0.43 / 0.13
     - 870 e
     - 6.7 us
     - tau_f falls to 0.25 us and the residue estimate to about 8%
   * - I_fb x 2, Cf and Cpz x 2
     - 0.33 / 0.13
     - 935 e
     - 8.3 us
     - ENC over 900 e, peaking 95.3 ns
   * - Mf 0.5 um / 20 um at I_fb x 2
     - not valid / 1.12
     - not run
     - not run
     - at ss_cold the transient fallback left ``pre`` at 0.92 V, and at ss_hot Mf carries only
       29 nA with 0.1 V across it
   * - Mf 1 um / 10 um at I_fb x 3
     - 0.07 / 0.10
     - 857 e
     - 7.5 us
     - tau_f falls to 0.37 us
   * - Mf 0.5 um / 20 um at I_fb x 3, no MRST
     - 0.07 / 0.09
     - 846 e
     - 17.4 us
     - start-up close to the 20 us limit at ss_hot and ss_cold

The variants with the present Mf and the one with the doubled Cf found their operating point at
ss_cold only through ngspice's transient fallback, so their ss_cold droop starts from a baseline
that still moves by 3 mV.

The proposal was simulated as edits of the generated schematic netlists, not yet drawn in xschem.
It was not run in the pulse bench at ss_cold and ff_hot, the stability bench at ss_hot and ff_hot,
the linearity bench away from ss_cold, or the charge and function benches, whose injector and
sequencer it does not touch.
