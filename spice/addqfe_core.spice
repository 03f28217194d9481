* addqfe_core: preamplifier and pole-zero network, the unit that is drawn

.subckt addqfe_core in sum vg_fb vin_ref ib_pre ib_fb vdd vss
xpreamp in pre pref vg_fb vin_ref ib_pre ib_fb vdd vss addqfe_preamp
xpz pre pref sum vg_fb vss addqfe_pz
.ends addqfe_core
