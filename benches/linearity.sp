addqfe linearity: peaks at 2 to 63 fC of each polarity

.include ../spice/addqfe_channel.spice
.include fixture.spice

* charge sign, +1 for holes
.param sign=1
vdd vdd 0 {vdd}
xtb in outp outn vdd 0 addqfe_testbench
cdet in 0 10p

* 2, 5, 10, 20, 40 and 63 fC, smallest first, 1.2 us apart
iin 0 in pwl(0 0
+ 200n 0 201n {sign*2f/1n} 202n 0
+ 1400n 0 1401n {sign*5f/1n} 1402n 0
+ 2600n 0 2601n {sign*10f/1n} 2602n 0
+ 3800n 0 3801n {sign*20f/1n} 3802n 0
+ 5000n 0 5001n {sign*40f/1n} 5002n 0
+ 6200n 0 6201n {sign*63f/1n} 6202n 0)

.options method=gear reltol=1e-4

* the buffer and vmid start mid-rail, without which the operating point at ss_cold is not found
.nodeset v(xtb.xch.vmid)={vdd/2} v(xtb.xch.sh)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
save v(outp) v(outn) @iin[current]
set wr_singlescale
set wr_vecnames

tran 1n 7.2u 0 1n
linearize
let vdiff = v(outp) - v(outn)
let iin = @iin[current]
wrdata linearity_holes.txt vdiff iin

alterparam sign=-1
reset
save v(outp) v(outn) @iin[current]
tran 1n 7.2u 0 1n
linearize
let vdiff = v(outp) - v(outn)
let iin = @iin[current]
wrdata linearity_electrons.txt vdiff iin
.endc
.end
