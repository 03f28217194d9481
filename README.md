# addqfe

addqfe is one charge-readout channel for gas-detector strip readout chips in IHP SG13G2, on sg13_lv
devices from one supply of 1.08 to 1.32 V and from -40 to 85 C. A folded-cascode charge
preamplifier with a continuous MOS feedback transistor integrates the strip current. A pole-zero
network built on a scaled copy of that transistor turns the preamplifier's decay into a clean
impulse for a third-order shaper, and a single-ended-to-differential buffer delivers a
semi-Gaussian pulse at 10 mV/fC to a discriminator. Two static pins select a peaking time of 25,
50, 75 or 100 ns. The 75 ns mode is the default and carries every row of the specification. A test-pulse generator, timed by a small
sequencer against the 40 MHz clock, injects a programmed charge of either polarity so that a
production tester can screen every channel.

```
                 vg_fb ────────────┐              vin_ref ──────────┐
                  │                │                │               │
 strip ──in──┬─[ preamp ]──pre/pref──[ pz ]──sum──[ integrator ─ biquad ]──sh──[ buffer ]──outp/outn──▶ discriminator
 (10 pF)     │                                       shaper  ▲ tp1 tp0  vmid ─┘
             └─inj──[ tpgen ]◀── code pol pre fire sel ◀──[ tpseq ]◀── strobe code pol clk  (tester pins)
```

The feedback transistor Mf and the pole-zero transistor Mpz (eight times wider, same length, same
gate) see the same gate, source and drain voltages, because the integrator's virtual ground is
held at the preamplifier's input voltage. Mpz then carries exactly eight times Mf's current at
every instant, in the nonlinear range too, so the cancellation follows supply, temperature and
signal size. The preamplifier makes vin_ref, a scaled copy of itself in unity feedback whose
input device sees M1's drain voltage through a cascode, and sets Mf's gate from a diode-connected
copy of Mf carrying I_fb with its source on vin_ref. The integrator's input is a pseudo-differential
pair of long devices whose second gate is a filtered vin_ref, so that `sum` follows `in` within
2 mV at every corner whatever the preamplifier's unit density is. A power-on pulse in each of the
preamplifier and the shaper holds Mf fully on and shorts the slow reference filters for the first
few microseconds; a clamp on each pulse's RC node empties its capacitor when the supply falls, so
that a return after a short power-down gets nearly the whole pulse again.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit d9151dc with an empty
HOME and no PYTHON_EXE, which took 60 minutes on eight cores (37 in the rows of
`signoff/addqfe.toml` and 21 in its faults, against the 30 minutes that CI aims at, see
doc/benches.rst) and ends with `signoff run` on both configurations. The core (preamplifier and
pole-zero network) is its drawn layout, extracted with capacitance, and the shaper, buffer and
test-pulse generator are schematic netlists with junction areas. Every row is run at the five
corners of the specification and, where a row asks for it, in 8 fixed-seed mismatch samples at tt.

| row | limit | tt | worst over corners (where) |
|---|---|---|---|
| gain, holes / electrons | 8.5 to 11.5 mV/fC | 9.80 / 9.83 | 8.67 (ss_hot), 11.17 (ff_cold) |
| peaking time (1% of the peak to the peak), holes / electrons | 56.25 to 93.75 ns | 73.4 / 73.1 | 58.1 (ff_cold), 90.9 (ss_hot) |
| ENC at 10 pF | at most 900 e rms | 734 | 858 (ss_hot) |
| ENC at 30 pF (stretch) | at most 2,500 e rms | 1,247 | 1,453 (ff_hot) |
| undershoot after 63 fC | at most 2% | 0 | 0 at every corner and in every mismatch sample |
| recovery to 5% after 63 fC | at most 3 us | 0.29 | 0.36 us (ss_hot), 0.29 us (mismatch) |
| linearity, 2 to 63 fC | at most 3% | 0.22 | 1.22% (ff_hot); 1.97% at the crossing ff_hot_low (doc/crossings.rst) |
| test-pulse charge residual | at most 0.5 fC | 0.029 | 0.134 fC (ff_hot), 0.049 fC (mismatch) |
| power, injector idle | at most 2 mW at tt | 1.70 | |
| start-up from a discharged supply, until pre, outp and outn each stay within 5 mV of their values 22 us after the ramp, with test charges of both polarities after it | at most 20 us | 6.7 | 13.5 us (ss_cold) |
| start-up after a 5 us power-down from a settled start, the same band 22 us after the supply returns (project row; signoff sim of the startup bench on commit 81c435e) | at most 20 us | 5.2 | 12.4 us (ss_cold) |
| pulse train, five 63 fC at 400 kHz, change of a peak from the first | at most 2% | 0.22 | 0.42% (ss_cold) |
| function, code 40 through sequencer and channel | 15% at tt, 25% at every corner | 4.5 | 15.9% (ff_hot) |
| precharge and hold of each sequence, from the analog edges | 119.5 to 120.5 cycles | 120 | 119.97 (tt), 120.04 (ss_hot) |
| largest output outside the test pulses | at most 2% of the test pulse | 0.56 | 0.79% (ff_hot) |
| preamplifier phase margin, schematic (Middlebrook) | at least 55 deg | 75.7 | 75.5 deg (ff_cold) |
| integrator, biquad and buffer phase margins | at least 45 deg | 63.1, 54.2, 64.4 | 57.5 (ff_hot), 49.8, 62.3 deg (ff_cold) |
| buffer common-mode phase margin | at least 45 deg | 57.6 | 56.5 deg (ss_hot); 51.3 at the crossing ss_bcs_hot |
| shaper reference copy phase margin | at least 45 deg | 74.7 | 65.3 deg (ff_hot) |
| resting offset, corners and 8 mismatch samples | within 30 mV (mismatch) | 1.6 | 10.1 mV (ss_cold), -7.1 to 9.9 mV (mismatch) |
| preamplifier rise of `pre`, 10 to 90%, holes / electrons | at most 5 ns | 3.96 / 4.01 | 4.96 ns (ff_hot) |
| gain change from 10 to 30 pF (project row at tt) | at most 3% | 3.10, unmet | 4.95% (ff_hot, signoff sim of the noise bench at the corners) |
| peaking change from 10 to 30 pF (project row at tt) | at most 3 ns | 2.62 | 4.62 ns (ff_hot, the same sim) |
| model against transistors, peak at 10 fC (signoff sim of the model bench on commit 9ad0fd8) | at most 3% | 0.40 | 0.83% (ff_hot), no value at ss_cold |
| model against transistors, peak at 63 fC (project row; the same runs) | at most 3% | 1.77 | 5.49% (ff_hot), unmet |
| sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | |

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

Every mode below is a set of project rows at every corner, from the modes, stability and
modetrain benches of the same run. A mode change from 75 to 25 ns and on to 100 ns settles within
0.38 us at tt and 0.40 us at worst (ss_hot), and the 10 fC pulse after each change gives 9.91 and
9.94 mV/fC at tt, 8.46 mV/fC at worst (ss_cold, in the 25 ns mode). Ten 20 fC pulses at 1 MHz in
the 25 ns mode change by 0.38% at tt, which is also the worst corner.

| mode | figure | limit | tt | worst over corners (where) |
|---|---|---|---|---|
| 25 ns | gain, holes / electrons | 8.5 to 11.5 mV/fC | 9.76 / 9.94 | 8.31 (ss_cold), 11.53 (ff_cold), unmet |
| 25 ns | peaking time (1% of the peak to the peak) | 18.75 to 31.25 ns | 24.5 / 24.6 | 18.3 (ff_cold), 32.0 (ss_hot), unmet |
| 25 ns | ENC at 10 pF | at most 1,300 e | 961 | 1,141 (ff_hot) |
| 25 ns | undershoot, recovery after 63 fC | 2%, 3 us | 0, 0.12 | 10.5% (ff_hot), unmet; 0.15 us (ss_hot) |
| 25 ns | integrator, biquad phase margins | at least 45 deg | 48.1, 83.1 | 37.1 (ff_hot), unmet; 71.6 (ff_hot) |
| 50 ns | gain, holes / electrons | 8.5 to 11.5 mV/fC | 9.80 / 9.87 | 8.67 (ss_hot), 11.22 (ff_hot) |
| 50 ns | peaking time (1% of the peak to the peak) | 37.5 to 62.5 ns | 48.2 / 48.0 | 37.9 (ff_cold), 60.5 (ss_hot) |
| 50 ns | ENC at 10 pF | at most 1,000 e | 787 | 919 (ss_hot) |
| 50 ns | undershoot, recovery after 63 fC | 2%, 3 us | 0, 0.20 | 0, 0.26 us (ss_hot) |
| 50 ns | integrator, biquad phase margins | at least 45 deg | 60.0, 65.4 | 51.4 (ff_hot), 59.9 (ff_cold) |
| 100 ns | gain, holes / electrons | 8.5 to 11.5 mV/fC | 9.83 / 9.83 | 8.69 (ss_hot), 11.16 (ff_cold) |
| 100 ns | peaking time (1% of the peak to the peak) | 75 to 125 ns | 98.3 / 98.1 | 77.9 (ff_cold), 121.6 (ss_hot) |
| 100 ns | ENC at 10 pF | at most 900 e | 708 | 826 (ss_hot) |
| 100 ns | undershoot, recovery after 63 fC | 2%, 3 us | 0, 0.37 | 0, 0.47 us (ss_hot); 0 and 0.38 us in 8 mismatch samples at 10 and 63 fC |
| 100 ns | integrator, biquad phase margins | at least 45 deg | 64.6, 50.3 | 60.1, 46.5 (ff_cold) |
| every mode | five 63 fC at 400 kHz, change of a peak | at most 2% | 0.23 to 0.29 | 0.29% (100 ns, tt) |
| every mode | resting offset | within 30 mV | 1.3 to 1.7 | 11.5 mV (25 ns, ss_cold) |

In that run `signoff/addqfe.toml` ended SIGNOFF OPEN, with every failure listed in
`signoff/pending` with its best figure and reason: the rows marked unmet, the model's rows at
ss_cold (its feedback-law fit ends there with an error of 0.598 against its own 0.05), the
mode-change gain at ss_cold, and the faults
shaper_reference_wrong_net (at ss_hot the faulty channel drifts out of the pulse record, so the row
gives no value rather than a fail) and buffer_feedback_one_unit (its model row has no value at
ss_cold without the fault). The 25 ns mode's gain and peaking time spread over the corners more
than their windows allow, its integrator rings at ff_hot, and the 10 to 30 pF gain change is 3.1%
against 3%. The drawn core alone (`signoff/addqfe_core.toml`, DRC, LVS, extraction, the
extracted loop's phase margin and the layout fault) ends SIGNOFF PASS.

The gain margin is 2.0% at ss_hot and 2.9% at ff_cold, and the peaking margin 3.1% at ss_hot and
3.3% at ff_cold. At ss_cold several channel benches reach their
operating points only through ngspice's transient fallback, which runs 40 us (200 us in the
function bench; design review P3). The datasheet (doc/datasheet.rst) gives the specification's
figures with the tester procedure and its window; its mode table is the one above.

The core is 90.2 um wide and 319.4 um high (doc/layout.rst):

![drawn core](doc/addqfe_core_layout.png)

The two plots below are from the CI run of commit 6478332 (extracted core of the slower
preamplifier, schematic shaper, buffer and injector), drawn from its records by `make plots`
(tools/plot_pulses.py); they have not been redrawn for the fast preamplifier.

![10 fC pulses](doc/pulse_10fc.png)

![63 fC tails](doc/tail_63fc.png)

## Blocks

| cell | source | ports |
|---|---|---|
| addqfe_preamp | xschem/addqfe_preamp.sch | in pre pref vg_fb vin_ref ib_pre ib_fb vdd vss |
| addqfe_pz | xschem/addqfe_pz.sch | pre pref sum vg_fb vss |
| addqfe_shaper | xschem/addqfe_shaper.sch | sum sh vin_ref vmid tp1 tp0 ib_sh vdd vss |
| addqfe_buffer | xschem/addqfe_buffer.sch | sh vmid outp outn ib_buf vdd vss |
| addqfe_tpgen | xschem/addqfe_tpgen.sch | inj code5 code4 code3 code2 code1 code0 pol pre fire sel ib_cal vdd vss |
| addqfe_core | spice/addqfe_core.spice | in sum vg_fb vin_ref ib_pre ib_fb vdd vss |
| addqfe_channel | spice/addqfe_channel.spice | in outp outn code5 code4 code3 code2 code1 code0 pol pre fire sel tp1 tp0 ib_pre ib_fb ib_sh ib_buf ib_cal vdd vss |
| addqfe_tpseq | rtl/addqfe_tpseq.sv | clk rst_n strobe code_in[5:0] pol_in, code[5:0] pol pre fire sel busy |
| addqfe_channel (model) | model/addqfe_channel.va, doc/model.rst | in outp outn vdd vss |

The 6-bit code of the test-pulse generator is carried as six scalar ports, code5 (most
significant) to code0, because SPICE node names carry no bus. Electrons from the strip (current out
of `in`) drive `outp` above `outn`. pol = 1 injects electrons and pol = 0 holes.

The peaking time is set by tp1 and tp0, static CMOS levels from the chip's configuration register
(the benches drive them through the tester's 1 kOhm). After a change of mode the output returns to
its rest within about 0.4 us, with an excursion of up to about 0.8 V on the way, so a discriminator
must ignore the first microsecond after a change.

| tp1 tp0 | peaking time | window | ENC at 10 pF, at most |
|---|---|---|---|
| 0 0 | 25 ns | 18.75 to 31.25 ns | 1,300 e |
| 0 1 | 50 ns | 37.5 to 62.5 ns | 1,000 e |
| 1 0 | 75 ns (default) | 56.25 to 93.75 ns | 900 e (specification) |
| 1 1 | 100 ns | 75 to 125 ns | 900 e |

The preamplifier drives the pole-zero network's capacitors Cpz from `pref`, the output of a
class-AB PMOS source follower with its well on its source, while Mpz stays on `pre`. The output
then carries little more than Mf, Mpz and the follower's gate, so the gain and peaking time hardly
depend on the detector's capacitance.

Bias currents enter from outside, each from a source tied to vdd into its pin:

| pin | current | into |
|---|---|---|
| ib_pre | 4 uA | diode of the preamplifier's bias mirrors |
| ib_fb | 1.5 uA | mirror that sets I_fb, about 45 nA, in the gate-bias copy of Mf |
| ib_sh | 3.5 uA | diode of the shaper's bias mirrors |
| ib_buf | 10 uA | diode of the buffer's bias mirrors |
| ib_cal | 10 uA | top of the test-pulse generator's 64-unit rppd string (5 mV a unit), with no mirror |

## Test-pulse sequence

The sequencer synchronises `strobe` with two flip-flops and latches `code` and `pol` on its rising
edge. It raises `sel` with the latches, `pre` one cycle later, and `fire` after 120 cycles (3 us)
of precharge. After another 120 cycles `sel`, `pre` and `fire` fall together. `busy` is high from
the synchronised strobe to the release.

The injector has one branch for each polarity, each with its own 2 pF C_code and Cinj. Only the
branch that `pol` selects acts, and the plate of its Cinj moves once, at `fire`:

| sel | pre | fire | C_code of the selected branch | plate of its Cinj |
|---|---|---|---|---|
| 0 | x | x | on the plate, relaxing to the idle level | idle (vss for holes, tap 63 for electrons) |
| 1 | 0 | 0 | floating | floating at the idle level |
| 1 | 1 | 0 | on tap(code), or tap(63 - code) for electrons | floating at the idle level |
| 1 | x | 1 | on the plate | stepped by code x 5 mV x 0.89, then relaxing |

Plate and C_code return to the idle level through about 7 MOhm with a time constant of 12 to
31 us over the corners, which shows at the output as a tail of about 1% of the test pulse. The
sequencer therefore refuses a strobe of the polarity that fired last for 7,400 cycles (185 us)
after its release, and keeps `busy` high meanwhile, while a strobe of the other polarity is
taken at once. During the lockout `busy` follows `pol_in`, high while it selects the polarity
that is relaxing. While the plate floats, its switch is a T whose middle node is held at the idle
level, so the plate does not leak however long the precharge lasts. After power-up the electron
branch reaches its idle level through the same resistor, so the first electron test pulse must
wait about 200 us.

## Using it

Two commands do all the set-up on a fresh machine. Each builds what it needs (a Python virtual
environment in `.venv`, the xschem netlists, the sequencer for Icarus, the loop-gain copies):

```
make tt      # the channel's benches at the typical corner, printing their figures
make test    # the measurement scripts' tests
```

`make logic` runs the sequencer's testbench and reset test in Icarus, and `make flow` takes it
through the stock OpenROAD flow (doc/logic.rst). `make signoff` runs the whole sign-off, and
`.ci/run` is what CI runs. `make crossings` runs the pulse, stability, startup, tpcharge and linearity benches
at the six crossings of the supply, temperature and process ranges from `sweeps/crossings.toml`,
outside CI, and doc/crossings.rst records its last run.
`make layout` draws the core (preamplifier and pole-zero network) into
`build/layout/addqfe_core.gds`, which `signoff/addqfe_core.toml` judges; doc/layout.rst describes
it. The datasheet is doc/datasheet.rst. After a sign-off run, `make datasheet-plots` draws its
plots from that run's records and `make tester-window` prints the production tester's window
(`addqfe/tester.py`), from that run and from the crossings when `build/crossings` holds them.
`make enc-curve` runs the ENC at 5 to 40 pF at tt for the datasheet's curve, outside CI. The
tools are those of the machine: ngspice 45, xschem, Icarus Verilog with ngspice's d_cosim,
OpenVAF, Magic, Python 3 (whose `.venv` gets numpy, scipy and KLayout's `klayout` package from PyPI), yosys and OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`.

The project needs the sign-off command `signoff`, which simulates every bench at the five corners
of `signoff/addqfe.limits.toml` and with fixed-seed mismatch, and holds each figure to the
specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is listed in `signoff/pending` with its reason and best figure.

The leaf schematics were first drawn from device lists by short scripts that are not kept. The
`.sch` files are the sources and are edited in xschem or as text. Devices are joined by net labels
rather than wires, and each carries a note with the reason for its size.

## Planted faults

Each fault is a patch under `tests/faults/` that sign-off applies to a copy of the project, and
each must turn a passing row or check into a failing one.

| fault | patch | slip | caught by |
|---|---|---|---|
| shaper_reference_wrong_net | shaper_reference_wrong_net.patch | the shaper's reference taken from vg_fb, the core port beside vin_ref | gain_positive (pulse bench); not caught in the CI run of ac23a1f, listed in signoff/pending |
| buffer_feedback_one_unit | buffer_feedback_one_unit.patch | the buffer's feedback resistor on the sh side drawn from one rppd unit instead of two | model_gain_positive (model bench); listed in signoff/pending while that row has no value at ss_cold |
| tpseq_precharge_short | tpseq_precharge_short.patch | the precharge counter loaded one cycle short | logic_bench (sequencer testbench) |
| mode_25_on_wrong_bit | mode_25_on_wrong_bit.patch | the switch of the 25 ns integrator branch driven by tp1_b instead of the decoded m25, so that it is also on in the 50 ns mode | mode_gain_pos_50 (modes bench) |
| layout fault of addqfe_core | layout_cpz_open.patch | no Cpz unit reaches its driven net in the drawn core | LVS of signoff/addqfe_core.toml |

## Files

| folder | content |
|---|---|
| xschem | leaf cells |
| spice | hand-written levels above the leaves |
| rtl | test-pulse sequencer |
| model | Verilog-A model of the channel |
| flow | the sequencer's configuration and constraints for the stock OpenROAD flow, and its timing script |
| benches | ngspice testbenches and their fixture |
| addqfe | measurement scripts run after each bench (`python3 -m addqfe.post BENCH`) |
| tests | pytest cases of the measurement scripts and tools, the sequencer's testbench and reset test (tests/logic), planted faults |
| tools | loop-opening netlist copies for the stability bench, the GDS layer fix, README and layout plots |
| signoff | sign-off configuration, the locked limits and the pending list |
| sweeps | configurations of the crossing sweep and the ENC curve, run by hand |
| doc | datasheet, design review, design notes, benches and their cost, the core layout, the crossings, the model, the sequencer's logic and flow, plots |
| layout | Magic Tcl script of the drawn core |
