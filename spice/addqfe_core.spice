* addqfe_core: preamplifier and pole-zero network, the unit that is drawn

.subckt addqfe_core in sum vg_fb vin_ref ib_pre ib_fb vdd vss
xpreamp in pre vg_fb vin_ref ib_pre ib_fb vdd vss addqfe_preamp
xpz pre sum vg_fb vss addqfe_pz
xwires pre vg_fb vss addqfe_core_wires
.ends addqfe_core

* wire loads, estimated for about 50 um of metal 2 between the two cells; a subcircuit of its own
* so that the stability bench, which opens the preamplifier in place, loads the same nets
.subckt addqfe_core_wires pre vg_fb vss
cw_pre pre vss 10f
cw_vg_fb vg_fb vss 10f
.ends addqfe_core_wires
