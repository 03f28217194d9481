addqfe tpcharge: charge through Cinj against code, both polarities, into the preamplifier

.include ../spice/addqfe_channel.spice
.include fixture.spice

vdd vdd 0 {vdd}
xch in outp outn code5 code4 code3 code2 code1 code0 pol pre fire sel ib_pre ib_fb ib_sh ib_buf ib_cal vdd 0 addqfe_channel
xbias ib_pre ib_fb ib_sh ib_buf ib_cal vdd 0 addqfe_bias
xload outp outn 0 addqfe_discriminator
cdet in 0 10p

* one 1.2 us slot a test pulse, holes and electrons in turn, codes 0 1 2 8 16 31 32 40 48 62 63
* code and pol change at the slot's start and fire comes 900 ns after pre, because C_code
* recovers from sharing with the transfer node through the tap tree with up to 130 ns
vc5 c5 0 pwl(0 {vdd*0} 14400n {vdd*0} 14401n {vdd*1})
vc4 c4 0 pwl(0 {vdd*0} 9600n {vdd*0} 9601n {vdd*1} 14400n {vdd*1} 14401n {vdd*0} 19200n {vdd*0} 19201n {vdd*1})
vc3 c3 0 pwl(0 {vdd*0} 7200n {vdd*0} 7201n {vdd*1} 9600n {vdd*1} 9601n {vdd*0} 12000n {vdd*0} 12001n {vdd*1} 14400n {vdd*1} 14401n {vdd*0} 16800n {vdd*0} 16801n {vdd*1} 19200n {vdd*1} 19201n {vdd*0} 21600n {vdd*0} 21601n {vdd*1})
vc2 c2 0 pwl(0 {vdd*0} 12000n {vdd*0} 12001n {vdd*1} 14400n {vdd*1} 14401n {vdd*0} 21600n {vdd*0} 21601n {vdd*1})
vc1 c1 0 pwl(0 {vdd*0} 4800n {vdd*0} 4801n {vdd*1} 7200n {vdd*1} 7201n {vdd*0} 12000n {vdd*0} 12001n {vdd*1} 14400n {vdd*1} 14401n {vdd*0} 21600n {vdd*0} 21601n {vdd*1})
vc0 c0 0 pwl(0 {vdd*0} 2400n {vdd*0} 2401n {vdd*1} 4800n {vdd*1} 4801n {vdd*0} 12000n {vdd*0} 12001n {vdd*1} 14400n {vdd*1} 14401n {vdd*0} 24000n {vdd*0} 24001n {vdd*1})
vpol p0 0 pulse(0 {vdd} 1200n 1n 1n 1199n 2400n)
vsel s0 0 pulse(0 {vdd} 100n 1n 1n 999n 1200n)
vpre r0 0 pulse(0 {vdd} 110n 1n 1n 989n 1200n)
vfire f0 0 pulse(0 {vdd} 1010n 1n 1n 89n 1200n)

* tester pins through 1 kOhm
r5 c5 code5 1k
r4 c4 code4 1k
r3 c3 code3 1k
r2 c2 code2 1k
r1 c1 code1 1k
r0 c0 code0 1k
rpol p0 pol 1k
rsel s0 sel 1k
rpre r0 pre 1k
rfire f0 fire 1k

.options method=gear reltol=1e-4

* the buffer and vmid start mid-rail, without which the operating point at ss_cold is not found
.nodeset v(xch.vmid)={vdd/2} v(xch.sh)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
save v(in) v(xch.xtpgen.bplate)
tran 1n 26400n 0 5n

* charge from the step across Cinj, which is linear, so the result does not hang on the time step
let cinj = @c.xch.xtpgen.xcinj.c1[capacitance]
let across = v(xch.xtpgen.bplate) - v(in)
echo "* polarity code charge" > tpcharge.txt
let slot = 0
foreach code 0 1 2 8 16 31 32 40 48 62 63
  foreach polarity 0 1
    let before = slot * 1200e-9 + 1000e-9
    let after = slot * 1200e-9 + 1095e-9
    meas tran vbefore find across at=$&before
    meas tran vafter find across at=$&after
    let charge = cinj * (vafter - vbefore)
    echo "$polarity $code $&charge" >> tpcharge.txt
    unlet vbefore
    unlet vafter
    let slot = slot + 1
  end
end
.endc
.end
