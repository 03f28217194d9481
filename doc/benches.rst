Benches
=======

Every bench is a plain ngspice deck in ``benches/`` on the whole channel, with the 10 pF strip as a
capacitor, a triangular current pulse of 2 ns base, the discriminator load (1 pF cap_cmim on each
output and a 40 kOhm rppd across them) and the bias currents from bench sources
(``benches/fixture.spice``). The sign-off command supplies the corner models, temperature and
supply. Waveforms go to small text records in the run folder, and ``python3 -m addqfe.post BENCH``
turns them into figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
     - Cost at tt
   * - pulse
     - 10 fC of each polarity, 1 us each
     - gain, peaking time (1% of the peak to the peak), resting offset, rise of ``pre`` from 10 to
       90% of its peak (xtb.xch.xcore.pre, labelled in the drawn core too)
     - 58 s
   * - noise
     - .noise of outp - outn from 1 kHz to 1 GHz and a 1 fC pulse for the gain, at 10 and 30 pF
     - ENC, the output rms over the peak of one electron; change of the gain (in percent of the
       10 pF gain) and of the peaking time from 10 to 30 pF, as magnitudes and signed
     - 76 s
   * - enc_cdet
     - .noise and a 1 fC pulse as in the noise bench, at one detector capacitance a run (``make
       enc-curve``, sweeps/enc.toml, outside CI, at 5 to 40 pF)
     - ENC at that capacitance, for the datasheet's curve
     - 90 s (make enc-curve of commit 71a5b70, beside two other runs)
   * - tail
     - 63 fC of each polarity, 5 us each, also in 8 mismatch samples
     - undershoot, recovery to 5% of the peak, resting offset
     - 65 s
   * - modes
     - the 25, 50 and 100 ns modes one after another, each with 10 fC of each polarity (0.5, 0.7
       and 1 us), .noise at 10 pF as in the noise bench, and 63 fC of each polarity (3, 3 and 4 us);
       the mode pins are set through the tester's 1 kOhm
     - per mode: gain and peaking time of each polarity, ENC (the 10 fC electron pulse gives the
       gain), the worse undershoot and recovery to 5% at 63 fC, resting offset
     - 303 s
   * - tail100
     - the 100 ns mode alone, 10 fC and 63 fC of each polarity, 4 us each, also in 8 mismatch
       samples
     - the worse undershoot and recovery to 5% at each charge
     - 112 s
   * - train
     - five 63 fC pulses at 400 kHz (2.5 us apart), electrons then holes, 12 us each, each
       polarity from rest
     - largest change of a peak from the first peak, in percent of the first, over pulses 2 to 5
       and both polarities; largest move of the baseline ahead of a pulse. Peaks are measured from
       the level at rest, as a discriminator with a fixed threshold sees them
     - 126 s
   * - modetrain
     - the train bench's trains in the 25, 50 and 100 ns modes, each ending 15 peaking times after
       its last pulse, and in the 25 ns mode ten 20 fC pulses at 1 MHz (20 nA on average) of each
       polarity, each run from rest
     - largest change of a peak from the first, as in the train bench, for each mode
       (``droop_25_pct``, ``droop_50_pct``, ``droop_100_pct``) and for the 1 MHz train
       (``droop_25_1mhz_pct``)
     - 427 s
   * - modechange
     - the channel at rest in the 75 ns mode, the mode pins switched through the tester's 1 kOhm
       with 2 ns edges to 25 ns at 2 us and to 100 ns at 14 us, 10 fC of holes 10 us after the
       first change and of electrons 10 us after the second, 25 us in all
     - time from each change until the output stays within 5 mV of its mean over the 200 ns
       before the change, the slower of both (a run that has not settled by the pulse fails);
       gain of each pulse as a magnitude, printed once a change and each judged
     - 53 s
   * - linearity
     - 2, 5, 10, 20, 40 and 63 fC of each polarity, 1.2 us apart
     - largest deviation from the least-squares line over its value at 63 fC, resting offset
     - 144 s
   * - tpcharge
     - the injector driving the drawn core alone (the shaper's input stood in for by 2 pF), codes
       0, 1, 8, 16, 31, 32, 48 and 63, one transient for each code with a hole pulse and then an
       electron pulse from the operating point, each with the sequencer's 3 us precharge, also in
       8 mismatch samples; the charge is Cinj times the step across it. The step is capped at 20 ns
     - largest residual of a gain and offset fit
     - 120 s
   * - power
     - 1.2 us with the injector idle
     - mean supply and bias power
     - 11 s
   * - stability
     - loop gains by Middlebrook's voltage and current injection, one loop at a time, in copies
       of the schematic cells opened in place (tools/loopbreak.py)
     - phase margins of the preamplifier, integrator, biquad, the shaper's reference copy and
       the buffer's two loops in the 75 ns mode, and of the integrator and biquad in the 25, 50
       and 100 ns modes (names ending in the mode)
     - 95 s
   * - core_loop
     - AC current into the input of the drawn core, in the channel with 10 pF at the input; the
       transimpedance to pre is -1/(s Cf + Gf) T/(1+T), with Cf and Gf fitted from 200 to 500 kHz
       where T is high (addqfe/closedloop.py); configuration addqfe_core
     - the preamplifier's phase margin on the extracted core
     - 19 s
   * - startup
     - vdd and the bias currents ramped from 0 in 1 us, then 10 fC of electrons at 23 us and of
       holes at 24.5 us; the supply and currents then fall in 1 us from 40 us, stay off for 5 us
       and ramp back in 1 us from 46 us, with the same two charges at 69 and 70.5 us, 72 us in all
     - for each ramp, time after 90% of vdd until pre, outp and outn stay within 5 mV of their
       values before its first test charge; given only if both of its test charges show a gain of
       8.5 to 11.5 mV/fC
     - 150 s
   * - model
     - a command bench (``python3 -m addqfe.model``): DC and AC runs of the channel testbench
       fit the model's parameters at the corner, then the model and the transistor channel take
       10 fC and 63 fC of each polarity (doc/model.rst)
     - the model's gain and peaking time, its largest peak error against the transistors at
       10 fC and at 63 fC
     - 190 s
   * - function
     - the sequencer in Icarus through d_cosim, code 40 electrons then holes, 13.5 us, past both
       releases; its 40 MHz clock comes from a digital oscillator (d_osc) and the tester pins from
       analog sources through 1 kOhm. The step is capped at 1 ns, and ngspice's transient fallback
       for the operating point runs 200 us, so that the injector's electron branch settles
     - largest deviation of the peak from 400 mV; precharge and hold of each sequence in clock
       cycles, from the analog pre and fire edges over the clock period in the VCD record of the
       digital nodes; largest output more than 1 us from a step, over the smaller test pulse
     - about 110 s

The sequencer's own benches, ``logic`` (testbench and reset test in Icarus) and ``flow`` (the
stock OpenROAD flow), are command benches described in doc/logic.rst.

The costs are wall-clock seconds of the single-threaded run at tt in the CI run of commit 58ff5d9
on a clean clone, with the core extracted and up to eight runs sharing the eight cores, taken from
the times of each run's files. The tail100, core_loop and model costs are from single runs of
``signoff sim`` with one other run beside them, because in that CI run tail100 ran only in its
mismatch samples and the model bench stopped early (README). The function bench is back at a 1 ns
step cap after a 5 ns cap stopped it at ss_hot with a time reversal in the Icarus shim, and its
cost is that of the earlier runs at 1 ns.

The CI run of d9151dc took 60 minutes on eight cores, 37 of them in the sign-off of
signoff/addqfe.toml's rows and 21 in its faults. The CI run of ac23a1f took 99 minutes, 72 and 25,
on a machine where the same pulse bench at tt took about 2 minutes instead of the 58 s above. The
CI run of 58ff5d9 took 43 minutes, 26.8 of them in the rows and 14.7 in the faults. All are over the 30 minutes that CI aims
at, mostly because of the mode benches: modes (about 300 s a corner) and modetrain (about 430 s a
corner) add about 3,700 s of single-core time at the five corners, and the planted mode fault
repeats the modes bench at every corner. Shorter mode benches (one transient for each mode's
10 fC pulse and 63 fC tail, the trains of the two polarities in one run) are the next step.

The charge bench caps its step at 20 ns, because the precharge and hold stay quiet for 3 us each and
the pulses take the error-controlled step. Its residual moved by less than 0.3% of its limit against
the 5 ns cap (0.02884 and 0.02872 fC at tt, 0.1337 and 0.1336 fC at ff_hot, commit 372dcdd). The
modetrain bench caps its step at a twentieth of the mode's peaking time. The linearity bench runs
at a 1 ns maximum step. At ff_hot its figure was 1.355% there, 1.272% at 0.5 ns and 1.275% at
0.2 ns (``signoff sim`` on the circuits of commit 6478332), so the step adds less than 0.1 point to
a limit of 3%.

The core_loop figure rests on the closed-loop relation alone, so it was compared with the
Middlebrook figure of the stability bench on the same schematic: 104.9 against 106.6 deg at tt,
100.5 against 101.6 deg at ff_cold and 109.9 against 111.9 deg at ss_hot (``signoff sim
signoff/addqfe_core.toml core_loop --schematic`` and the stability bench of the sign-off run of
commit 48ad344), within 2.1 deg everywhere. On the extracted core it gives 99.5 deg (ff_cold) to
108.4 deg (ss_hot).
