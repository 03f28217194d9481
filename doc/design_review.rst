Design review
=============

The plan was reviewed before design work by reviewers who had the requirements and the plan only.
They worked concrete cases through it at the worst corner (headroom, range, stability and start-up
with real loads, the test-pulse sequence, the CPU time of the longest run), recomputed its budgets,
and reported only faults with a failing case. Each fault below was fixed in the plan before the
first circuit was drawn, and each fix has a run in CI that would show it failing again.

Every covering run named in the tables below is part of the CI run of commit 6478332 on a clean
clone (``.ci/run``, both configurations), unless the entry names a sweep run by hand. Findings whose
covering run is "none" have no run in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 22 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - A vin_ref taken from a diode-connected replica sits 10 to 25 mV above the input (DIBL at
       0.5 V against the input device's 0.9 V drain). The biquad and buffer multiply it by about 10,
       so the output rests 100 to 270 mV off zero, and at ss, 1.08 V a 63 fC electron pulse drives
       outn to within 0.13 to 0.21 V of vss. The same error moves the gate bias of Mf's copy and
       cuts R_f to 0.4 to 1.2 MOhm.
     - serious
     - vin_ref from a scaled copy of the preamplifier in unity feedback, so the replica input
       device sees M1's drain voltage through a cascode. The Mf copy's source is driven from
       vin_ref by a follower. The biquad reference comes from a unity-gain copy of the integrator
       amplifier.
     - linearity and tail rows at ss_cold and ss_hot; the pulse, tail and linearity benches print
       the resting differential offset at every corner and mismatch sample
   * - R2
     - After the supply ramp the input sits near 0 V and pre at the rail. Mf carries only about
       I_fb, so vg_fb, the input and Cf take 24 to 80 us to settle, against 20 us.
     - serious
     - A power-on circuit in the preamplifier holds vg_fb at vdd, with Mf and Mpz fully on and
       Cf reset, until about 1 us after the supply has settled.
     - startup row at all five corners
   * - R3
     - With both test-pulse capacitors floating, electrons share charge twice and holes once.
       Code 40 then gives 17% low at tt and 26% low at ff_cold, past the function rows.
     - serious
     - The transfer node is driven to its start level through a low-impedance path during
       precharge, so each polarity shares once. C_code equals C_ref and Cinj absorbs the fixed
       sharing so that code 40 gives 40 fC at tt.
     - function_typical and function rows, tp_charge rows
   * - R4
     - At ss_hot the resistor and MIM corners scale the RC products by 1.224. With 13 ns of
       preamplifier rise and a biquad lag that grows at 85 C, a channel centred at 75 ns peaks at
       93.2 to 94.6 ns, against 93.75 ns.
     - serious
     - The typical peaking time is centred at 73.5 ns within 0.5 ns, and the amplifiers may move it
       by at most 2% over corners.
     - peaking rows at ss_hot and ff_cold
   * - R5
     - The shaped pulse's area over its peak is about 128 ns. With tau_f shortened to 0.5 us and a
       10% Mf to Mpz mismatch the undershoot reaches 2.7%, against 2%.
     - serious
     - Mf has at least 10 um2 of gate, the 3-sigma Mf to Mpz mismatch stays below 10%, and R1's
       fix holds tau_f near 1 us.
     - undershoot_mismatch and recovery_mismatch rows (8 fixed-seed samples)

Review of the first channel
---------------------------

The first complete channel was read from its netlists and from the records of its sign-off run
at five corners, with a few more runs of its own benches. A second reading of the plan added two
cases (C1 and C2). Each finding was repaired with a row of the project's own configuration, and
no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 22 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - F1
     - The sequencer in d_cosim counted its 120 cycles of precharge in about 84 real clock
       cycles (fire 2.08 us after pre at tt), because the clock's adc_bridge gave an unknown state
       between its two thresholds and Verilog counted 0 to X and X to 1 as two rising edges.
     - serious
     - One threshold at half the supply on every input bridge. The function bench measures the
       precharge and the hold in clock cycles from the analog pre and fire edges.
     - function bench, rows sequence_precharge_cycles and sequence_hold_cycles (119.5 to 120.5,
       each sequence, every corner)
   * - F2
     - The injector's precharge (electrons) and release (holes) stepped Cinj's bottom plate:
       -305 mV and +394 mV at the output at tt, 75 to 100% of the test pulse, of the wrong
       polarity and 3 us from it.
     - serious
     - One branch for each polarity whose plate rests at its idle level, floats during the
       precharge, steps at fire and relaxes slowly (tau about 15 us). The changed plan is in
       doc/plan_changes.rst.
     - function bench past both releases, row test_pulse_companion (at most 2% of the test
       pulse, every corner)
   * - F3, C1
     - The start-up row took the state the run ended on as final, so a channel held in reset by
       its power-on circuit (Mf fully on, pre tied to the input) or latched in any steady state
       passed within a few microseconds.
     - serious
     - The start-up bench injects 10 fC of electrons and then of holes after its settling window
       and gives a time only when both peaks lie within 8.5 to 11.5 mV/fC.
     - startup row, every corner
   * - F4
     - The function bench at ss_cold found its operating point only through ngspice's transient
       fallback. Each block alone and each pair of blocks converged by gmin stepping, and so did
       the channel without the sequencer's bridges, so the bench's digital part was not the
       cause.
     - moderate
     - Nodes isolated between two off transistors, as in the injector's gates, keep almost no
       conductance at ss and -40 C. A 1 TOhm shunt on every node (rshunt, at most 1 pA) in every
       configuration lets gmin or source stepping find the operating point there.
     - every bench at every corner of the sign-off run, read for the fallback note
   * - F5
     - The resting differential offset was 2.9 to 52 mV over 8 mismatch samples at tt, past the
       30 mV aim in one sample.
     - moderate
     - see doc/design_notes.rst, "Resting offset with mismatch"
     - row offset_mismatch (8 samples within 30 mV); 30 samples in doc/offset_mismatch.rst
   * - F6
     - Ten 63 fC electron pulses at 400 kHz at ss_hot: the tenth 24% below the first and still
       falling, because Mf cannot carry the 25 nA mean current for electrons.
     - serious
     - see doc/plan_changes.rst, "Pulse trains"
     - train bench, row train_droop (every pulse within 2% of the first, every corner)
   * - F7
     - Gain margin 1.4% at each end of the window before extraction (8.62 mV/fC at ss_hot, 11.34
       at ff_cold), and coupling from in to pre adds to Cf one for one.
     - moderate
     - The in trunk is kept away from pre and shielded by a grounded Metal4 sheet under Cf, which
       leaves 5.4 fF between in and pre, the edge term of the Cf unit itself, matched in every
       Cpz unit. The margins are reported in the README.
     - pulse rows on the extracted core, every corner
   * - C2
     - The sequencer kept pre high through fire and the injector tied the transfer node to its
       start level during pre, so a step could only come from a capacitor that did not float, and
       the plan never said when fire fell.
     - serious
     - Truth tables for the sequencer and the injector in doc/plan_changes.rst: sel isolates the
       plate, pre precharges C_code with fire low, fire disconnects the tap before connecting
       C_code to the plate, and the release moves nothing.
     - function bench (both polarities through sequencer and injector), tpcharge bench

Review of the changed plan
--------------------------

The two changes in doc/plan_changes.rst (the injector with one relaxing branch for each polarity,
and Mf in moderate inversion for full-scale pulse trains) were reviewed by working cases through
them at the worst corner, with short decks of the injector and the core.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 22 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - P1
     - A second test pulse of the polarity that fired last, strobed as soon as busy fell (6.1 us
       after the first), came out 68 to 83% low, because the plate had not relaxed (tau 19.3 us at
       tt, 30.7 us at ss_cold, 11.6 us at ff_hot, not the 15 us of the plan). At 100 us spacing the
       second pulse was still 3.7% low at ss_cold.
     - serious
     - The sequencer refuses a strobe of that polarity, with busy high, for 7,400 cycles (185 us,
       six time constants at ss_cold) after its release. The other polarity is taken at once.
     - logic bench (lockout cases at the default 7,400 cycles, both polarities), row logic_bench
   * - P2
     - The floating plate leaked through its open switch at ff_hot (0.37 nA at 0.315 V), 7.6 mV in
       the sequencer's 3 us of float at code 63 of electrons. The charge bench floated the plate for
       only 0.9 us and hid it: 0.49 fC with the sequencer's timing against 0.5 fC, and 2 of 6
       mismatch seeds over the limit at ff_hot.
     - serious
     - The plate switch is a T whose middle node is held at the idle level while it is open, with
       a half-size dummy on the plate.
     - tpcharge bench, which keeps the sequencer's 3 us precharge, rows tp_charge and
       tp_charge_mismatch
   * - P3
     - After power-up the electron plate reaches tap 63 only through the 7 MOhm resistor: 48 to
       168 mV short at 20 us, so a code-40 electron pulse at 20 us is 27 to 78% low.
     - moderate
     - Not changed in the circuit. The README states that the first electron test pulse must wait
       about 200 us after power-up.
     - none
   * - P4
     - With the pulse-train edits the operating point at ss_cold came from the transient fallback
       in the noise and stability benches, with pre 10.6 mV below in, which is no DC solution.
     - moderate
     - A 1 TOhm shunt on every node (rshunt) in every configuration, after which gmin or source
       stepping converges at ss and -40 C.
     - every bench at ss_cold in the sign-off run, read for the fallback note
   * - P5
     - The charge injected by the plate switch when sel isolates the plate is 1.1 to 1.75% of a
       code-40 pulse (0.41 to 0.58 fC), not the 0.5% of the plan, 0.25 points from the companion
       row at ff_cold.
     - minor
     - Half-size dummy switch on each plate, driven in antiphase.
     - function bench, row test_pulse_companion
   * - P6
     - The offset improvement claimed for the pulse-train change (2.9-52 mV down to 4.2-19.7 mV
       over 8 samples) came from reseeding: the kit draws mismatch per instance in netlist order,
       and a new device ahead of the others reshuffles every later draw. One inert device in the
       same place gives 16.6 mV for the sample that read 52 mV.
     - minor
     - The claim is dropped. Mismatch runs before and after a change are compared only as
       sample sets, not sample by sample.
     - none

Findings of the model and sequencer work
----------------------------------------

Fitting the model, the long sweeps and the tester window took the benches apart once more. The
cases below were found there.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 22 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - M1
     - The charge bench raised fire 875 ns after pre, where the sequencer waits 3 us. At ss_cold
       C_code had not settled through the tap tree, and the residual read 0.38 fC instead of
       0.023 fC.
     - moderate
     - The bench keeps the sequencer's precharge.
     - tpcharge bench, rows tp_charge and tp_charge_mismatch
   * - M2
     - The stability bench on KLU took every loop's operating point from ngspice's transient
       fallback at ss_cold, ss_cold_high and ss_bcs_cold.
     - moderate
     - The bench runs on the default sparse solver, on which gmin stepping converges with the
       shunt.
     - stability bench at every corner of the sign-off run, read for the fallback note
   * - M3
     - At 63 fC of holes at ss_cold the buffer's input pair runs out of headroom (its tail node at
       about 35 mV, outp at 20 mV) and the common-mode loop pushes outn into a second hump, so the
       differential peak comes late and 2.6% above the line. Seen in scratch runs of the
       linearity bench's pulses with the internal nodes saved.
     - moderate
     - None yet. The linearity row holds (0.77% at ss_cold), but the buffer's swing at full scale
       at the low supply is to be reworked.
     - linearity bench at ss_cold
   * - M4
     - The model is more linear than the transistors at full scale and misses their 63 fC peak by
       up to 4.4% (holes, ff_hot). The charge that reaches the shaper in the first 50 ns of the
       edge is 0.974 of linear there, which points to the pole-zero network's current, and the
       model does not carry it.
     - moderate
     - Three equations were tried without effect (doc/design_notes.rst). The row stays open.
     - model bench, row model_agreement_full_scale (pending)
   * - M5
     - The model put the Cpz follower's lag into the preamplifier's rise; the ss_hot preamplifier
       fit reached 0.0799 to 0.0803 against 0.08.
     - moderate
     - The follower is its own lag.
     - model bench, four corners


Review of the channel as built
------------------------------

The channel of the specification was run as a user would run it: pulses at 30 pF, trains of ten
pulses at 400 kHz, a small pulse after a large one, strip leakage of either sign and the pulse bench
at three crossings. The findings below came from those runs and from the records of its sign-off.
Their ids follow that review's own numbering.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 22 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - G1
     - From 10 to 30 pF the gain fell 14.5% and the peaking time grew 15 ns at tt (7.41 mV/fC and
       110.6 ns at ss_hot). The preamplifier carried Cpz = 4.8 pF on its output, so its rise time
       constant was near 10 ns at 10 pF.
     - serious
     - Cpz is driven by a class-AB PMOS follower with its well on its source, Mpz stays on
       ``pre``, and the output cascode no longer couples ``pre`` onto its own gate (doc/design_notes.rst).
     - pulse bench, rows preamp_rise_positive and preamp_rise_negative at every corner; noise
       bench, rows flatness_gain and flatness_peaking at tt, figures at every corner
   * - G2
     - Gain margin 0.9% at ss_hot and peaking margin 1.8%, so any extra ballistic deficit or drawn
       parasitic took the channel out of its window.
     - moderate
     - The faster preamplifier removes most of the ballistic deficit at the slow corners, and the
       shaper is centred again on it.
     - gain and peaking rows at every corner
   * - G3
     - With PYTHON_EXE unset, ``make all`` stopped at the layout's KLayout step, because the
       Python that ran it had no klayout module.
     - moderate
     - klayout is a dependency of the project's virtual environment, and every KLayout script runs
       from it.
     - ``.ci/run`` on a clean clone, which does not set PYTHON_EXE
   * - G4
     - The datasheet's plots printed the folder of the run that made them in their caption.
     - minor
     - Captions name the configuration and the commit.
     - tests/test_plot_datasheet.py and the redrawn plots
   * - G5
     - A 63 fC pulse begins with a dip of a few mV of the opposite sign at ss_hot.
     - minor
     - None here. It is below any threshold in use and belongs to a discriminator's own rows.
     - none
   * - G6
     - At 1.08 V with fast passives, holes gave 3.28% linearity at ff, 85 C (biquad output in triode
       at 0.15 V) and 9.6% at ss, -40 C (buffer tail crushed).
     - serious
     - The biquad's output stage runs at half its density, and the buffer's summing nodes are
       pulled up by RC copies of its feedback.
     - linearity rows of sweeps/crossings.toml
   * - G7
     - The common-mode loop, opened at the error pair's gate, gave 43.4 deg at ff_hot and 39.3 deg
       at ss, bcs, 1.08 V, 85 C.
     - serious
     - RED doubled, which halves the error pair's transconductance.
     - buffer_cm_phase_margin rows, corners and crossings
   * - G8
     - After a 5 us power-down the power-on RC nodes stayed up to 0.43 V below vss; at ss_cold
       the outputs had not settled 22 us after the return.
     - moderate
     - A 10 um NMOS clamp on each node.
     - startup_after_powerdown, corners and crossings

Review of the plan for peaking-time modes and a discriminator
-------------------------------------------------------------

The plan's section on peaking-time modes and a constant-fraction discriminator was reviewed by hand
calculation before it was built, and a second reading added three cases (H1 to H3). The ids are
that review's own, so M1 here is not M1 of the table above.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 22 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - M1
     - The flatness from 10 to 30 pF needs a preamplifier rise time constant near 2 ns. More gm
       needs over 3 mA with N = 8, and N = 1 lifts the parallel noise of Rs to about 370 e. An NMOS
       follower's gain of 0.8 leaves 20% pole-zero error.
     - serious
     - PMOS follower with its well on its source drives Cpz, Mpz stays on ``pre``. Its gain is
       0.988 at tt and 0.982 at ss_cold, short of the 0.99 asked (see P-findings below).
     - rows preamp_rise_*, flatness_*, the tail rows and the 100 ns mode's tail in mismatch
   * - M2
     - The channel rests up to 30 mV off zero with mismatch, so a discriminator armed against a
       fixed 10 mV fires on noise or never arms.
     - serious
     - Belongs to the discriminator, not built yet.
     - none yet
   * - M3
     - A 2 fC pulse crosses zero at about 0.3 mV/ns, so a millivolt of comparator offset moves the
       edge by about 3 ns.
     - serious
     - Belongs to the discriminator, not built yet.
     - none yet
   * - M4
     - In the 100 ns mode the pole-zero residue reaches about 2.0% (2.5% at ss_hot's peaking) with
       6% Mf-Mpz mismatch at 3 sigma.
     - moderate
     - Mf, its copy MFD and the Mpz units are 0.75 um wide, 1.5 times the area.
     - modes bench at every corner (undershoot and recovery in the 100 ns mode); tail100 bench at
       10 and 63 fC in 8 mismatch samples
   * - M5
     - A switch that shorts a resistor segment carries its current when on. An NMOS near V_in at
       ss, 1.08 V, -40 C is barely on.
     - moderate
     - Each mode has its own integrator branch, switched at the virtual ground by an NMOS of 0.53
       to 0.70% of its branch's resistance at ss, 1.08 V, -40 C. The biquad's capacitors are switched
       instead of its resistors, which carry the level shift's current.
     - mode peaking rows at ss_cold; switch check in doc/design_notes.rst
   * - H1
     - A class-A follower that moves 8 x 63 fC into Cpz within a 2 ns rise draws about 250 uA.
     - moderate
     - Class AB by a quasi-floating gate on the pull-up, 44 uA at rest at tt.
     - power row at tt
   * - H2
     - Run naively at five corners, the modes and the discriminator add about 37 minutes of CI.
     - moderate
     - One deck a corner for all modes, step caps where nothing moves, the 100 ns tail in
       mismatch at tt alone.
     - the CI time in doc/benches.rst
   * - H3
     - A hit of exactly 25 ns can fall between two samples of the 40 MHz clock.
     - minor
     - Belongs to the discriminator, not built yet.
     - none yet

Review of the fast preamplifier and the mode circuits
-----------------------------------------------------

The class-AB follower on Cpz, the wider Mf and Mpz units and the shaper's mode switching were
reviewed once built, from their schematics and notes and with runs of the project's benches and
small decks of the reviewer's own on the schematic, by a reviewer who had no part in them. Each fault below was shown with a
failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 22 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - P1
     - The follower's output ``pref`` rises in 12.5 to 18.7 ns (10 to 90%) at ss_cold and 15 ns at
       tt for 10 fC, while ``pre`` rises in 3.1 to 3.8 ns. The quasi-floating gate moves only 20 to
       25 mV, so the pull-up goes from 36 to 50 uA on a 63 fC electron edge, far from class AB. The
       rise depends on amplitude and polarity (14.0 against 18.7 ns at 63 fC, 25 ns mode). The rise
       rows read ``pre`` and do not see it.
     - serious
     - None yet. The class-AB path needs gain (a smaller or mirrored MSD, or the pull-up's gate
       driven from a copy of MSF's drain current), with the headroom at 1.08 V checked again.
     - none yet; a rise figure on ``pref`` is to be added to the pulse bench
   * - P2
     - The follower's gain is 0.988 (holes) and 0.980 (electrons) at ss_cold, 63 fC, against the
       0.99 asked, and the 75 ns tail keeps a residue of the pulse's own sign, 0.70 and 0.87% of
       the peak.
     - moderate
     - None yet. The undershoot and recovery rows hold; the gain is to be raised with P1's rework.
     - tail rows, tail100 rows in the mismatch samples
   * - P3
     - At ss_cold the 25 and 50 ns modes find no operating point by gmin or source stepping, and
       ngspice's transient fallback stopped after 10 us with the output 150 to 190 mV off and
       drifting, so the modes bench gave no figure. After the shaper was centred again the pulse
       bench did the same in the 75 ns mode.
     - moderate
     - The transient fallback now runs 40 us (``optran`` in signoff/addqfe.toml), after which the
       output rests within a few mV of the figures of a converged run. The reason that stepping
       fails is not found yet.
     - modes and pulse benches at ss_cold
   * - P4
     - The 25 ns mode is not linear at full scale: at ss_cold 63 fC of holes gives 9.46 mV/fC
       (-11.6% from 10 fC) and of electrons 11.63 mV/fC (+6.4%), with ``sh`` swinging to 0.128 and
       0.997 V.
     - moderate
     - None yet. No row asks for linearity in the short modes.
     - none yet
   * - P5
     - The integrator's mode switches meet the 1% rule at rest (0.50 to 0.65%) but MS25 reaches
       about 1.1% with ``sum`` at 0.485 V, its level at the peak of 63 fC of electrons at ss_cold.
     - moderate
     - None yet. Wider switches or less swing on ``sum``.
     - mode peaking rows at ss_cold
   * - P6
     - A change of mode fires the output: 75 to 25 ns swings -111 to +291 mV and 25 to 100 ns
       reaches +831 mV at ss_cold, because an off C1 segment rests near vss against 0.456 V on
       ``node_a``. It settles within 0.3 us, so the mode-change row holds.
     - minor
     - None. A discriminator must ignore the first microsecond after a change of mode.
     - modechange bench
   * - P7
     - The dip of the opposite sign before a 63 fC pulse (G5) grows to 4.7 and 6.8 mV in the
       25 ns mode at ss_cold.
     - minor
     - Belongs to the discriminator's rows.
     - none yet
