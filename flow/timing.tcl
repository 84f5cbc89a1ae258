# ROUTED PARASITICS
# The flow's OpenRCX rules are nominal only, so R and C are scaled by the
# corner's factor.
set corner $::env(LPF_CORNER)
read_liberty $::env(LPF_LIB)
read_db $::env(LPF_RESULTS)/6_final.odb

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(LPF_RCX_RULES)
set factor $::env(LPF_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
set spef $::env(LPF_OUT)/$corner.spef
write_spef $spef

# The SPEF is read again after the SDC, whose set_load is otherwise timed wrongly
read_spef $spef
set ::clock_tree_built 1
read_sdc $::env(LPF_SDC)
read_spef $spef

# REPORTS
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
