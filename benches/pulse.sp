addqfe pulse: gain, peaking time and resting offset at 10 fC of each polarity

.include ../spice/addqfe_channel.spice
.include fixture.spice

.param qin=10f
vdd vdd 0 {vdd}
xtb in outp outn vdd 0 addqfe_testbench
cdet in 0 10p

* strip current, a 2 ns triangle holding qin (positive for holes)
iin 0 in pwl(0 0 100n 0 101n {qin/1n} 102n 0)

.options method=gear reltol=1e-4

* the buffer and vmid start mid-rail, without which the operating point at ss_cold is not found
.nodeset v(xtb.xch.vmid)={vdd/2} v(xtb.xch.sh)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
save v(outp) v(outn) v(xtb.xch.xcore.pre) @iin[current]
set wr_singlescale
set wr_vecnames

tran 0.5n 1u 0 0.5n
linearize
let vdiff = v(outp) - v(outn)
let iin = @iin[current]
let pre = v(xtb.xch.xcore.pre)
wrdata pulse_holes.txt vdiff iin pre

alterparam qin=-10f
reset
save v(outp) v(outn) v(xtb.xch.xcore.pre) @iin[current]
tran 0.5n 1u 0 0.5n
linearize
let vdiff = v(outp) - v(outn)
let iin = @iin[current]
let pre = v(xtb.xch.xcore.pre)
wrdata pulse_electrons.txt vdiff iin pre
.endc
.end
