addqfe modechange: the mode pins switched from 75 to 25 ns and then to 100 ns, a 10 fC pulse after each change

.include ../spice/addqfe_channel.spice
.include fixture.spice

vdd vdd 0 {vdd}
xch in outp outn code5 code4 code3 code2 code1 code0 pol pre fire sel tp1 tp0 ib_pre ib_fb ib_sh ib_buf ib_cal vdd 0 addqfe_channel
xbias ib_pre ib_fb ib_sh ib_buf ib_cal vdd 0 addqfe_bias
xload outp outn 0 addqfe_discriminator
xidle code5 code4 code3 code2 code1 code0 pol pre fire sel 0 addqfe_idle
cdet in 0 10p

* mode pins from the tester through 1 kOhm, 2 ns edges: 75 ns at rest, 25 ns from 2 us, 100 ns from 14 us
vtp1 tp1_src 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 14u 0 14.002u {vdd})
vtp0 tp0_src 0 pwl(0 0 14u 0 14.002u {vdd})
rtp1 tp1_src tp1 1k
rtp0 tp0_src tp0 1k
ctp1 tp1 0 50f
ctp0 tp0 0 50f

* 10 fC of holes 10 us after the first change, of electrons 10 us after the second
iin 0 in pwl(0 0 12u 0 12.001u 10u 12.002u 0 24u 0 24.001u -10u 24.002u 0)

.options method=gear reltol=1e-4

* the buffer and vmid start mid-rail, without which the operating point at ss_cold is not found
.nodeset v(xch.vmid)={vdd/2} v(xch.sh)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
save v(outp) v(outn) v(tp1) v(tp0) v(vdd) @iin[current]
set wr_singlescale
set wr_vecnames
tran 1n 25u 0 5n
linearize
let vdiff = v(outp) - v(outn)
let iin = @iin[current]
let tp1 = v(tp1)
let tp0 = v(tp0)
let vdd = v(vdd)
wrdata modechange.txt vdiff iin tp1 tp0 vdd
.endc
.end
