addqfe noise: ENC at 10 pF and 30 pF from .noise and the pulse gain

.include ../spice/addqfe_channel.spice
.include fixture.spice

.param cstrip=10p
vdd vdd 0 {vdd}
xtb in outp outn vdd 0 addqfe_testbench
cdet in 0 {cstrip}
iin 0 in dc 0 ac 1 pwl(0 0 100n 0 101n {-1f/1n} 102n 0)

.options method=gear reltol=1e-4

.control
save v(outp) v(outn) @iin[current]
set wr_singlescale
set wr_vecnames

tran 0.5n 1u 0 0.5n
linearize
let vdiff = v(outp) - v(outn)
let iin = @iin[current]
wrdata noise_pulse_10pf.txt vdiff iin
save all
noise v(outp, outn) iin dec 20 1k 1g
setplot previous
let onoise = onoise_spectrum
wrdata noise_10pf.txt onoise

alterparam cstrip=30p
reset
save v(outp) v(outn) @iin[current]
tran 0.5n 1u 0 0.5n
linearize
let vdiff = v(outp) - v(outn)
let iin = @iin[current]
wrdata noise_pulse_30pf.txt vdiff iin
save all
noise v(outp, outn) iin dec 20 1k 1g
setplot previous
let onoise = onoise_spectrum
wrdata noise_30pf.txt onoise
.endc
.end
