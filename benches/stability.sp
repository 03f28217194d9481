addqfe stability: loop gain of each feedback amplifier, opened in place with its real load

.include ../spice/addqfe_channel.spice
.include fixture.spice
.include ../build/loops/addqfe_preamp_loop.spice
.include ../build/xschem/addqfe_pz.spice
.include ../build/loops/addqfe_shaper_loop.spice
.include ../build/loops/addqfe_buffer_loop.spice

* every opening is a 0 V source until its group is driven
.param loop_v_preamp=0 loop_i_preamp=0 loop_v_integrator=0 loop_i_integrator=0
+ loop_v_biquad=0 loop_i_biquad=0 loop_v_buffer=0 loop_i_buffer=0 loop_v_buffer_cm=0 loop_i_buffer_cm=0
+ loop_v_refcopy=0 loop_i_refcopy=0

vdd vdd 0 {vdd}
xpreamp in pre pref vg_fb vin_ref ib_pre ib_fb vdd 0 addqfe_preamp_loop
xpz pre pref sum vg_fb 0 addqfe_pz
xshaper sum sh vin_ref vmid tp1 tp0 ib_sh vdd 0 addqfe_shaper_loop
xmode tp1 tp0 0 addqfe_mode
xbuffer sh vmid outp outn ib_buf vdd 0 addqfe_buffer_loop
xtpgen in 0 0 0 0 0 0 0 0 0 0 ib_cal vdd 0 addqfe_tpgen
xbias ib_pre ib_fb ib_sh ib_buf ib_cal vdd 0 addqfe_bias
xload outp outn 0 addqfe_discriminator
cstrip in 0 10p

* the wire loads of the channel
xwires in sum vin_ref sh vmid outp outn 0 addqfe_channel_wires

* KLU finds the operating point of the opened copies at ss_cold, where the sparse solver does not
.options method=gear reltol=1e-4

* the buffer and vmid start mid-rail, without which the operating point at ss_cold is not found
.nodeset v(vmid)={vdd/2} v(sh)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set wr_singlescale
set wr_vecnames

* preamplifier, opened at M1's gate
alterparam loop_v_preamp=1
reset
ac dec 20 1k 10g
let va = v(in)
let vb = v(xpreamp.loop_0)
wrdata loop_preamp_v.txt va vb
alterparam loop_v_preamp=0
alterparam loop_i_preamp=1
reset
ac dec 20 1k 10g
let ivt = i(v.xpreamp.vloop0)
wrdata loop_preamp_i.txt ivt
alterparam loop_i_preamp=0

* integrator, opened at its input device's gate
alterparam loop_v_integrator=1
reset
ac dec 20 1k 10g
let va = v(sum)
let vb = v(xshaper.loop_0)
wrdata loop_integrator_v.txt va vb
alterparam loop_v_integrator=0
alterparam loop_i_integrator=1
reset
ac dec 20 1k 10g
let ivt = i(v.xshaper.vloop0)
wrdata loop_integrator_i.txt ivt
alterparam loop_i_integrator=0

* biquad, opened at its inverting input
alterparam loop_v_biquad=1
reset
ac dec 20 1k 10g
let va = v(xshaper.vm)
let vb = v(xshaper.loop_1)
wrdata loop_biquad_v.txt va vb
alterparam loop_v_biquad=0
alterparam loop_i_biquad=1
reset
ac dec 20 1k 10g
let ivt = i(v.xshaper.vloop1)
wrdata loop_biquad_i.txt ivt
alterparam loop_i_biquad=0

* level-shift reference copy, opened at its feedback gate
alterparam loop_v_refcopy=1
reset
ac dec 20 1k 10g
let va = v(xshaper.ref)
let vb = v(xshaper.loop_2)
wrdata loop_refcopy_v.txt va vb
alterparam loop_v_refcopy=0
alterparam loop_i_refcopy=1
reset
ac dec 20 1k 10g
let ivt = i(v.xshaper.vloop2)
wrdata loop_refcopy_i.txt ivt
alterparam loop_i_refcopy=0

* buffer differential loop, opened at both input gates
alterparam loop_v_buffer=1
reset
ac dec 20 1k 10g
let va = v(xbuffer.in_sh) - v(xbuffer.in_mid)
let vb = v(xbuffer.loop_0) - v(xbuffer.loop_1)
wrdata loop_buffer_v.txt va vb
alterparam loop_v_buffer=0
alterparam loop_i_buffer=1
reset
ac dec 20 1k 10g
let ivt = (i(v.xbuffer.vloop0) - i(v.xbuffer.vloop1)) / 2
wrdata loop_buffer_i.txt ivt
alterparam loop_i_buffer=0

* buffer common-mode loop, opened at the error pair's sensing gate (ME1), between the sense network and
* the pair, where only the common-mode feedback passes; the output stages' own Miller loops stay closed
alterparam loop_v_buffer_cm=1
reset
ac dec 20 1k 10g
let va = v(xbuffer.vcm)
let vb = v(xbuffer.loop_2)
wrdata loop_buffer_cm_v.txt va vb
alterparam loop_v_buffer_cm=0
alterparam loop_i_buffer_cm=1
reset
ac dec 20 1k 10g
let ivt = i(v.xbuffer.vloop2)
wrdata loop_buffer_cm_i.txt ivt
alterparam loop_i_buffer_cm=0

* integrator and biquad again in the 25, 50 and 100 ns modes
foreach mode 25 50 100
  if $mode = 25
    alterparam mode_tp1=0
    alterparam mode_tp0=0
  end
  if $mode = 50
    alterparam mode_tp1=0
    alterparam mode_tp0=1
  end
  if $mode = 100
    alterparam mode_tp1=1
    alterparam mode_tp0=1
  end
  alterparam loop_v_integrator=1
  reset
  ac dec 20 1k 10g
  let va = v(sum)
  let vb = v(xshaper.loop_0)
  wrdata loop_integrator_{$mode}_v.txt va vb
  alterparam loop_v_integrator=0
  alterparam loop_i_integrator=1
  reset
  ac dec 20 1k 10g
  let ivt = i(v.xshaper.vloop0)
  wrdata loop_integrator_{$mode}_i.txt ivt
  alterparam loop_i_integrator=0

  alterparam loop_v_biquad=1
  reset
  ac dec 20 1k 10g
  let va = v(xshaper.vm)
  let vb = v(xshaper.loop_1)
  wrdata loop_biquad_{$mode}_v.txt va vb
  alterparam loop_v_biquad=0
  alterparam loop_i_biquad=1
  reset
  ac dec 20 1k 10g
  let ivt = i(v.xshaper.vloop1)
  wrdata loop_biquad_{$mode}_i.txt ivt
  alterparam loop_i_biquad=0
end
.endc
.end
