Changes to the plan
===================

Two changes to the plan followed the first channel's review. Each was reviewed before it was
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
   through a relaxation resistor of about 7 MOhm (rhigh) from C_code to the idle level.
2. When sel rises, the enabled branch opens the switch between C_code and the plate, so the plate
   floats at the idle level.
3. One clock later pre connects C_code to the tap tree, which charges it to tap(code) for holes and
   tap(63 - code) for electrons. For electrons the six code bits reach the tree inverted, through
   transmission gates controlled by pol.
4. At fire the tap is disconnected first, and after the RC delay already used for break-before-make
   C_code is connected to the floating plate. The plate steps by code x LSB x C_code / (C_code +
   C_plate), upwards for holes and downwards for electrons, which is the test charge.
5. Nothing switches at release. From the step on, C_code and the plate relax back to the idle level
   with tau = R_relax (C_code + C_plate), about 15 us at tt and at least 10 us at every corner.

The relaxation returns the test charge into the input as a slow current. The channel's response to
a slow current is the current times the area of its impulse response (about 128 ns times the peak
per unit charge), so the relaxation shows at the output as a tail of 128 ns / tau of the test
pulse's height, at most 1.3% at the fastest corner and about 0.85% at tt. The switch between
C_code and the plate injects its channel charge onto the floating plate when it opens at sel, which
reaches the input through Cinj. It is kept below 0.5% of the test pulse at code 40 by a small
switch (0.5 um / 0.13 um).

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

The sequencer is unchanged: it raises sel with the code and pol latches, pre one cycle later, fire
after 120 cycles of precharge, and drops sel, pre and fire together 120 cycles after fire. A reset
during the precharge drops pre without fire, which connects C_code to the plate and gives one test
pulse at the reset.

Costs: a second Cinj (0.22 pF) on the input, which adds about 2% to the white series noise; the
plate must relax to within 0.3% of the test charge before the next pulse of the same polarity, so
test pulses of one polarity are at most about 10 kHz apart (5.8 tau); the charge bench gives each
code a transient of its own from the operating point.
