Design review
=============

The plan was reviewed before design work by reviewers who had the requirements and the plan only.
They worked concrete cases through it at the worst corner (headroom, range, stability and start-up
with real loads, the test-pulse sequence, the CPU time of the longest run), recomputed its budgets,
and reported only faults with a failing case. Each fault below was fixed in the plan before the
first circuit was drawn, and each fix has a run in CI that would show it failing again.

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
