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
     - 69 s
   * - noise
     - .noise of outp - outn from 1 kHz to 1 GHz and a 1 fC pulse for the gain, at 10 and 30 pF
     - ENC, the output rms over the peak of one electron; change of the gain (in percent of the
       10 pF gain) and of the peaking time from 10 to 30 pF, as magnitudes and signed
     - 84 s
   * - enc_cdet
     - .noise and a 1 fC pulse as in the noise bench, at one detector capacitance a run (``make
       enc-curve``, sweeps/enc.toml, outside CI, at 5 to 40 pF)
     - ENC at that capacitance, for the datasheet's curve
     - 90 s (make enc-curve of commit 71a5b70, beside two other runs)
   * - tail
     - 63 fC of each polarity, 5 us each, also in 8 mismatch samples
     - undershoot, recovery to 5% of the peak, resting offset
     - 68 s
   * - train
     - five 63 fC pulses at 400 kHz (2.5 us apart), electrons then holes, 12 us each, each
       polarity from rest
     - largest change of a peak from the first peak, in percent of the first, over pulses 2 to 5
       and both polarities; largest move of the baseline ahead of a pulse. Peaks are measured from
       the level at rest, as a discriminator with a fixed threshold sees them
     - 130 s
   * - linearity
     - 2, 5, 10, 20, 40 and 63 fC of each polarity, 1.2 us apart
     - largest deviation from the least-squares line over its value at 63 fC, resting offset
     - 171 s
   * - tpcharge
     - the injector driving the drawn core alone (the shaper's input stood in for by 2 pF), codes
       0, 1, 8, 16, 31, 32, 48 and 63, one transient for each code with a hole pulse and then an
       electron pulse from the operating point, each with the sequencer's 3 us precharge, also in
       8 mismatch samples; the charge is Cinj times the step across it
     - largest residual of a gain and offset fit
     - 193 s
   * - power
     - 1.2 us with the injector idle
     - mean supply and bias power
     - 13 s
   * - stability
     - loop gains by Middlebrook's voltage and current injection, one loop at a time, in copies
       of the schematic cells opened in place (tools/loopbreak.py)
     - phase margins of the preamplifier, integrator, biquad, the shaper's reference copy and
       the buffer's two loops
     - 54 s
   * - core_loop
     - AC current into the input of the drawn core, in the channel with 10 pF at the input; the
       transimpedance to pre is -1/(s Cf + Gf) T/(1+T), with Cf and Gf fitted from 200 to 500 kHz
       where T is high (addqfe/closedloop.py); configuration addqfe_core
     - the preamplifier's phase margin on the extracted core
     - 10 s
   * - startup
     - vdd and the bias currents ramped from 0 in 1 us, then 10 fC of electrons at 23 us and of
       holes at 24.5 us, 26 us in all
     - time after 90% of vdd until pre, outp and outn stay within 5 mV of their values before the
       first test charge; given only if both test charges show a gain of 8.5 to 11.5 mV/fC
     - 56 s
   * - model
     - a command bench (``python3 -m addqfe.model``): DC and AC runs of the channel testbench
       fit the model's parameters at the corner, then the model and the transistor channel take
       10 fC and 63 fC of each polarity (doc/model.rst)
     - the model's gain and peaking time, its largest peak error against the transistors at
       10 fC and at 63 fC
     - 177 s
   * - function
     - the sequencer in Icarus through d_cosim, code 40 electrons then holes, 13.5 us, past both
       releases; its 40 MHz clock comes from a digital oscillator (d_osc) and the tester pins from
       analog sources through 1 kOhm
     - largest deviation of the peak from 400 mV; precharge and hold of each sequence in clock
       cycles, from the analog pre and fire edges over the clock period in the VCD record of the
       digital nodes; largest output more than 1 us from a step, over the smaller test pulse
     - 159 s

The sequencer's own benches, ``logic`` (testbench and reset test in Icarus) and ``flow`` (the
stock OpenROAD flow), are command benches described in doc/logic.rst.

The costs are wall-clock seconds of one single-threaded run at tt in the CI run of commit 6478332
on a clean clone, with the core extracted and up to eight runs sharing eight cores, taken from the
times of each run's files. The sign-off of signoff/addqfe.toml took 19 minutes for its rows and 7
more for its faults, and the core's configuration under a minute. The enc_cdet figure is from its
own run. The linearity bench runs at a 1 ns maximum step. At ff_hot its figure was 1.355% there,
1.272% at 0.5 ns and 1.275% at 0.2 ns (``signoff sim`` on the circuits of commit 6478332), so the step adds less
than 0.1 point to a limit of 3%.

The core_loop figure rests on the closed-loop relation alone, so it was compared with the
Middlebrook figure of the stability bench on the same schematic: 104.9 against 106.6 deg at tt,
100.5 against 101.6 deg at ff_cold and 109.9 against 111.9 deg at ss_hot (``signoff sim
signoff/addqfe_core.toml core_loop --schematic`` and the stability bench of the sign-off run of
commit 48ad344), within 2.1 deg everywhere. On the extracted core it gives 99.5 deg (ff_cold) to
108.4 deg (ss_hot).
