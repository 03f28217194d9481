addqfe train: five 63 fC pulses 2.5 us apart, electrons then holes

.include ../spice/addqfe_channel.spice
.include fixture.spice

* charge of each pulse, positive for holes
.param qin=-63f
vdd vdd 0 {vdd}
xtb in outp outn vdd 0 addqfe_testbench
cdet in 0 10p

* 400 kHz, the first pulse after 0.5 us at rest
iin 0 in pwl(0 0
+ 500n 0 501n {qin/1n} 502n 0
+ 3000n 0 3001n {qin/1n} 3002n 0
+ 5500n 0 5501n {qin/1n} 5502n 0
+ 8000n 0 8001n {qin/1n} 8002n 0
+ 10500n 0 10501n {qin/1n} 10502n 0)

.options method=gear reltol=1e-4

* the buffer and vmid start mid-rail, without which the operating point at ss_cold is not found
.nodeset v(xtb.xch.vmid)={vdd/2} v(xtb.xch.sh)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
save v(outp) v(outn) @iin[current]
set wr_singlescale
set wr_vecnames

* each polarity starts from rest, because the electron train leaves Cf charged for several us
tran 1n 12u 0 2n
linearize
let vdiff = v(outp) - v(outn)
let iin = @iin[current]
wrdata train_electrons.txt vdiff iin

alterparam qin=63f
reset
save v(outp) v(outn) @iin[current]
tran 1n 12u 0 2n
linearize
let vdiff = v(outp) - v(outn)
let iin = @iin[current]
wrdata train_holes.txt vdiff iin
.endc
.end
