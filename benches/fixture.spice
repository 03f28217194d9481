* channel testbench fixture: bias currents, discriminator load, idle tester pins

.param ipre=4u ifb=1.5u ish=3.5u ibuf=10u ical=10u

* bias currents, each into its pin from vdd
.subckt addqfe_bias ib_pre ib_fb ib_sh ib_buf ib_cal vdd vss
ipre vdd ib_pre {ipre}
ifb vdd ib_fb {ifb}
ish vdd ib_sh {ish}
ibuf vdd ib_buf {ibuf}
ical vdd ib_cal {ical}
.ends addqfe_bias

* the same currents, each in proportion to the supply and full at the bench's vdd, as a bias
* generator's currents follow a supply that ramps or falls
.subckt addqfe_bias_ramp ib_pre ib_fb ib_sh ib_buf ib_cal vdd vss
bpre vdd ib_pre i={ipre}*v(vdd,vss)/{vdd}
bfb vdd ib_fb i={ifb}*v(vdd,vss)/{vdd}
bsh vdd ib_sh i={ish}*v(vdd,vss)/{vdd}
bbuf vdd ib_buf i={ibuf}*v(vdd,vss)/{vdd}
bcal vdd ib_cal i={ical}*v(vdd,vss)/{vdd}
.ends addqfe_bias_ramp

* discriminator input: 1 pF on each side, 40 kOhm across
.subckt addqfe_discriminator outp outn vss
xcp outp vss cap_cmim w=25.82e-6 l=25.82e-6 m=1
xcn outn vss cap_cmim w=25.82e-6 l=25.82e-6 m=1
xr outp outn vss rppd w=1e-6 l=153.5e-6 m=1 b=0
.ends addqfe_discriminator

* test-pulse pins held low through the tester's 1 kOhm
.subckt addqfe_idle code5 code4 code3 code2 code1 code0 pol pre fire sel vss
r5 code5 vss 1k
r4 code4 vss 1k
r3 code3 vss 1k
r2 code2 vss 1k
r1 code1 vss 1k
r0 code0 vss 1k
rpol pol vss 1k
rpre pre vss 1k
rfire fire vss 1k
rsel sel vss 1k
.ends addqfe_idle

* peaking-time mode pins through the tester's 1 kOhm, 10 = 75 ns
.subckt addqfe_mode75 tp1 tp0 vdd vss
r1 tp1 vdd 1k
r0 tp0 vss 1k
.ends addqfe_mode75

* mode pins from the deck's mode_tp1 and mode_tp0 (0 or 1) through the tester's 1 kOhm;
* alterparam and reset change the mode between runs of one deck
.param mode_tp1=1 mode_tp0=0
.subckt addqfe_mode tp1 tp0 vss
vtp1 tp1_level vss {mode_tp1*vdd}
vtp0 tp0_level vss {mode_tp0*vdd}
r1 tp1_level tp1 1k
r0 tp0_level tp0 1k
.ends addqfe_mode

* a channel with its bias, load and idle injector, in the 75 ns mode unless the deck says otherwise
.subckt addqfe_testbench in outp outn vdd vss
xch in outp outn code5 code4 code3 code2 code1 code0 pol pre fire sel tp1 tp0 ib_pre ib_fb ib_sh ib_buf ib_cal vdd vss addqfe_channel
xmode tp1 tp0 vss addqfe_mode
xbias ib_pre ib_fb ib_sh ib_buf ib_cal vdd vss addqfe_bias
xload outp outn vss addqfe_discriminator
xidle code5 code4 code3 code2 code1 code0 pol pre fire sel vss addqfe_idle
.ends addqfe_testbench
