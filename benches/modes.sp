addqfe modes: gain, peaking, ENC and tail in the 25, 50 and 100 ns modes

.include ../spice/addqfe_channel.spice
.include fixture.spice

.param qin=10f
vdd vdd 0 {vdd}
xtb in outp outn vdd 0 addqfe_testbench
cdet in 0 10p
iin 0 in dc 0 ac 1 pwl(0 0 100n 0 101n {qin/1n} 102n 0)

.options method=gear reltol=1e-4

* the buffer and vmid start mid-rail, without which the operating point at ss_cold is not found
.nodeset v(xtb.xch.vmid)={vdd/2} v(xtb.xch.sh)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set wr_singlescale
set wr_vecnames

foreach mode 25 50 100
  if $mode = 25
    alterparam mode_tp1=0
    alterparam mode_tp0=0
    set short = 0.5u
    set long = 3u
  end
  if $mode = 50
    alterparam mode_tp1=0
    alterparam mode_tp0=1
    set short = 0.7u
    set long = 3u
  end
  if $mode = 100
    alterparam mode_tp1=1
    alterparam mode_tp0=1
    set short = 1u
    set long = 4u
  end

  * 10 fC of each polarity, then the noise
  alterparam qin=10f
  reset
  save v(outp) v(outn) @iin[current]
  tran 0.5n $short 0 0.5n
  linearize
  let vdiff = v(outp) - v(outn)
  let iin = @iin[current]
  wrdata modes_{$mode}_pulse_holes.txt vdiff iin

  alterparam qin=-10f
  reset
  save all @iin[current]
  noise v(outp, outn) iin dec 20 1k 1g
  setplot previous
  let onoise = onoise_spectrum
  wrdata modes_{$mode}_noise.txt onoise
  tran 0.5n $short 0 0.5n
  linearize
  let vdiff = v(outp) - v(outn)
  let iin = @iin[current]
  wrdata modes_{$mode}_pulse_electrons.txt vdiff iin

  * 63 fC of each polarity for the tail
  alterparam qin=63f
  reset
  save v(outp) v(outn) @iin[current]
  tran 1n $long 0 2n
  linearize
  let vdiff = v(outp) - v(outn)
  let iin = @iin[current]
  wrdata modes_{$mode}_tail_holes.txt vdiff iin

  alterparam qin=-63f
  reset
  save v(outp) v(outn) @iin[current]
  tran 1n $long 0 2n
  linearize
  let vdiff = v(outp) - v(outn)
  let iin = @iin[current]
  wrdata modes_{$mode}_tail_electrons.txt vdiff iin
end
.endc
.end
