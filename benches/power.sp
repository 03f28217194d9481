addqfe power: supply and bias power with the injector idle

.include ../spice/addqfe_channel.spice
.include fixture.spice

vdd vdd 0 {vdd}
xtb in outp outn vdd 0 addqfe_testbench
cdet in 0 10p

.options method=gear reltol=1e-4

* the buffer and vmid start mid-rail, without which the operating point at ss_cold is not found
.nodeset v(xtb.xch.vmid)={vdd/2} v(xtb.xch.sh)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
save i(vdd) v(vdd)
tran 1n 1.2u 0 5n
let supply = -v(vdd) * i(vdd)
meas tran supply_w avg supply from=0.2u to=1.2u
let power_mw = supply_w * 1e3
print power_mw
.endc
.end
