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
     - gain, peaking time (1% of the peak to the peak), resting offset
     - 39 s
   * - noise
     - .noise of outp - outn from 1 kHz to 1 GHz and a 1 fC pulse for the gain, at 10 and 30 pF
     - ENC, the output rms over the peak of one electron
     - 53 s
   * - tail
     - 63 fC of each polarity, 5 us each, also in 8 mismatch samples
     - undershoot, recovery to 5% of the peak, resting offset
     - 49 s
   * - train
     - five 63 fC pulses at 400 kHz (2.5 us apart), electrons then holes, 12 us each, each
       polarity from rest
     - largest change of a peak from the first peak, in percent of the first, over pulses 2 to 5
       and both polarities; largest move of the baseline ahead of a pulse. Peaks are measured from
       the level at rest, as a discriminator with a fixed threshold sees them
     - 100 s
   * - linearity
     - 2, 5, 10, 20, 40 and 63 fC of each polarity, 1.2 us apart
     - largest deviation from the least-squares line over its value at 63 fC, resting offset
     - 137 s
   * - tpcharge
     - the injector driving the preamplifier, codes 0, 1, 2, 8, 16, 31, 32, 40, 48, 62 and 63 of
       each polarity in 1.2 us slots, also in 8 mismatch samples; the charge is Cinj times the
       step across it
     - largest residual of a gain and offset fit
     - 152 s
   * - power
     - 1.2 us with the injector idle
     - mean supply and bias power
     - 7 s
   * - stability
     - loop gains by Middlebrook's voltage and current injection, one loop at a time, in copies
       of the cells opened in place (tools/loopbreak.py)
     - phase margins of the preamplifier, integrator, biquad and the buffer's two loops
     - 51 s
   * - startup
     - vdd and the bias currents ramped from 0 in 1 us, 25 us
     - time after 90% of vdd until pre, outp and outn stay within 5 mV of their final values
     - 28 s
   * - function
     - the sequencer in Icarus through d_cosim, code 40 electrons then holes, 10.3 us
     - largest deviation of the peak from 400 mV
     - 395 s

The costs are wall-clock seconds of one single-threaded ngspice run in the sign-off run of
commit ae71553, eight runs sharing eight cores. The whole sign-off took 29 minutes, 22 of them
waiting on the stability bench at ss_cold, whose operating point the sparse solver did not find.
With the KLU solver that bench takes about 2 minutes at ss_cold, so a sign-off takes about 10
minutes, bounded by the function bench. The train bench came later, and its cost is from one
``signoff sim`` run at tt beside one other ngspice run.
