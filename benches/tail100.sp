addqfe tail100: undershoot and recovery in the 100 ns mode after 10 fC and 63 fC of each polarity

.include ../spice/addqfe_channel.spice
.include fixture.spice

.param qin=10f
vdd vdd 0 {vdd}
xtb in outp outn vdd 0 addqfe_testbench
cdet in 0 10p
iin 0 in pwl(0 0 100n 0 101n {qin/1n} 102n 0)

.options method=gear reltol=1e-4

* the buffer and vmid start mid-rail, without which the operating point at ss_cold is not found
.nodeset v(xtb.xch.vmid)={vdd/2} v(xtb.xch.sh)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
alterparam mode_tp1=1
alterparam mode_tp0=1

foreach charge 10 63
  alterparam qin={$charge}f
  reset
  save v(outp) v(outn) @iin[current]
  tran 1n 4u 0 4n
  linearize
  let vdiff = v(outp) - v(outn)
  let iin = @iin[current]
  wrdata tail100_{$charge}fc_holes.txt vdiff iin

  alterparam qin=-{$charge}f
  reset
  save v(outp) v(outn) @iin[current]
  tran 1n 4u 0 4n
  linearize
  let vdiff = v(outp) - v(outn)
  let iin = @iin[current]
  wrdata tail100_{$charge}fc_electrons.txt vdiff iin
end
.endc
.end
