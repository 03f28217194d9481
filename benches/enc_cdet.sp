addqfe enc_cdet: output noise and 1 fC pulse at one detector capacitance, for the ENC curve

.include ../spice/addqfe_channel.spice
.include fixture.spice

.param cstrip=10p
vdd vdd 0 {vdd}
xtb in outp outn vdd 0 addqfe_testbench
cdet in 0 {cstrip}
iin 0 in dc 0 ac 1 pwl(0 0 100n 0 101n {-1f/1n} 102n 0)

.options method=gear reltol=1e-4

* the buffer and vmid start mid-rail, without which the operating point at ss_cold is not found
.nodeset v(xtb.xch.vmid)={vdd/2} v(xtb.xch.sh)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set wr_singlescale
set wr_vecnames

save all @iin[current]
noise v(outp, outn) iin dec 20 1k 1g
setplot previous
let onoise = onoise_spectrum
wrdata enc_noise.txt onoise
tran 0.5n 1u 0 0.5n
linearize
let vdiff = v(outp) - v(outn)
let iin = @iin[current]
wrdata enc_pulse.txt vdiff iin
.endc
.end
