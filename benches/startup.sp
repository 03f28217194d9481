addqfe startup: settling after the supply ramps from 0 in 1 us, and again after a 5 us power-down, each followed by a test charge of each polarity

.include ../spice/addqfe_channel.spice
.include fixture.spice

* up from a discharged supply at 0 to 1 us; down from 40 to 41 us, off for 5 us, back from 46 to
* 47 us; the bias currents follow the supply (fixture.spice)
vdd vdd 0 pwl(0 0 1u {vdd} 40u {vdd} 41u 0 46u 0 47u {vdd})
xch in outp outn code5 code4 code3 code2 code1 code0 pol pre fire sel tp1 tp0 ib_pre ib_fb ib_sh ib_buf ib_cal vdd 0 addqfe_channel
xmode tp1 tp0 vdd 0 addqfe_mode75
xbias ib_pre ib_fb ib_sh ib_buf ib_cal vdd 0 addqfe_bias_ramp
xload outp outn 0 addqfe_discriminator
xidle code5 code4 code3 code2 code1 code0 pol pre fire sel 0 addqfe_idle
cdet in 0 10p

* after each ramp, 10 fC of electrons 2 us after the settling limit, then 10 fC of holes; a
* channel still held in reset or latched fails
iin 0 in pwl(0 0 23u 0 23.001u -10u 23.002u 0 24.5u 0 24.501u 10u 24.502u 0
+ 69u 0 69.001u -10u 69.002u 0 70.5u 0 70.501u 10u 70.502u 0)

.options method=gear reltol=1e-4

.control
save v(vdd) v(xch.xcore.pre) v(outp) v(outn) @iin[current]
set wr_singlescale
set wr_vecnames
tran 0.5n 72u 0 5n
linearize
let pre = v(xch.xcore.pre)
let outp = v(outp)
let outn = v(outn)
let vdiff = v(outp) - v(outn)
let vdd = v(vdd)
let iin = @iin[current]
wrdata startup.txt vdd pre outp outn vdiff iin
.endc
.end
