read_liberty $::env(ADDQFE_LIB)
read_db $::env(ADDQFE_ODB)
read_sdc $::env(ADDQFE_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ADDQFE_SPEF)

report_checks -path_delay max -fields {slew cap fanout} -digits 4
report_checks -path_delay min -fields {slew cap fanout} -digits 4
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
