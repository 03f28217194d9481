Design notes
============

Failures met while the channel was designed, each with its cause and the fix that was kept. The
figures are from schematic simulations in ngspice at the corner named.

Preamplifier
------------

Low open-loop gain in the first cut
   A single 70 uA sink and a 0.3 um PMOS cascode gave 45 dB, which left charge on the input
   node and a pole-zero residue of 6 to 7% at tt. The sink was cascoded, the PMOS cascode made
   longer and M1 lengthened to 0.8 um.

vin_ref kicked at the release of the power-on reset
   Releasing vg_fb dumped its charge through the gate-bias copy of Mf into vin_ref (+0.15 V),
   while the input still drifted with the bias filters, so Cf took 20 to 40 us to discharge at
   I_fb. A switch now opens the copy's source during reset, vin_ref carries 2 pF, switches short
   the bias filter resistors during reset, and the reset lasts about 2.3 us.

Bias noise dominated the input noise
   The fold mirror ratio is 160, so the diode's noise on the fold gate reached the input. With
   26 kOhm filters and an unfiltered cascode gate the input noise was 12.8 nV/rtHz at 1 MHz. The
   sink, fold and cascode gates now have 200 kOhm filters (3.97 nV/rtHz).

Signal current lost at the fold node
   At 0.6 mA M1's own gm/gds is only about 15, so its output resistance shunted the fold node and
   about 20% of its signal current never reached the cascode. The closed-loop rise was 38 ns at
   tt, four times the plan. An NMOS cascode on M1's drain restored 90% transfer at 10 MHz, and with
   M1 in weak inversion (40 units of 10 um / 0.2 um, gm 13.7 mS) the rise is 18 ns.

Open-loop gain at the hot corners
   The sink and its cascode share only V_in, 0.22 to 0.25 V at ff_hot, where an NMOS has gm/gds
   below 10 at 0.1 V, so the gain fell to 54 dB. The shorter M1 raises V_in by about 30 mV and a
   small amplifier now drives the sink cascode's gate (regulated cascode): 79 dB or more at every
   corner.

Noise of the input cascode's gate bias
   Noise on the input cascode's gate reached the input through M1's low output resistance and
   made 29% of the output noise at 1 MHz. The gate bias now has a 200 kOhm, 3.8 pF filter.

Full-scale pulse trains lose amplitude
   Five 63 fC electron pulses at 400 kHz (train bench) lose 14.6% at ss_cold and 3.6% at ss_hot,
   and ten lose 23.5% at ss_hot. Their mean current of 25 nA is more than Mf carries with pre above
   `in` (9.4 nA at ss_cold and 15.5 nA at ss_hot, with 0.2 V across it), so pre climbs by 35 to
   64 mV a pulse until the output cascode MCAS leaves saturation, about 0.1 V below the fold node.
   The preamplifier's gain then collapses and part of each charge stays on the input. Holes are
   not affected, because Mf conducts in reverse with its source on pre. Mf is now a 0.5 um / 20 um
   device in moderate inversion at about 45 nA (doc/plan_changes.rst), and on the extracted core
   the train bench gives 0.055% at tt and at most 0.099% at ss_hot, ff_cold and ff_hot. The 0.49%
   at ss_cold comes mostly from a baseline that is still settling, see the channel's notes.

Feedback bias spread over corners
   The 1:100 mirror that sets I_fb is built from 0.5 um and 5 um wide devices in weak inversion,
   so their difference in threshold sets the ratio, and I_fb is 9.85 nA at ss_cold, 17.9 nA at tt
   and 33.4 nA at ff_hot. With both diodes split into 0.5 um fingers it is 16.5 to 25.1 nA. Both
   diodes are now ten 0.5 um fingers and MPFB three, which sets I_fb to about 45 nA by ratio.

Mf against Mpz mismatch above the plan's figure
   A Monte Carlo of 200 Mf and Mpz pairs with the kit's mismatch models, gates on the Mf copy's
   bias, gives 13.7% at 3 sigma at tt and 17.7% at ss_cold for the present 5 um / 2 um Mf in weak
   inversion, against the 10% that the plan assumes for 10 um2. The 0.5 um / 20 um Mf now drawn
   runs in moderate inversion and gives 4.8% and 6.1%.

Slow reset with a long Mf
   The 0.5 um / 20 um Mf tried for pulse trains conducts only 3 to 6 uS with its gate at vdd, a
   hundredth of the present device, so during the power-on reset the input and Cf charged through
   it and start-up took 17.4 us at ss_hot. A switch from pre to `in` driven by por (MRST) brings
   it to 9.0 us at ss_hot and 7.7 us at ss_cold on the extracted core. At ss_cold the switch
   conducts little with `in` near 0.5 V, and while the input cascode's gate filter is still
   charging (about 1.5 to 2.2 us) pre rises to 1.0 V before the loop takes over.

Slow and detector-dependent rise with Cpz on pre
   With Cpz (4.8 pF) on the preamplifier's output the closed-loop rise time constant was near
   10 ns at 10 pF, and from 10 to 30 pF the gain fell 14.5% and the peaking time grew 15 ns at tt.
   Cpz's driven plate now hangs on its own net (pref), which a PMOS source follower drives from
   pre, while Mpz stays on pre so that the tracking rules hold. On the schematic the rise of pre
   (10 to 90%, 10 fC) is 3.9 to 4.0 ns at tt and 3.7 to 5.2 ns over the corners, and the channel
   moves by -4.7% and +2.4 ns from 10 to 30 pF at tt. The pole-zero transistor's own gate
   (8 x 15 um2) and the output cascodes' drains still load pre, which keeps the rise above 3 ns.

Open-loop gain in the pulse band
   With the first follower the preamplifier's open-loop gain, with its real load, was 1,410 at
   1 kHz but 667 at 300 kHz and 521 at 1 MHz at tt, and the channel lost 4.7% from 10 to 30 pF.
   The fold side set it. The overlap of the 320 um wide MCAS coupled 6.9% of pre onto its gate
   (vcg, 1.4 pF to vdd) above about 100 kHz, the fold node followed, and the output conductance of
   that side rose from 0.64 uS to 10.7 uS. The regulated sink side stays below 0.2 uS up to
   3 MHz. MCAS is now 40 units of 2u/0.5u (MPC and MCASR follow at 2u), and CCG is 3.8 pF. The
   fold side then gives 2.8 uS and the gain is 932 at 300 kHz and 790 at 1 MHz. On the schematic
   at tt the channel moves by -2.99% and +2.14 ns from 10 to 30 pF, ENC at 10 pF is 735 e, the
   preamplifier's phase margin is 80.1 deg, and pre rises in 3.88 ns (holes) and 3.90 ns
   (electrons), 5.32 and 5.01 ns at ff_hot.

   Mpz now sets the floor. Its 7.85 uS channel from pre into the integrator's input is the larger
   part of the real load on pre, and it alone would hold the gain below 1,750 with M1's 13.7 mS.

   A follower with a 400 um MSF and a 2 um MST and MSTD was tried and not kept. Its gain at ss_cold
   was 0.989 at DC and 0.986 at 1 MHz, still short of 0.99, and its overlap on pre slowed the rise
   to 5.43 ns at tt and 7.22 ns at ff_hot. At ss_cold pref sits at 0.87 to 0.90 V, so MST has
   little more than 0.1 V left before a 63 fC electron pulse.

Follower headroom and gain
   pre rests at 0.44 V at ss_cold and rises 105 mV at 63 fC of electrons, and the follower's
   source sits one Vsg higher (0.45 to 0.48 V at 40 uA), so a plain follower's current source
   has less than 0.1 V left at the peak and its gain fell to 0.79 there. Its gain at rest was
   0.98, set by the current source's output conductance, while the follower device alone (own
   well on its source) loses only 0.36%. The follower MSF is therefore wide (200 um / 0.5 um,
   low Vsg), the pull-up MST is 1 um long, and the pull-up is class AB with a quasi-floating
   gate. MSF's drain goes into a small NMOS diode (MSD), which CQ (2 pF) couples to MST's gate.
   When pre rises faster than pref, MSF turns off, its drain falls and MST sources far more
   than its 32 uA of bias; when pre falls, MSF itself pulls pref down. RQ (200 kOhm) holds
   MST's gate at the bias diode's level and, with CQ, filters the diode's noise above 400 kHz.
   A flipped-voltage follower was not used because its input range needs pre above about
   vdd - 2 Vsg, which pre never reaches. The follower carries 44 uA at tt and 36 uA at ss_cold.
   Its gain from pre to pref is 0.988 at tt and 0.982 at ss_cold at 100 Hz (0.983 and 0.979 at
   1 MHz), short of the 0.99 that the pole-zero budget allows, and the 63 fC tail keeps a residue
   of the pulse's own sign (0.6 to 1.4% of the peak) instead of an undershoot. A 2 um pull-up
   raised the gain only to 0.990 and 0.986, so most of the loss lies in MSF and its drain diode.
   This is not fixed yet.

Peaking time after the faster preamplifier
   The faster rise shortens the peaking time by about 6.5 ns (67.2 ns at tt) and raises the gain
   (11.38 mV/fC at ff_cold), so ff_cold peaks at 53.1 to 53.4 ns and ff_hot at 53.8 to 54.1 ns,
   below the 56.25 ns limit, and the start-up bench's check on the gain window fails at ff_cold,
   until the shaper is recentred.

Shaper
------

No room for a second integrator stage
   A common-source second stage after the folded cascode reverses the loop's sign, and an NMOS
   follower needs the cascode output about 0.5 V above V_in, which does not fit under the fold at
   1.08 V. A class-A stage with a Miller capacitor across it was positive feedback and latched the
   reference copy at 1.12 V. The integrator stays a single stage with extra cascode current.

Biquad input range
   The biquad's inputs sit near V_in (0.23 to 0.44 V), which rules out an NMOS pair. A PMOS pair
   with its bodies tied to the tail keeps 0.14 V across the tail at ss_cold.

Bias mirrors off by several percent
   The PMOS fold-bias diode sat at 0.6 V source-drain against the fold devices' 0.24 V, and the
   NMOS mirror feeding it tracked vdd through channel-length modulation, so the integrator's input
   current was 7 to 17% off and its virtual ground 5 to 10 mV off. The bias cells are now copies of
   the preamplifier's, cascoded, so the fold voltage matches within 1 mV.

vmid moved by the signal
   The biquad's level-shift divider pulled vmid 18 mV low, and with a 19 kOhm divider driving vmid
   any signal current returned into it (the buffer's vmid-side input carries some) closed a
   positive-feedback path through vmid and the biquad reference. vmid is now driven by a follower
   from a quiet divider, and the biquad reference returns to the driven vmid.

Integrator virtual ground after the preamplifier changed
   The integrator's input was a copy of the preamplifier's first input unit (5 um / 0.8 um). When
   the preamplifier moved to 10 um / 0.2 um units with an input cascode, `sum` sat 18 mV below
   `in` at tt. A short-channel device at V_in carries a current that depends steeply on its
   density and drain voltage, so a replica would have to copy the whole bias and booster chain
   and track the ratio of two bias currents. The integrator input is now a pseudo-differential
   pair of long devices (24 um / 2 um, no tail) whose second gate is vin_ref, the preamplifier's
   own replica of V_in, behind a 200 kOhm, 20 pF filter. `sum` is within 1.9 mV of `in` at every
   corner, and the pair's matching sets the rest.

Short input pair drew too much current
   A first 40 um / 0.5 um pair drew 134 uA a side at V_in, and the 200 mV between its drains gave
   a 9 mV offset. The 2 um devices fixed it.

Reference copy oscillated
   The quarter-scale copy that sets the biquad's level shift oscillated at about 0.6 V peak to
   peak with a 0.1 pF Miller capacitor and no nulling resistor. It carries only DC, so it is now
   slow on purpose (2 pF and 10 kOhm, 72 to 83 degrees).

Channel noise of 1500 e at the first assembly
   The shaper gave about 2.4 mV of the channel's 2.7 mV output noise at tt. The biquad's gain of
   8.9 amplified its own 38 kOhm R3, the input pair and a level-shift reference whose filter sat
   near 1 MHz, not near 100 Hz as intended. Gain was moved into the integrator (Cs from 2.75 to
   2 pF), the biquad gain cut to 4.67 with its impedances scaled down by 5, its pair made larger,
   and the reference filters given large capacitors because their noise is kT/C-limited. With the
   buffer's change below the channel reaches 708 e at tt and 832 e at ss_hot.

Start-up held back by the reference filters
   The quiet filters on vin_ref (200 kOhm, 20 pF) and on the biquad's level-shift reference (28 pF
   behind about 200 kOhm) have time constants of 4 and 6 us, so after a supply ramp the outputs
   were still 60 mV off at 25 us. The shaper now has its own power-on pulse (about 5 us, so that it
   ends after the preamplifier's vin_ref has settled) that shorts the vin_ref filter and puts a
   twenty-times faster copy of the level-shift divider on the reference capacitor. Only the copy's
   midpoint is switched, so the switch carries no current once the capacitor is charged and its
   resistance cannot move the ratio. With an NMOS switch alone the reference sat 7 mV off at
   ss_cold, where it lies mid-rail, so the switch is a transmission gate. Start-up now settles in
   4.7 to 10.2 us, with the bias currents ramped with the supply.

Peaking-time modes
------------------

The pins tp1 and tp0 are decoded in the shaper by two inverters and four NOR gates into one select
line a mode (m25, m50, m75, m100), and two more inverters give ge50 and ge75. The integrator has one
feedback branch a mode, a resistor with a capacitor across it, switched onto the virtual ground by
an NMOS, beside a common part of Cs that is always there. The biquad keeps its resistors, which
carry the level shift's DC current, and scales C1 and C2 instead, in segments added from one mode
up. Each value below sets one mode and nothing else, except the first segments and the common part
of Cs, which every mode contains.

.. list-table::
   :header-rows: 1

   * - Device
     - Sets
   * - RS25, RS50, RS75, RS100 (length)
     - the integrator's Rs Cs, so the peaking time, of that mode
   * - CS25, CS50, CS75, CS100 (side)
     - that mode's charge gain, the part of Cs added to the common CS
   * - C1A and C2A
     - the biquad's pole pair in the 25 ns mode, and a share of it in every other mode
   * - C1B and C2B, C1C and C2C, C1D and C2D
     - the biquad's pole pair from the 50, 75 and 100 ns mode up, C1 over C2 kept in each pair

The modes are centred on the fast preamplifier (rise of pre about 3.7 ns at tt) and on the
buffer with its input pull-ups. Each mode's integrator and biquad time constants were scaled
together to put the geometric mean of its shortest peaking time (ff_cold) and longest (ss_hot or
ss_cold) on the geometric centre of its window, which lands the peaking time at tt near 98% of
nominal. Each mode's CSxx then sets its gain so that the lowest gain (ss_hot or ss_cold) and the
highest (ff_cold) have equal margins to the 8.5 to 11.5 mV/fC window, and its RSxx moved with it to
keep Rs Cs. Figures are from the whole channel with the extracted core and the schematic shaper and
buffer.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Now
   * - RS25, RS50, RS75, RS100 (length)
     - 11.81, 25.87, 36.6, 48.22 um
     - 11.01, 25.08, 37.02, 48.91 um
   * - CS25, CS50, CS75, CS100 (side)
     - 20.95, 19.68, 22.11, 22.83 um
     - 22.22, 20.84, 22.64, 23.05 um
   * - C1A, C1B, C1C, C1D (side)
     - 33.51, 36.18, 33.31, 36.49 um
     - 33.09, 36.84, 34.58, 36.49 um
   * - C2A, C2B, C2C, C2D (side)
     - 13.23, 14.22, 13.11, 14.29 um
     - 13.06, 14.48, 13.61, 14.29 um

.. list-table:: Centred modes at tt, holes and electrons
   :header-rows: 1

   * - Mode
     - Gain (mV/fC)
     - Peaking time (ns)
     - Lowest and highest gain, shortest and longest peaking time over the corners
   * - 25 ns
     - 9.71, 9.90
     - 24.49, 24.58
     - 8.27 (ss_cold), 11.49 mV/fC (ff_cold); 18.27 (ff_cold), 31.95 ns (ss_hot)
   * - 50 ns
     - 9.80, 9.87
     - 48.82, 48.53
     - 8.67 (ss_hot), 11.19 mV/fC (ff_hot); 38.47 (ff_cold), 61.14 ns (ss_hot)
   * - 75 ns
     - 9.87, 9.89
     - 73.89, 73.58
     - 8.71 (ss_hot), 11.25 mV/fC (ff_cold); 58.41 (ff_cold), 91.40 ns (ss_hot)
   * - 100 ns
     - 9.89, 9.89
     - 98.19, 97.91
     - 8.74 (ss_hot), 11.22 mV/fC (ff_cold); 77.65 (ff_cold), 121.57 ns (ss_hot)

The figures are from the CI run of commit ac23a1f on a clean clone. The 25 ns mode stays outside
its windows (below). The 50, 75 and 100 ns modes keep a margin of at least 1.9% to every limit,
against 0.3% (the 50 ns mode's peaking time at ss_cold) in the CI run of 58ff5d9.

Gain lost in the 25 ns mode
   With Rs and the biquad capacitors scaled alone, the 25 ns mode gave 7.4 mV/fC and the 50 ns mode
   8.9 mV/fC at tt, because the preamplifier's rise of about 10 ns is no longer short against the
   shaper. Each integrator branch now carries its own share of Cs, so the charge gain of a mode is
   the ratio of Cpz to that mode's Cs. With the fast preamplifier the 25 ns mode gave 12.6 mV/fC at
   tt, and CS25 grew from 13.0 to 20.95 um.

Switches in the integrator's feedback
   The integrator's branches lie between int and sum, both near V_in, where only an NMOS conducts
   at ss_cold and its on-resistance is about 8 kOhm um. Each branch switch sits on the virtual
   ground, so it sees no signal swing, and is sized for 1% of its branch there. A DC check at ss,
   1.08 V, -40 C with the switch at the operating point of sum (0.440 V) gave the on-resistances
   below. The branch resistors are those of that check scaled by the model to the present lengths.
   The switches carry no DC current, because the pole-zero network leaves no DC current in Rs.

   .. list-table::
      :header-rows: 1

      * - Switch
        - On-resistance
        - Branch resistor
        - Ratio
      * - MS25, 200 um
        - 35.3 Ohm
        - 6.24 kOhm
        - 0.57%
      * - MS50, 100 um
        - 70.5 Ohm
        - 14.02 kOhm
        - 0.50%
      * - MS75, 60 um
        - 118 Ohm
        - 20.63 kOhm
        - 0.57%
      * - MS100, 40 um
        - 176 Ohm
        - 27.21 kOhm
        - 0.65%

   The capacitor segments' switches (MC1B to MC1D, 40 um, 219 Ohm, and MC2B to MC2D, 10 um,
   1.16 kOhm at vm's 0.456 V) add less than 0.4 ns to any time constant.

Off capacitor segments pulled below vss
   With the segments switched at their bottom plates, an off segment's node floated near vss (18 mV
   in the operating point at ss_cold) and followed node_a or sh, so a pulse of either polarity would
   pull it below vss and turn its switch on. C1's segments are now switched at node_a, so the
   floating node hangs on the segment's own capacitance to vss and stays quiet, and an off C2
   segment is held at vss by a small NMOS, which loads sh only.

25 ns mode outside its windows at the corners
   Centred on its extremes, the 25 ns mode gives 8.27 mV/fC for holes at ss_cold, 31.95 ns for
   electrons at ss_hot, and 11.49 mV/fC and 18.27 ns at ff_cold (CI run of ac23a1f). Its gain
   runs from 0.85 to 1.16 of the value at tt and its peaking time from 0.75 to 1.30, wider than the
   windows (1.35 and 1.67 from end to end), so no centring fits. In the 50, 75 and 100 ns modes the
   peaking time runs from 0.79 to 1.25 of tt, within 2% of the RC corners alone. The 25 ns mode goes
   6% beyond them at ss_hot and 7% at ff_cold, against a budget of 3%. The preamplifier's rise
   differs from tt by +0.55 ns at ss_hot and -0.43 ns at ff_cold, which would move the peaking time
   by about 2% if it added one for one, so most of the excess is taken to come from the amplifiers.
   The two shares were not separated by a run. This is open.

Integrator margin in the 25 ns mode
   The integrator's loop in the 25 ns mode has 48.1 deg at tt, 61.8 at ss_cold, 50.0 at ss_hot, 46.9
   at ff_cold and 37.1 deg at ff_hot (stability bench, CI run of ac23a1f), against 45.1, 61.9, 46.7,
   44.6 and 34.4 deg before the first centring. Before that centring the loop crossed at about 19
   MHz at ff_hot, next to the zero of the 25 ns branch's Rs Cs, where the branch's pole-zero pair
   takes about 27 deg by hand calculation. At ff_hot a 63 fC pulse undershoots by 9.5% in this mode
   (6.1% before the present centring) and the ENC is 1,136 e. This is open and needs compensation
   that covers the 25 ns mode at ff_hot.

vmid moved by the buffer's mid-side input
   In the 25 ns mode at tt a 10 fC pulse moves vmid by 17 mV while sh moves by 79 mV (schematic,
   before the centring). The buffer's mid-side input capacitors (about 3.7 pF) carry the buffer's
   input common mode into vmid, which the follower holds at these frequencies only with CMID
   (2.4 pF). The output carries vmid's slower answer, a shoulder of 12 mV about 50 ns after a
   124 mV peak in the 25 ns mode and a slow tail in every mode. This is open. The cure lies in the
   buffer's mid-side input or in a stronger vmid driver.

Operating point at ss_cold after the centring
   With the centred values ngspice finds no operating point for the pulse bench at ss_cold by gmin
   or source stepping, and its transient fallback leaves the output at -163 mV and drifting, so the
   pulse bench gives no figures there. The modes bench at ss_cold reached its operating point only
   through the same fallback before the centring as well, and its record does not settle in the 25
   and 50 ns modes. The fallback's transient ran ngspice's default 10 us, shorter than the
   shaper's reference filters need at -40 C. It now runs 40 us (``optran`` in the [spice] init of
   signoff/addqfe.toml), after which the pulse bench at ss_cold gives 9.16 and 9.19 mV/fC, 89.5 and
   88.7 ns and a resting offset of 9.4 mV on the extracted core. Why gmin and source stepping fail
   for the centred shaper is not found yet.

Full-scale compression in the 25 ns mode
   At ss_hot a 63 fC hole pulse peaks at 475 mV in the 25 ns mode against 571 mV for electrons,
   while at 10 fC the two gains differ by 2%. The likely cause, not yet checked, is the larger
   swing at int with the 25 ns mode's smaller Cs.
   No row measures linearity outside the 75 ns mode yet.

Biquad output at the low supply
   At ff, bcs, 1.08 V, 85 C a 63 fC hole pulse took sh from 0.50 to 0.15 V, and the output device
   MBO, at 74 uA with a saturation voltage of 0.245 V, went into triode. The peak at sh per fC was
   11% lower at 63 fC than at 10 fC (6% at 1.32 V) and the linearity bench gave 3.28% at that
   crossing. MBO is now twice as wide (37.34/2 um) and its mirror loads MBL1 and MBL2 have w/l of 8
   (16/2 um, the same 32 um2), so the output stage keeps its balance with the loads at half its
   former density. The loads were first made 22.6/2.83 um, whose lower mirror pole left the
   biquad 45.4 deg in the 100 ns mode at ff_cold. With the buffer's change below the crossing
   gives 1.95%.

Buffer
------

Start-up latch
   With fixed PMOS loads, outputs at vss pulled vmid and the input nodes down through the feedback
   resistors, which cut off the input pair and held the outputs low. The whole first-stage load is
   now under common-mode feedback, and small fixed pull-downs make a low output common mode pull
   the first stage down.

Common-mode loop oscillation
   With long loads under common-mode feedback the loop crossed at 31 MHz with -18 degrees of
   margin, from the large gate on the load node and the error pair's high gain. Shorter loads and
   split error tails joined by a 40 kOhm resistor give 49 to 59 degrees.

Wideband buffer noise
   The first buffer crossed over at 56 to 95 MHz and gave 0.80 mV rms at its output alone, about
   500 e of the channel's 900 e. Capacitors across the feedback resistors on both sides now hold
   the feedback factor at 1/3 at every frequency, and 0.6 pF Miller capacitors set the bandwidth:
   0.30 mV. A capacitor across the sh-side feedback resistor alone made the two feedback factors
   unequal and turned common-mode feedback noise into differential noise (0.65 mV), and capacitors
   of unequal size left a 1% gain droop from their perimeter capacitance, so each side is built
   from copies of one unit.

Input tail crushed at ss_cold
   A 100 uA tail on the 20 um pair left 13 mV across the tail at ss_cold and 3.8% nonlinearity. A
   40 um pair with an 80 uA tail fixed it.

Input common mode at the low supply
   The buffer's input common mode follows sh by a third. At ss, bcs, 1.08 V, -40 C, where the gain
   is high, a 63 fC hole pulse took the input pair's tail from 135 mV to 9 mV, outp fell to 11 mV
   above vss and the linearity bench gave 9.6%. A resistor from each summing node to vdd (RPS,
   twice RFS, and RPM, twice RFM) lifts the input common mode by about 75 mV at 1.08 V. A
   capacitor across each (CPS, half of CFS, and CPM, half of CFM) gives the pull-up the time
   constant of its side's feedback, so the two feedback factors stay equal at every frequency.
   Without those capacitors the sh side and the mid side, whose time constants are 16 and 370 ns,
   saw different feedback factors in the pulse band and the gain fell by 13% at ff_hot_low. The
   pull-ups also change the balance of the first stage, so ML1 and ML2 were widened from 9.1 to
   9.6 um, which puts the output common mode within -18 to +10 mV of vmid at the corners and the
   low-supply crossings. The crossing now gives 1.05%, with at least 80 mV left across the tail.

   PMOS current sources in place of the resistors left the gain and peaking time alone, but
   raised the ENC at ss_hot from 870 to 901 e (891 e with the sh side's source alone). At this
   headroom a MOSFET source carries more thermal and flicker noise than a resistor of the same
   current, and the buffer passes it to the output unshaped. A filtered reference on the
   common-mode error pair kept outp's swing off vmid's own movement but shortened the peaking time
   by 3%, through the same vmid coupling as below.

Mid-side coupling after the pull-ups
   The pull-ups lower the summing nodes' swing, and with it the current that the buffer's mid-side
   capacitors carry into vmid. At ff_hot_low a 10 fC pulse moves vmid by 8.3 mV against 60.6 mV at
   sh, where it moved 10.9 against 61.7 mV before. Because vmid's movement is subtracted at the
   output, every mode gained gain and most lost peaking time (pulse and modes benches at ss_hot
   before the centring: 75 ns mode +2.9% and -4%, 25 ns mode +6% and +1.5%, 100 ns mode +1.4% and
   -3.4%), and the spread of both over the corners narrowed. The modes were centred again as
   described under Peaking-time modes.

Common-mode loop margin
   The stability bench opened the common-mode loop at the gates of both output devices, where each
   output stage's own Miller loop passes too, so its figure (86 to 94 degrees) was that local
   loop's. Opened at the error pair's sensing gate (ME1), between the sense network and the pair,
   the loop gave 45.9 degrees at tt, 43.4 at ff_hot and 39.3 at ss, bcs, 1.08 V, 85 C, and a 2 mV
   step on the pair's reference overshot the output common mode by 21 to 31%. The loop crossed at
   12.6 to 15.9 MHz, within a factor of four of two poles of the error amplifier: pcm, where ME3's
   55 uS drives the gates of ML1 and ML2 (near 45 MHz), and vcm, where the sense resistors drive
   ME1's gate (near 26 MHz).

   RED is now 160 kOhm, twice its old value, which halves the error pair's transconductance and
   brings the crossover down to 7 to 12.6 MHz. The stability bench gives 56.5 to 58.8 degrees at
   the corners and 51.3 to 61.7 at the crossings (signoff sim, extracted core, schematic buffer),
   and the closed-loop step overshoots by 5.9% at tt and 11.7% at ss, bcs, 1.08 V, 85 C. With the
   pair's systematic current imbalance now worth twice the voltage, ML1 and ML2 went from 9.6 to
   9.55 um, so that the output common mode stays within the same distance of vmid as
   before. A RED of 1.5 times the old value gave 46.2 degrees at ss, bcs, 1.08 V, 85 C, and larger
   sense capacitors (10 um sides) alone gained 2.5 degrees, or 1.5 degrees beside the doubled RED,
   for extra load on the outputs, so neither was kept.

   The slower loop lets the output common mode follow the signal by 0.155 of sh's swing at
   0.5 MHz against 0.109 before. The buffer's own differential gain from sh and vmid is unchanged
   (AC, 0.5 to 3.5 MHz), yet the pulse bench gives 0.7% less channel gain at tt (9.87 to
   9.80 mV/fC) and 0.5% less at ss_hot (8.71 to 8.67), with peaking 0.5 ns shorter. The loss
   therefore arises ahead of the buffer's gain, most likely through its loading of sh and vmid,
   which was not traced further. Every gain row of the 75, 50 and 100 ns modes still holds, and no
   trim was made for it. The 25 ns mode moved the other way: in the CI run of d9151dc its electron
   gain is 8.37 mV/fC at ss_cold and 11.53 at ff_cold (8.34 and 11.49 in the CI run of ac23a1f),
   so that row now misses at ff_cold too, and its undershoot at ff_hot is 10.5% against 9.5%. Both
   rows were already listed as unmet.

   Read at ME1, the return ratio is negative at low frequency, because the input pair's tail,
   which follows the output common mode through the feedback resistors, closes a positive
   common-mode loop of its own while ME1's gate is held. The error pair overrides it, the
   Nyquist plot encircles -1 once as that open-loop pole on the right half-plane requires, and the
   margin is the distance of the unity-gain phase from -180 degrees, as for any loop.

Channel peaking after the quieter buffer
   The buffer's lower bandwidth moved the channel's peaking from 73.6 to 83.5 ns at tt and its gain
   from 10.06 to 9.43 mV/fC. The shaper's time constants (RS, C1, C2) were scaled by 0.857 and Cs
   cut by 1.08, which gives 73.5 ns and 9.90 mV/fC at tt. The gain sits 1% low on purpose, so that
   ss_hot (8.62) and ff_cold (11.34) keep equal margins to the window.

Test-pulse generator
--------------------

Bowed charge line at ss_cold
   With the relaxation resistor on C_code, the tap tree carried the resistor's current while it
   charged C_code, and the drop across the tree's switches, which grows with the tap voltage,
   bent the hole line: a residual of 0.57 fC at ss_cold and 0.45 fC at ss_hot against 0.08 fC
   at tt. The resistor now hangs on the middle node of the T switch, which the open T holds at the
   idle level during the precharge, so the tree carries no current then.

Charge sharing during the electron precharge
   Driving the transfer node to the DAC tap takes charge from the 2 pF C_code, which recovers
   through the tap tree with a time constant of up to 130 ns. A precharge of 100 ns bent the
   electron line by 0.3 fC. The sequencer gives 3 us, and the charge bench 900 ns.

Opposite pulses at precharge and release
   The first injector moved the bottom plate of Cinj three times a sequence. For electrons the
   precharge stepped it to the DAC tap 3 us before the test pulse (-305 mV at the output at tt),
   and for holes the release returned it to vss 3 us after the test pulse (+394 mV). Both are
   test charges of the wrong polarity. Each polarity now has its own branch (C_code, switch, Cinj)
   whose plate rests at the branch's idle level (vss for holes, tap 63 for electrons) and floats
   during the precharge. The plate moves only at fire, and then relaxes back to its idle level
   through a 7 MOhm rhigh resistor with a time constant of about 15 us, which shows as a tail of
   about 1% of the test pulse. Electrons take tap(63 - code), from code bits inverted by
   transmission gates under pol. The largest output outside the test pulses is 1.1% at tt, set by
   the channel charge of the 0.5 um switch that leaves the plate floating when sel rises.

Channel
-------

Operating point at ss_cold
   At ss_cold ngspice's gmin and source stepping did not find the channel's operating point from
   its default start, and the transient fallback gave a state with the outputs 95 mV apart. Nodesets
   of vmid, sh, outp and outn at mid-rail let dynamic gmin stepping converge in every bench. The
   stability bench's copies with 0 V sources in the loops still failed with the sparse solver,
   whatever the nodesets and stepping options, and converge with KLU, which the stability bench
   then used (see "KLU in the stability bench" below). KLU is not used for .noise. The function bench at ss_cold still reaches its operating
   point only through ngspice's transient fallback (the sign-off run says so in a note), so a slow
   node may not have settled before the first test pulse. Each block alone and each pair of blocks
   converged by gmin stepping, and the channel without the sequencer's bridges did not, so the
   digital part was not the cause. The crossings then failed the same way at ss and -40 C in the
   pulse and charge benches, and ngspice named nodes inside the injector's gates as singular. Nodes
   between two off transistors keep almost no conductance there. Every configuration now adds
   1 TOhm from every node to ground (rshunt, at most 1 pA), and gmin or source stepping converges
   in every bench of the sign-off run.

Operating point at ss_cold with a larger feedback bias
   Several of the feedback-bias variants tried for pulse trains (I_fb doubled or tripled with the
   present Mf, Cf doubled, the 0.5 um / 20 um Mf at twice I_fb) did not find the train bench's
   operating point at ss_cold by gmin or source stepping. ngspice's transient fallback then left
   pre at 0.92 V in one of them, and its first pulses came out at a quarter of their height. The
   proposed variant converges by dynamic gmin stepping in every bench that was run, but any change
   to the feedback bias must be checked at ss_cold for the fallback note in each bench's log.

Train bench at ss_cold through the transient fallback
   On the extracted core with the new feedback the train bench at ss_cold no longer finds its
   operating point by gmin or source stepping, and an operating-point run of the same deck on the
   schematic netlists fails the same way with the old feedback too. The state that the transient
   fallback leaves is not settled: the baseline rises by 3 mV over the first 3 us and drifts back
   over the next 10 us, for electrons and holes alike. Measured from the level at rest, as the row
   is, the train gives 0.49%. Measured from the baseline ahead of each pulse, the peaks change by
   at most 0.17%. No fix has been made. The other corners of the train bench converge by dynamic
   gmin stepping.

Function bench's first electron pulse after the transient fallback
   After the buffer's input pull-ups the function bench at ss_cold again found its operating point
   only through the transient fallback, and read 25.6% against 25% (CI run of ac23a1f). The
   electron pulse came out at 298 mV and the hole pulse at 427 mV. The injector's electron branch
   relaxes to its idle level through about 7 MOhm with up to 31 us, and 40 us of fallback left it
   short, so the first electron test pulse carried about 32 fC. Whether stepping converges at
   ss_cold changes with small changes of the shaper or the buffer, so the figure depended on
   chance. The bench now runs its own fallback for 200 us (``optran`` in its control block), which
   gives 7.2% at ss_cold on the same circuit.

Start-up bench with constant bias currents
   The first start-up bench fed the bias pins their full currents while vdd was still ramping,
   which no bias generator does. Its bias currents now ramp with the supply over the same 1 us.
   Settling moved from 7.1 to 7.5 us at tt and from 9.9 to 10.2 us at ss_hot.

Start-up figure on a dead channel
   The start-up figure was the time until pre and the outputs stayed within 5 mV of the values the
   run ended on, so a channel held in reset by its power-on circuit (Mf fully on, pre tied to the
   input), or latched in any other steady state, passed. The bench now injects 10 fC of electrons
   and then of holes after the settling window, and gives a settling time only when both peaks
   lie within 8.5 to 11.5 mV/fC (10.04 and 10.03 mV/fC at tt).

Power-on pulses after a short power-down
   Each power-on pulse comes from an RC differentiator, CPOR from vdd to por_rc and RPOR from
   por_rc to vss (about 2.3 us in the preamplifier, 5 us in the shaper). por_rc holds only MOS
   gates, a MIM plate and a poly resistor, so nothing on it conducts when it goes below vss. A
   falling supply drove it there by about the supply (-0.97 V in the shaper at ss_cold), and it
   relaxed through RPOR alone: after 5 us off it was still 0.43 V (shaper) and 0.15 V
   (preamplifier) below vss when the supply returned. The shaper's pulse then lasted 2.6 us
   instead of 5.7 us and released vp 51 mV from its rest (1.7 mV from a discharged supply), and
   at ss_cold outp and outn were still moving 22 us after the return (startup bench with its
   power-down case on the circuit of b3475b9: no value at ss_cold, 15.5 us at tt, 15.6 us at
   ss_hot). A diode-connected NMOS from por_rc to vss in each block (gate and drain on vss, so
   that por_rc is its source once it falls below vss) now empties CPOR as the supply falls.
   Clamps of 2, 10 and 40 um at 0.13 um, added to the netlists of one run folder of that deck at
   ss_cold, left por_rc at -0.18, -0.16 and -0.14 V in the shaper 5 us after the fall, and the
   row read 12.8, 12.1 and 11.8 us. The residue is set by the clamp's subthreshold conduction,
   which widening lowers only slowly, so 10 um was kept (ten 1 um fingers, which fit the short
   NMOS row of the drawn core). With it at
   ss_cold the shaper's pulse after the return lasts 4.7 us, vp is released 2.2 mV from its rest,
   and the row reads 12.4 us. At rest por_rc sits at vss and the clamp is off; during the pulse its
   off-state leakage at ff_hot shortens the shaper's pulse from a discharged supply from 4.78 to
   4.68 us. The start-up row is unchanged at ff_hot (4.80 us) and moves from 6.81 to 6.99 us at
   the ff_wcs_hot crossing and from 6.08 to 6.16 us at ff_hot_low.

Resting offset with mismatch
   The differential output rested 2.9 to 52 mV off zero over the eight mismatch samples at tt
   (sigma 22.7 mV) although it stayed within 7.9 mV over the corners. The level shift multiplies
   the difference between the integrator output and the output of the reference copy by the
   biquad's DC gain and the buffer's, about 9.3, so an input offset of either amplifier reaches
   the output nine times larger. Each device's share below is the output's change for 1 mV in
   series with its gate (a DC sweep at tt) times its threshold sigma from the PDK's mismatch
   parameters (3.9 mV um for NMOS and 2.2 mV um for PMOS, over the root of the gate area). Runs at
   tt with the mismatch of one block enabled at a time (30 seeds each, every mismatch parameter of
   the PDK) agree with it: 17.6 mV sigma from the copy, 9.1 mV from the integrator, 8.7 mV from the
   biquad, 3.9 mV from the buffer and 2.2 mV from the preamplifier.

   .. list-table::
      :header-rows: 1

      * - Devices
        - Size before, W/L (um)
        - Output sigma before (mV)
        - Size after, W/L (um)
        - Output sigma after (mV)
      * - MR1, MR2 (copy pair)
        - 6 / 2
        - 14.6
        - 16 / 8
        - 4.5
      * - MI1, MI2 (integrator pair)
        - 24 / 2
        - 7.9
        - 24 / 2
        - 0.5
      * - MBL1, MBL2 (biquad mirror)
        - 8 / 2
        - 6.6
        - 11.3 / 2.83
        - 4.8
      * - MBP1, MBP2 (biquad pair)
        - 80 / 0.5
        - 5.4
        - 80 / 0.5
        - 5.4
      * - MIL1, MIL2 (integrator mirror)
        - 16 / 1
        - 4.8
        - 16 / 1
        - 0.3
      * - MRL1, MRL2 (copy mirror)
        - 8 / 2
        - 4.5
        - 16 / 4
        - 2.6
      * - M1S, M1M (buffer pair)
        - 40 / 0.5
        - 3.7
        - 40 / 0.5
        - 3.7
      * - M1R (vin_ref replica)
        - 10 / 0.2
        - 2.2
        - 10 / 0.2
        - 2.3
      * - all others
        -
        - 1.1
        -
        - 1.0
      * - root sum of squares
        -
        - 20.3
        -
        - 10.0

   The quarter-scale copy carried half of the variance, and the integrator, whose own offset the
   copy could never cancel, a fifth. The second input of the copy (MR2) now takes the integrator's
   virtual ground (sum) through RSF (200 kOhm, so that its gate stays off sum) instead of vin_filt.
   Rs carries only Mpz's small DC current, so int rests at sum, ref follows int, and the
   integrator's pair and mirror drop out (sensitivity 0.6 instead of 9.7). The copy's pair now has
   11 times and its mirror 4 times the old gate area, both at the old current, and the biquad's
   mirror has twice its old area. A 16 / 4 biquad mirror lowered its pole enough to move
   the peaking by -0.5 ns and the gain by +0.3%, so half that area was kept (73.3 ns and
   9.90 mV/fC at tt). The vin_ref replica (M1R, one unit) was left as it is. It reaches the output
   only through Mpz's DC current into Rs, but it puts sum 2.9 mV (sigma) away from in, so the
   3 mV rule for the integrator's virtual ground holds at one sigma only.

   With the later feedback change the eight samples of the offset_mismatch row lie between -10.1
   and +10.0 mV and the corners between -5.0 and +10.5 mV (sign-off run of commit 48ad344). The
   30-sample run is recorded in doc/offset_mismatch.rst (mean -0.9 mV, sigma 9.0 mV).

KLU in the stability bench
   After the 1 TOhm shunt, the stability bench on KLU again needed ngspice's transient fallback for
   every loop's operating point at ss_cold, ss_cold_high and ss_bcs_cold, where gmin and source
   stepping failed. With the default sparse solver and the shunt, dynamic gmin stepping converges
   at all three, and the phase margins move by 0.3 deg at most (103.1, 56.9 and 57.5 deg for the
   preamplifier, integrator and biquad at ss_cold, against 103.0, 56.7 and 57.8 deg on KLU). The
   bench no longer uses KLU.

Sequencer in d_cosim
--------------------

Clock edges counted twice
   The sequencer counted its 120 cycles of precharge in about 84 real clock cycles in the function
   bench (fire rose 2.08 us after pre at tt, 2.2 us at ss_cold and 2.48 us at ff_hot), and an
   earlier note wrongly took the count for exact once the RTL had a 1 ns / 1 ns timescale. The
   adc_bridge gives an unknown state while its input lies between in_low and in_high, and Verilog
   counts both 0 to X and X to 1 as rising edges, so each clock edge that a time step split in two
   counted twice. The clock's bridge (and every other input bridge) now has one threshold at half
   the supply, and the function bench measures the precharge and the hold from the analog pre and
   fire edges in clock cycles: 119.97 to 120.01 at tt.

Short precharge in the charge bench
   The charge bench raised fire 875 ns after pre, where the sequencer waits 3 us. At ss_cold C_code
   had not settled through the tap tree by then, and the shortfall grew unevenly with the code, so
   the residual read 0.38 fC. With the sequencer's timing in the bench the residual is 0.023 fC at
   ss_cold and 0.134 fC at ff_hot, against 0.137 fC before (``signoff sim signoff/addqfe.toml
   tpcharge --corner C --samples 0`` on the circuits of commit 6478332 with the new timing). The runs took about
   3 minutes each, as before. The 0.57 fC of the clean-clone sign-off of commit 48ad344 at ss_cold
   therefore came mostly from the bench's own timing, not from the tap tree's drop alone.

Tester window from the extremes
   The first window multiplied the extremes of the charge per code and of the channel's gain over
   the corners, which gave about 35% on either side of nominal (-13.56 to -6.56 mV/code for holes).
   The two factors move together at each condition, because the MIM corner moves Cinj and Cf and the
   rppd corner the DAC step and the shaper, so each condition's own product lies within a much
   narrower range. The window now spans the per-condition products over the five corners and the
   six crossings. It then also leaves a tester's fitted slope room to differ from the 10 fC gain,
   by the linearity bench's ratio of 0.963 to 1.041 (holes), which the first per-condition window
   left out. Both steps are in doc/datasheet.rst.

Clock breakpoints in the function bench
   The function bench took 22 minutes at tt. Over its first 1.5 us it accepted 5,108 time points,
   about 85 for each clock cycle, because the clock's pulse source sets four breakpoints a cycle
   and ngspice restarts with a tenth of the edge time after each. A larger maximum step (5 ns)
   left 4,111. The clock goes into the sequencer alone, so it now comes from a digital oscillator
   (d_osc at 40 MHz) and never enters the analog matrix: 600 points over the same 1.5 us and 146 s
   for the whole bench, with the same figures at tt (4.06% error, 0.55% companion). The cycle
   counts take the clock period from a VCD record of the digital clock (eprvcd) and give 120.00 for
   both sequences. The tester pins stay analog sources with their 1 kOhm and pin load, and the
   sequencer's outputs reach the injector through the dac_bridge and 500 Ohm.

Core layout
-----------

Filter capacitors clamped to 30 um
   Magic's cap_cmim generator clamps a side to 30 um, so the 50 um filter capacitors came out
   as 30 um squares. Splitting them into smaller units cannot match, because LVS merges parallel
   capacitors by area and by perimeter. The script raises the generator's bound to the deck's
   limit for one device (MIM.g), and each filter capacitor stays one device.

Snaked resistors from the generator
   The rppd generator's own snake (nx with snake) drew bends that failed Rppd.a, Rppd.b, Rppd.e,
   pSD.n and Sal.e. Each long resistor is now a string of straight segments of one length, joined
   head to head in Metal1, which LVS merges in series.

Resistors missing in LVS
   The first extraction found no rppd at all, because Magic writes rppd cells without EXTBlock
   (111/0). ``tools/extblock.py`` adds the layer to the GDS after Magic has written it.

Small pads from the generators
   The generators' Metal2 pads on rppd heads and on gate contacts, and the Metal1 pads of unused
   bottom gate contacts of short devices, were below the minimum areas (M2.d, M1.d). Resistors and
   gates are drawn without the generators' vias, and the bias devices with their top gate contact
   only.

vss through the substrate only
   LVS reported the input units reaching vss only through the substrate. The vss straps of the
   input rows ended on the local tie strips, which touch nothing else in metal. They now run on to
   the vss trunk in the spine.

Coupling of in to pre
   The first extraction gave 6.9 fF between ``in`` and ``pre``. The source of MFB faced the drain of
   a Mpz unit, and the ``in`` gate strap of the upper input row ran under the bottom plate of Cf.
   MFB is now mirrored and a grounded Metal4 sheet covers that strap, which gave 5.4 fF. Most of
   that comes from the capacitor column itself, whose extraction alone gives 4.5 fF between ``in``
   and ``pre`` (the rim of Cf's plates, 2.0 fF for a lone unit, and the coupling of its top plate
   to the top plates of its neighbours), so the wiring adds less than 1 fF. An earlier estimate
   took the whole 5.4 fF for the rim of one unit.

Row pitch of stacked devices
   The script took the rows of a multi-row device to be w + 0.92 um apart, which holds only with a
   bottom gate contact. Without one, as in the bias rows, the generator stacks rows at w + 0.73 um,
   so the stripes that the script wired for the five-row mirror diodes would have missed the
   devices. The pitch now follows the bottom contact, and the gate comb joins only the contacts
   that exist.

PMOS bias row under the trunks
   With MPFD at ten fingers the PMOS bias row grew by 4.4 um, and LVS found vcg_diode shorted to
   vdd and drain1_source to vg_fb. The pins of MPC, MPU and MPI2 come down to the channel below on
   Metal4 and landed on the trunks over the left column, which start at x = 39.5 um. The gaps
   between the PMOS devices were cut from 1.2 to 0.65 um, the row ends at 38.3 um as before, and
   the script stops if it grows past the first trunk.

Stale layout after a script error
   Magic exits with status 0 when the script fails, so a failed run would leave the previous GDS in
   ``build/layout`` for LVS and the benches. The script now deletes the old GDS and ``.mag``
   first, so a failed run leaves nothing and ``tools/extblock.py`` stops the build.

Core layout behind the follower
   After the class-AB follower was added and Mf, MFD and the Mpz units were widened to 0.75 um,
   LVS of the old layout failed, with no follower drawn and the Cpz plates on ``pre``. The follower
   now sits above the feedback column, CQ above the capacitor column, and the Cpz plates share a
   TopMetal1 trunk on ``pref`` (doc/layout.rst). The first LVS of the new drawing left one source
   of MSD unmatched, because the vss strap of MSD joined only its own two stripes. It now runs on
   to the vss trunk in the spine.

Coupling of in to pref
   With the TopMetal1 trunk of the Cpz plates 1.8 um from the top plate of Cf, the extracted layout
   gave 4.1 fF between ``in`` and ``pref``, on top of 2.7 fF between ``in`` and ``pre``. The trunk now
   lies 3.6 um from that plate, which gave 3.4 fF. The rest is the coupling of Cf's top plate to
   the Cpz plates beside it, which the column had before on ``pre``.


Model
-----

Fitted transfer functions put the peak 2% too high
   The first fits took Mf's current from the ideal preamplifier output, ahead of its rise, while
   the model takes it from ``pre``, as Mf does in the circuit. At 1 MHz, where Mf's conductance is
   a fifth of Cf's admittance, the two differ by 1.4%, and the model's pulse came out 2% above the
   chain of fitted functions. The fit now uses exactly the model's equations.

Peaking time 2 to 3 ns long with poles alone
   The transistor chain starts with a precursor of opposite sign, about 0.6% of the peak, from
   the feedthrough of the integrator's and the biquad's feedback capacitors. It delays the 1%
   point, so block fits built from poles alone, which matched each block within 1% up to 10 MHz,
   put the 1% point 1 to 2 ns early and the peaking time 2 to 3 ns long. A right-half-plane zero in
   the integrator and the biquad and a double zero in the buffer bring the model within 0.2 ns
   at tt. The fits weight each frequency by the pulse's share there.

Cf depends on frequency
   Below about 200 kHz the gate of Mf follows ``pre`` through its gate capacitance, and Cf seen
   from ``pre`` is up to 5% smaller than in the pulse's band (0.663 pF at 10 kHz and 0.693 pF at
   1 MHz at ss_hot). Cf is fitted from 0.2 to 5 MHz.

Model stuck at a rail at ff_cold
   An unbounded fit of the buffer at ff_cold ended with a time constant of 1e-18 s, and the model's
   output sat at the rail. Every time constant and frequency now has bounds a few decades around
   the pulse's time scale, a fit that ends on a bound stops the bench, and the buffer's second
   lead-lag section, which the fit drove to a bare zero, is a double zero.

Swing sweep short of the limits at ff_cold
   At 1.32 V and the fast corner a current of 8 uA into ``sum`` did not reach the output's swing
   limits, and the fit of the clamp was refused. The sweep runs to 12 uA.

Model more linear than the transistors at full scale
   The long sweeps on commits cc3de5d and 2c12296 put the model's 63 fC peaks up to 4.77% (holes,
   ff_hot) and 3.25% (electrons, ss_cold) from the linearity bench's. Decks built like the model
   bench's transistor run, with the linearity bench's six charges 1.2 us apart and a maximum step
   of 0.2 ns, were run on commit 4db1630 at ff_hot and ss_cold (extracted core, schematic shaper
   and buffer). Their gain at 63 fC against 2 fC is 0.949 for holes at ff_hot, 1.006 for
   electrons at ff_hot, 1.026 for holes at ss_cold and 0.996 for electrons at ss_cold. The model
   gives 1.005, 0.991, 1.008 and 0.985 on the same charges.

   At ff_hot the holes' bend is spread along the chain. The integrator output falls to 0.964 of
   linear, sh to 0.955 and the buffer output to 0.949, while the DC transfer from ``sum`` to
   sh is within 0.3% of linear at the same swing, so the bend is dynamic. The integrator's input
   ``sum`` leaves its virtual ground by 47 mV in the first 6 ns, and the output outn stops near
   0.87 V, 0.45 V below vdd, although the same buffer reaches 1.13 V in the DC sweep. The output
   common mode follows the signal by 0.15 of the differential swing in the pulse's band and by
   0.065 at DC.

   At ss_cold the holes' bend is in the buffer alone (sh stays within 0.2% of linear). The input
   common mode falls with sh, the input pair's tail node drops to about 35 mV, and outp reaches
   20 mV. The common-mode loop then drives outn on a second hump, and the differential peak comes
   later and 2.6% higher than linear. The DC sweep limits the same output at -0.664 V.

   The linearity bench's own peaks carry up to 1.4% of numerical error at its 1 ns maximum step.
   At ff_hot it gives 10.33 mV/fC for 10 fC and 10.48 mV/fC for 20 fC of electrons, where a
   0.2 ns step gives 10.35 and 10.37 mV/fC.

   Two equations were tried on the model and neither was kept. A smooth, asymmetric slew limit on
   the preamplifier's rate (tanh, 21 to 30 V/us, the transistors' edge at 63 fC is 20 V/us) moved
   the model's 63 fC hole peak at ff_hot by 0.06%. Mpz seeing the integrator's input excursion,
   taken as a multiple of the integrator's lag, moved the gain at every charge by up to 0.5% and
   the ratio at 63 fC by 0.15%. Neither comes near the 5.6% the holes need at ff_hot. The bends
   found above point to the integrator's transconductance during the edge and the buffer's input
   common-mode range, which need a sum node and single-ended outputs with a common-mode path in the
   model.

   A third equation, tried on commit 6478332, gave the integrator a ``sum`` node of its own and was
   not kept either. Rs and Cs sit between ``sum`` and the integrator output, the pole-zero current
   enters ``sum``, and an amplifier drives a load capacitance at the output with a current that
   saturates as a tanh of the ``sum`` excursion, with one limit for each sign (vsat_pos, vsat_neg).
   Rs, Cs, the transconductance and the load were derived from the fitted rs, cs, tint and zint, so
   the small-signal response stays the fitted one. With both limits at 100 V the model's 10 fC gains
   at ff_hot moved by 0.3% (10.338 and 10.320 mV/fC against 10.308 and 10.289 mV/fC). The limits
   were fitted, with bounds of 2 mV and 5 V, to the transistors' integrator output on the 63 fC
   pulse of each polarity, through a step-by-step integration of the model's equations from the
   input current to the integrator output.

   At ff_hot the fit gave 0.19 V for electrons and 0.40 V for holes and missed the integrator output
   by up to 8.6%, more than the 8% the bench accepts. With those limits the model's 63 fC peaks were
   4.24% above the transistors' for holes and 3.59% below for electrons, against 4.37% and 1.82%
   without them. At ss_cold the holes' limit ended on its 5 V bound with 13% of error, and the 63 fC
   figures became 2.42% and 2.21% (2.73% and 1.88% without). Limits set by hand to bring both
   integrator peaks at ff_hot down to the transistors' (0.12 V and 0.09 V) gave -9.1% and -7.7%,
   because the slower edge takes more from the shaped peak than from the integrator's own.

   The transistor runs show why. At ff_hot, with a 0 V source placed in the deck between the core's
   ``sum`` and the shaper's, the charge into the shaper in the first 50 ns of the 63 fC hole pulse
   is 0.974 of that of the 10 fC pulse scaled by 6.3. The integrator's peak is also 0.974 of the 10
   fC peak scaled, and the ``sum`` excursion is 0.989 of linear (7.4 mV and 46.3 mV). The
   integrator's amplifier therefore passes the charge it is given and does not limit. The missing
   current is delivered later (over 300 ns the charge is 1.002 of linear). ``pre`` is 0.96 to 0.97
   of linear in the first 4 ns and within 1.3% of it from 6 to 20 ns. The bend thus comes from the
   pole-zero network's current during the edge, most likely from Mpz, whose source sits on ``sum``
   and not on ``in``. These runs do not separate Mpz from Cpz. For electrons the charge in the first
   10 ns is 0.943 of linear and 1.021 over 50 ns, and the integrator's peak is 0.990 of linear.

   The transistor runs were decks built like the model bench's transistor run, on commit 6478332 at
   ff_hot (63 fC and 10 fC of each polarity over 400 ns, and holes again with ``pre`` saved over 250
   ns, all at a 0.2 ns maximum step) and at ss_cold (63 fC), with the extracted core and the
   schematic shaper and buffer. The model figures come from the model on the parameter sets of
   ``signoff sim signoff/addqfe.toml model --corner C --samples 0 -j 1`` on commit 6478332, with the
   two limits added and the pulses measured by ``addqfe.post`` as the bench measures them. That
   bench run itself gave peak_error_63fc_pct 4.37 at ff_hot and 2.73 at ss_cold, with peak_error_pct
   0.61 and 0.99, in 124 s and 123 s. The other corners were not run. The model's 63 fC figures
   remain those of the table in doc/model.rst.

Preamplifier fit at its limit at ss_hot
   Cpz is driven by the follower's output pref, but the model fed it the rate of pre, so the
   charge gain's fit put the follower's lag (3 to 4.5 ns) into the preamplifier's second-order
   rise, and the model's pre lagged the transistors' by 6.4 deg at 4.5 MHz at ss_hot. The fit of Cf
   to pre, weighted by the chain's response, then ended at 0.0799 to 0.0803 there against its limit
   of 0.08, so that small changes of the chain (the buffer's input pull-ups, the modes' centring)
   decided whether the model had parameters at ss_hot. The model now has the follower as a lag
   tfol on Cpz's path, fitted from pref over pre, and the preamplifier's rise comes from the charge
   gain with that lag taken out. Fitted over the whole 10 kHz to 50 MHz band the lag missed pref by
   0.061 to 0.074 (weighted), because the follower's response dips to about 0.7 near 20 to 40 MHz
   and recovers; it is fitted in the pulse's band, 0.2 to 5 MHz as Cf, where it misses by at most
   0.023. A first Verilog-A form kept pref as a state and took Cpz's current as cpz (pre - pref) /
   tfol: the difference of two integrated states carried their truncation error times cpz / tfol
   (1.5 mS), and the model's 10 fC gain came out 1.2% high (peak agreement 1.74% at tt, and 6.74% at
   63 fC at ff_hot against 5.61% before), although its transfer function matched the fitted one.
   The rate of pref is now a state of its own, a lag behind the rate of pre. The preamplifier fit
   ends at 0.0066 at ss_hot and at most 0.011 at tt, ff_cold and ff_hot, with peak agreement 0.15
   to 0.83% at 10 fC and 0.99 to 5.49% at 63 fC (one signoff sim of the model bench at the four
   corners on 9ad0fd8).

Function bench stopped at ss_hot with a 5 ns step cap
   With its step capped at 5 ns the function bench stopped at ss_hot in the CI run of 58ff5d9 with
   a time reversal in the Icarus shim, after ngspice rejected a step that the shim had already
   taken. It runs at the 1 ns cap again, which gives 2.6% at ss_hot and 120 cycles of precharge
   and hold (``signoff sim`` at each corner on the final circuits).

Model bench without figures after the pre rise was added
   The pulse figures learned to read the preamplifier's output from the pulse records, and the
   model bench, which measures its own records through the same function, stopped at every corner
   because those records do not hold ``pre``. The model bench now measures gain, peaking time and
   offset alone (``pulse_shape``), with a test that reads records without ``pre``.
