# addqfe

addqfe is one charge-readout channel for gas-detector strip readout chips in IHP SG13G2, on sg13_lv
devices from one supply of 1.08 to 1.32 V and from -40 to 85 C. A folded-cascode charge
preamplifier with a continuous MOS feedback transistor integrates the strip current. A pole-zero
network built on a scaled copy of that transistor turns the preamplifier's decay into a clean
impulse for a third-order shaper, and a single-ended-to-differential buffer delivers a 75 ns
semi-Gaussian pulse at 10 mV/fC to a discriminator. A test-pulse generator, timed by a small
sequencer against the 40 MHz clock, injects a programmed charge of either polarity so that a
production tester can screen every channel.

```
                 vg_fb ────────────┐              vin_ref ──────────┐
                  │                │                │               │
 strip ──in──┬─[ preamp ]──pre──[ pz ]──sum──[ integrator ─ biquad ]──sh──[ buffer ]──outp/outn──▶ discriminator
 (10 pF)     │                                        shaper          vmid ─┘
             └─inj──[ tpgen ]◀── code pol pre fire sel ◀──[ tpseq ]◀── strobe code pol clk  (tester pins)
```

The feedback transistor Mf and the pole-zero transistor Mpz (eight times wider, same length, same
gate) see the same gate, source and drain voltages, because the integrator's virtual ground is
held at the preamplifier's input voltage by a replica input stage. Mpz then carries exactly eight
times Mf's current at every instant, in the nonlinear range too, so the cancellation follows
supply, temperature and signal size.

## Results

RESULTS_TABLE

## Blocks

| cell | source | ports |
|---|---|---|
| addqfe_preamp | xschem/addqfe_preamp.sch | in pre vg_fb vin_ref ib_pre ib_fb vdd vss |
| addqfe_pz | xschem/addqfe_pz.sch | pre sum vg_fb vss |
| addqfe_shaper | xschem/addqfe_shaper.sch | sum sh vin_ref vmid ib_sh vdd vss |
| addqfe_buffer | xschem/addqfe_buffer.sch | sh vmid outp outn ib_buf vdd vss |
| addqfe_tpgen | xschem/addqfe_tpgen.sch | inj code5 code4 code3 code2 code1 code0 pol pre fire sel ib_cal vdd vss |
| addqfe_core | spice/addqfe_core.spice | in sum vg_fb vin_ref ib_pre ib_fb vdd vss |
| addqfe_channel | spice/addqfe_channel.spice | in outp outn code5 code4 code3 code2 code1 code0 pol pre fire sel ib_pre ib_fb ib_sh ib_buf ib_cal vdd vss |
| addqfe_tpseq | rtl/addqfe_tpseq.sv | clk rst_n strobe code_in[5:0] pol_in, code[5:0] pol pre fire sel busy |

The 6-bit code of the test-pulse generator is carried as six scalar ports, code5 (most
significant) to code0, because SPICE node names carry no bus. Electrons from the strip (current out
of `in`) drive `outp` above `outn`. pol = 1 injects electrons and pol = 0 holes.

Bias currents enter from outside, each from a source tied to vdd into its pin:

BIAS_TABLE

## Test-pulse sequence

The sequencer synchronises `strobe` with two flip-flops and latches `code` and `pol` on its rising
edge. It raises `sel`, one cycle later `pre`, which drives the transfer node to its start level,
and after 120 cycles (3 us) `fire`, which is the step. After another 120 cycles `sel`, `pre` and
`fire` fall together. `busy` is high from the synchronised strobe to the release. The precharge and
release edges lie 3 us from the step, outside the channel's recovery time.

## Using it

Two commands do all the set-up on a fresh machine. Each builds what it needs (a Python virtual
environment in `.venv`, the xschem netlists, the sequencer for Icarus, the loop-gain copies):

```
make tt      # the channel's benches at the typical corner, printing their figures
make test    # the measurement scripts' tests
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs. The tools are those of
the machine: ngspice 45, xschem, Icarus Verilog with ngspice's d_cosim, Python 3 with numpy and
scipy, and the IHP SG13G2 kit under `$PDK_ROOT`.

The project needs the sign-off command `signoff`, which simulates every bench at the five corners
of `signoff/addqfe.limits.toml` and with fixed-seed mismatch, and holds each figure to the
specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is listed in `signoff/pending` with its reason and best figure.

## Files

| folder | content |
|---|---|
| xschem | leaf cells |
| spice | hand-written levels above the leaves |
| rtl | test-pulse sequencer |
| benches | ngspice testbenches and their fixture |
| addqfe | measurement scripts run after each bench (`python3 -m addqfe.post BENCH`) |
| tests | pytest cases of the measurement scripts and tools |
| tools | loop-opening netlist copies for the stability bench |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review, design notes, bench costs |
