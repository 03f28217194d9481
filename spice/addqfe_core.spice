* addqfe_core: preamplifier and pole-zero network, the unit that is drawn

.subckt addqfe_core in sum vg_fb vin_ref ib_pre ib_fb vdd vss
xpreamp in pre vg_fb vin_ref ib_pre ib_fb vdd vss addqfe_preamp
xpz pre sum vg_fb vss addqfe_pz

* wire loads, estimated for about 50 um of metal 2 between the two cells
cw_pre pre vss 10f
cw_vg_fb vg_fb vss 10f
.ends addqfe_core
