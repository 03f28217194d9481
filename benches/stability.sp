addqfe stability: loop gain of each feedback amplifier, opened in place with its real load

.include ../spice/addqfe_channel.spice
.include fixture.spice
.include ../build/loops/addqfe_preamp_loop.spice
.include ../build/loops/addqfe_shaper_integrator.spice
.include ../build/loops/addqfe_shaper_biquad.spice
.include ../build/loops/addqfe_buffer_dm.spice
.include ../build/loops/addqfe_buffer_cm.spice

.param loop_v=1 loop_i=0
vdd vdd 0 {vdd}

* preamplifier, opened at the input device's gate
xpa_pre in_pa pre_pa vg_pa ref_pa bpre_pa bfb_pa vdd 0 addqfe_preamp_loop
xpa_pz pre_pa sum_pa vg_pa 0 addqfe_pz
xpa_sh sum_pa sh_pa ref_pa mid_pa bsh_pa vdd 0 addqfe_shaper
xpa_buf sh_pa mid_pa outp_pa outn_pa bbuf_pa vdd 0 addqfe_buffer
xpa_load outp_pa outn_pa 0 addqfe_discriminator
xpa_tp in_pa 0 0 0 0 0 0 0 0 0 0 bcal_pa vdd 0 addqfe_tpgen
xpa_bias bpre_pa bfb_pa bsh_pa bbuf_pa bcal_pa vdd 0 addqfe_bias
cpa_strip in_pa 0 10p

* shaper integrator, opened at its input device's gate
xin_core in_in sum_in vg_in ref_in bpre_in bfb_in vdd 0 addqfe_core
xin_sh sum_in sh_in ref_in mid_in bsh_in vdd 0 addqfe_shaper_integrator
xin_buf sh_in mid_in outp_in outn_in bbuf_in vdd 0 addqfe_buffer
xin_load outp_in outn_in 0 addqfe_discriminator
xin_bias bpre_in bfb_in bsh_in bbuf_in bcal_in vdd 0 addqfe_bias
cin_strip in_in 0 10p

* shaper biquad, opened at its amplifier's inverting input
xbq_core in_bq sum_bq vg_bq ref_bq bpre_bq bfb_bq vdd 0 addqfe_core
xbq_sh sum_bq sh_bq ref_bq mid_bq bsh_bq vdd 0 addqfe_shaper_biquad
xbq_buf sh_bq mid_bq outp_bq outn_bq bbuf_bq vdd 0 addqfe_buffer
xbq_load outp_bq outn_bq 0 addqfe_discriminator
xbq_bias bpre_bq bfb_bq bsh_bq bbuf_bq bcal_bq vdd 0 addqfe_bias
cbq_strip in_bq 0 10p

* buffer, differential loop opened at both input gates
xdm_core in_dm sum_dm vg_dm ref_dm bpre_dm bfb_dm vdd 0 addqfe_core
xdm_sh sum_dm sh_dm ref_dm mid_dm bsh_dm vdd 0 addqfe_shaper
xdm_buf sh_dm mid_dm outp_dm outn_dm bbuf_dm vdd 0 addqfe_buffer_dm
xdm_load outp_dm outn_dm 0 addqfe_discriminator
xdm_bias bpre_dm bfb_dm bsh_dm bbuf_dm bcal_dm vdd 0 addqfe_bias
cdm_strip in_dm 0 10p

* buffer, common-mode loop opened at the sensing gate
xcm_core in_cm sum_cm vg_cm ref_cm bpre_cm bfb_cm vdd 0 addqfe_core
xcm_sh sum_cm sh_cm ref_cm mid_cm bsh_cm vdd 0 addqfe_shaper
xcm_buf sh_cm mid_cm outp_cm outn_cm bbuf_cm vdd 0 addqfe_buffer_cm
xcm_load outp_cm outn_cm 0 addqfe_discriminator
xcm_bias bpre_cm bfb_cm bsh_cm bbuf_cm bcal_cm vdd 0 addqfe_bias
ccm_strip in_cm 0 10p

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 20 1k 10g
let va = v(in_pa)
let vb = v(xpa_pre.loop_0)
wrdata loop_preamp_v.txt va vb
let va = v(sum_in)
let vb = v(xin_sh.loop_0)
wrdata loop_integrator_v.txt va vb
let va = v(xbq_sh.vm)
let vb = v(xbq_sh.loop_0)
wrdata loop_biquad_v.txt va vb
let va = v(xdm_buf.in_sh) - v(xdm_buf.in_mid)
let vb = v(xdm_buf.loop_0) - v(xdm_buf.loop_1)
wrdata loop_buffer_v.txt va vb
let va = v(xcm_buf.vcm)
let vb = v(xcm_buf.loop_0)
wrdata loop_buffer_cm_v.txt va vb

* current injection
alterparam loop_v=0
alterparam loop_i=1
reset
ac dec 20 1k 10g
let ivt = i(v.xpa_pre.vloop0)
wrdata loop_preamp_i.txt ivt
let ivt = i(v.xin_sh.vloop0)
wrdata loop_integrator_i.txt ivt
let ivt = i(v.xbq_sh.vloop0)
wrdata loop_biquad_i.txt ivt
let ivt = (i(v.xdm_buf.vloop0) - i(v.xdm_buf.vloop1)) / 2
wrdata loop_buffer_i.txt ivt
let ivt = i(v.xcm_buf.vloop0)
wrdata loop_buffer_cm_i.txt ivt
.endc
.end
