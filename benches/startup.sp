addqfe startup: settling after the supply ramps from 0 in 1 us

.include ../spice/addqfe_channel.spice
.include fixture.spice

vdd vdd 0 pwl(0 0 1u {vdd})
xch in outp outn code5 code4 code3 code2 code1 code0 pol pre fire sel ib_pre ib_fb ib_sh ib_buf ib_cal vdd 0 addqfe_channel
xbias ib_pre ib_fb ib_sh ib_buf ib_cal vdd 0 addqfe_bias_ramp
xload outp outn 0 addqfe_discriminator
xidle code5 code4 code3 code2 code1 code0 pol pre fire sel 0 addqfe_idle
cdet in 0 10p

.options method=gear reltol=1e-4

.control
save v(vdd) v(xch.xcore.pre) v(outp) v(outn)
set wr_singlescale
set wr_vecnames
tran 10n 25u 0 10n
linearize
let pre = v(xch.xcore.pre)
let outp = v(outp)
let outn = v(outn)
let vdd = v(vdd)
wrdata startup.txt vdd pre outp outn
.endc
.end
