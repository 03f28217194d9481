addqfe core_loop: preamplifier loop gain from the closed-loop transimpedance, 10 pF at the input

.include ../spice/addqfe_channel.spice
.include ../build/xschem/addqfe_shaper.spice
.include ../build/xschem/addqfe_buffer.spice
.include ../build/xschem/addqfe_tpgen.spice
.include fixture.spice

vdd vdd 0 {vdd}
xtb in outp outn vdd 0 addqfe_testbench
cdet in 0 10p

* a test current into the input; pre over it is -1/(s Cf + Gf) times T/(1+T)
iac 0 in dc 0 ac 1

.options method=gear reltol=1e-4

* the buffer and vmid start mid-rail, without which the operating point at ss_cold is not found
.nodeset v(xtb.xch.vmid)={vdd/2} v(xtb.xch.sh)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
save v(xtb.xch.xcore.pre)
ac dec 40 1k 1g
let zpre = v(xtb.xch.xcore.pre)
wrdata core_loop.txt zpre
.endc
.end
