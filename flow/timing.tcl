# Routed controller at one corner

set corner $::env(FLOW_CORNER)
set reports $::env(FLOW_REPORTS)

# load the corner's Liberty, the routed database and its parasitics
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# report what is left unconstrained
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/${corner}_electrical.rpt
check_setup -verbose > $reports/${corner}_check_setup.rpt

# worst paths of each kind
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 > $reports/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 > $reports/${corner}_hold.rpt

# worst slack, read by the bench
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
