addqfe startup: settling after the supply ramps from 0 in 1 us

.include ../spice/addqfe_channel.spice
.include fixture.spice

vdd vdd 0 pwl(0 0 1u {vdd})
xtb in outp outn vdd 0 addqfe_testbench
cdet in 0 10p

.options method=gear reltol=1e-4

.control
save v(vdd) v(xtb.xch.xcore.pre) v(outp) v(outn)
set wr_singlescale
set wr_vecnames
tran 10n 25u 0 10n
linearize
let pre = v(xtb.xch.xcore.pre)
let outp = v(outp)
let outn = v(outn)
let vdd = v(vdd)
wrdata startup.txt vdd pre outp outn
.endc
.end
