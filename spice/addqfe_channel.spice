* addqfe_channel: one strip channel, core, shaper, buffer and test-pulse generator

.include addqfe_core.spice

.subckt addqfe_channel in outp outn code5 code4 code3 code2 code1 code0 pol pre fire sel tp1 tp0
+ ib_pre ib_fb ib_sh ib_buf ib_cal vdd vss
xcore in sum vg_fb vin_ref ib_pre ib_fb vdd vss addqfe_core
xshaper sum sh vin_ref vmid tp1 tp0 ib_sh vdd vss addqfe_shaper
xbuffer sh vmid outp outn ib_buf vdd vss addqfe_buffer
xtpgen in code5 code4 code3 code2 code1 code0 pol pre fire sel ib_cal vdd vss addqfe_tpgen
xwires in sum vin_ref sh vmid outp outn vss addqfe_channel_wires
.ends addqfe_channel

* wire loads, estimated at 0.2 fF/um for the routes between cells; a subcircuit of its own so
* that the stability bench, which opens the loops in place, loads the same nets
.subckt addqfe_channel_wires in sum vin_ref sh vmid outp outn vss
cw_in in vss 40f
cw_sum sum vss 20f
cw_vin_ref vin_ref vss 40f
cw_sh sh vss 20f
cw_vmid vmid vss 20f
cw_outp outp vss 20f
cw_outn outn vss 20f
.ends addqfe_channel_wires
