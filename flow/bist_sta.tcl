#-------------------------------------------------------------------------------
# bist_sta.tcl  slack of the routed controller at one corner
#-------------------------------------------------------------------------------
foreach name {BIST_LIBERTY BIST_ODB BIST_RCX_RULES BIST_RC_SCALE BIST_SPEF BAULK_SDC BIST_REPORT} {
    if {![info exists ::env($name)]} { error "$name is not set" }
}

read_liberty $::env(BIST_LIBERTY)
read_db      $::env(BIST_ODB)

# parasitics
# The flow's rules are nominal, so the slow corner scales them 11% up and the
# fast one 11% down, the spread that signoff takes for this kit.
set scale $::env(BIST_RC_SCALE)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BIST_RCX_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(BIST_SPEF)

# The SDC sets loads, so the SPEF is read again after it.
set ::clock_tree_built 1
read_spef $::env(BIST_SPEF)
read_sdc  $::env(BAULK_SDC)
read_spef $::env(BIST_SPEF)

# slack
set setup [worst_slack -max]
set hold  [worst_slack -min]
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $::env(BIST_REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $::env(BIST_REPORT)
check_setup -verbose >> $::env(BIST_REPORT)

puts [format "setup_slack_ns %.4f" $setup]
puts [format "hold_slack_ns %.4f" $hold]
