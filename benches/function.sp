addqfe function: code 40 of each polarity through sequencer, injector and channel

.include ../spice/addqfe_channel.spice
.include fixture.spice

vdd vdd 0 {vdd}
xch in outp outn code5 code4 code3 code2 code1 code0 pol pre fire sel tp1 tp0 ib_pre ib_fb ib_sh ib_buf ib_cal vdd 0 addqfe_channel
xmode tp1 tp0 vdd 0 addqfe_mode75
xbias ib_pre ib_fb ib_sh ib_buf ib_cal vdd 0 addqfe_bias
xload outp outn 0 addqfe_discriminator
cdet in 0 10p

* 40 MHz clock, straight into the sequencer
* the clock reaches no analog block, so it is made in the digital domain; an analog clock source
* took nine times the time points, all spent on edges that only the adc_bridge saw
vclk_cntl clk_cntl 0 0
aclk clk_cntl d_clk clock_40mhz
.model clock_40mhz d_osc(cntl_array=[0 1] freq_array=[40e6 40e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)

* tester pins, each through its driver's resistance and the pin load
vrst rst_src 0 pwl(0 0 50n 0 51n {vdd})
* electrons (pol 1) at the first strobe, holes at the second
vstrobe strobe_src 0 pwl(0 0 200n 0 202n {vdd} 400n {vdd} 402n 0 6600n 0 6602n {vdd} 6800n {vdd} 6802n 0)
vpol pol_src 0 pwl(0 {vdd} 6000n {vdd} 6002n 0)
* code 40 = 101000
vcode_hi code_hi_src 0 {vdd}
rrst rst_src rst 1k
rstrobe strobe_src strobe 1k
rpol pol_src pol_in 1k
rcode code_hi_src code_hi 1k
rcode_lo code_lo 0 1k
crst rst 0 50f
cstrobe strobe 0 50f
cpol pol_in 0 50f
ccode code_hi 0 50f

* sequencer in Icarus; bridges with the edges of a small standard cell
* one threshold at mid-supply: between two thresholds the bridge gives an unknown state, which
* the sequencer counts as a second clock edge
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model tpseq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/addqfe_tpseq.vvp"]
aadc [rst strobe code_hi code_lo code_hi code_lo code_lo code_lo pol_in]
+ [d_rst d_strobe d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_pol_in] to_logic
aseq [d_clk d_rst d_strobe d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_pol_in]
+ [q5 q4 q3 q2 q1 q0 q_pol q_pre q_fire q_sel q_busy] tpseq
adac [q5 q4 q3 q2 q1 q0 q_pol q_pre q_fire q_sel q_busy]
+ [s5 s4 s3 s2 s1 s0 s_pol s_pre s_fire s_sel busy] to_analog

* sequencer outputs reach the injector through the output resistance of its drivers
r5 s5 code5 500
r4 s4 code4 500
r3 s3 code3 500
r2 s2 code2 500
r1 s1 code1 500
r0 s0 code0 500
rp s_pol pol 500
rpre s_pre pre 500
rf s_fire fire 500
rs s_sel sel 500
rbusy busy 0 1meg

.options method=gear reltol=1e-4

* the buffer and vmid start mid-rail, without which the operating point at ss_cold is not found
.nodeset v(xch.vmid)={vdd/2} v(xch.sh)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
* where stepping fails (ss, -40 C) the operating point comes from the transient fallback, and the
* injector's electron branch relaxes through about 7 MOhm (up to 31 us), so the fallback runs
* 200 us here; after 40 us the first electron pulse came out 25% low
optran 1 1 1 100n 200u 0
save v(outp) v(outn) v(fire) v(pre) v(pol) v(vdd)
set wr_singlescale
set wr_vecnames
* a 5 ns cap stopped the run at ss_hot with a time reversal in the Icarus shim, which 1 ns avoids
tran 1n 13.5u 0 1n
eprvcd d_clk q_pre q_fire > function.vcd
linearize
let vdiff = v(outp) - v(outn)
let fire = v(fire)
let pre = v(pre)
let pol = v(pol)
let vdd = v(vdd)
wrdata function.txt vdiff fire pre pol vdd
.endc
.end
