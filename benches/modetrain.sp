addqfe modetrain: 63 fC trains at 400 kHz in the 25, 50 and 100 ns modes, 20 fC at 1 MHz in the 25 ns mode

.include ../spice/addqfe_channel.spice
.include fixture.spice

* charge of each pulse, positive for holes
.param qin=-63f period=2.5u
vdd vdd 0 {vdd}
xtb in outp outn vdd 0 addqfe_testbench
cdet in 0 10p

* up to ten pulses, the first after 0.5 us at rest; a run ends before the pulses it does not use
iin 0 in pwl(0 0
+ {500n} 0 {501n} {qin/1n} {502n} 0
+ {500n+period} 0 {501n+period} {qin/1n} {502n+period} 0
+ {500n+2*period} 0 {501n+2*period} {qin/1n} {502n+2*period} 0
+ {500n+3*period} 0 {501n+3*period} {qin/1n} {502n+3*period} 0
+ {500n+4*period} 0 {501n+4*period} {qin/1n} {502n+4*period} 0
+ {500n+5*period} 0 {501n+5*period} {qin/1n} {502n+5*period} 0
+ {500n+6*period} 0 {501n+6*period} {qin/1n} {502n+6*period} 0
+ {500n+7*period} 0 {501n+7*period} {qin/1n} {502n+7*period} 0
+ {500n+8*period} 0 {501n+8*period} {qin/1n} {502n+8*period} 0
+ {500n+9*period} 0 {501n+9*period} {qin/1n} {502n+9*period} 0)

.options method=gear reltol=1e-4

* the buffer and vmid start mid-rail, without which the operating point at ss_cold is not found
.nodeset v(xtb.xch.vmid)={vdd/2} v(xtb.xch.sh)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set wr_singlescale
set wr_vecnames

* each run ends 15 peaking times after its last pulse, and each polarity starts from rest;
* the step is capped at a twentieth of the peaking time
foreach peaking 25 50 100
  let code = $peaking / 25 - 1
  let tp1 = floor(code / 2)
  let tp0 = code - 2 * tp1
  let stop = 10.5e-6 + 15 * $peaking * 1e-9
  let ceiling = $peaking * 1e-9 / 20
  alterparam mode_tp1 = $&tp1
  alterparam mode_tp0 = $&tp0
  alterparam period = 2.5u
  foreach sign -1 1
    if $sign < 0
      set polarity = electrons
    else
      set polarity = holes
    end
    let charge = $sign * 63e-15
    alterparam qin = $&charge
    reset
    save v(outp) v(outn) @iin[current]
    tran 1n $&stop 0 $&ceiling
    linearize
    let vdiff = v(outp) - v(outn)
    let iin = @iin[current]
    wrdata modetrain_{$peaking}_{$polarity}.txt vdiff iin
  end
end

* 20 nA on average in the fastest mode
alterparam mode_tp1 = 0
alterparam mode_tp0 = 0
alterparam period = 1u
foreach sign -1 1
  if $sign < 0
    set polarity = electrons
  else
    set polarity = holes
  end
  let charge = $sign * 20e-15
  alterparam qin = $&charge
  reset
  save v(outp) v(outn) @iin[current]
  tran 1n 9.875u 0 2n
  linearize
  let vdiff = v(outp) - v(outn)
  let iin = @iin[current]
  wrdata modetrain_25_1mhz_{$polarity}.txt vdiff iin
end
.endc
.end
