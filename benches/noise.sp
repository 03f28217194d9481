addqfe noise: ENC at 10 pF and 30 pF from .noise and the pulse gain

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

* noise, then a 1 fC pulse for the gain
save all @iin[current]
noise v(outp, outn) iin dec 20 1k 1g
setplot previous
let onoise = onoise_spectrum
wrdata noise_10pf.txt onoise
tran 0.5n 1u 0 0.5n
linearize
let vdiff = v(outp) - v(outn)
let iin = @iin[current]
wrdata noise_pulse_10pf.txt vdiff iin

alterparam cstrip=30p
reset
save all @iin[current]
noise v(outp, outn) iin dec 20 1k 1g
setplot previous
let onoise = onoise_spectrum
wrdata noise_30pf.txt onoise
tran 0.5n 1u 0 0.5n
linearize
let vdiff = v(outp) - v(outn)
let iin = @iin[current]
wrdata noise_pulse_30pf.txt vdiff iin
.endc
.end
