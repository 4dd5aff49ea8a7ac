foreach name {DECIMATOR_CORNER DECIMATOR_LIB DECIMATOR_ODB DECIMATOR_SPEF DECIMATOR_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
set corner $::env(DECIMATOR_CORNER)

# DESIGN AND PARASITICS
read_liberty $::env(DECIMATOR_LIB)
read_db $::env(DECIMATOR_ODB)
read_spef $::env(DECIMATOR_SPEF)

# CONSTRAINTS ON THE BUILT TREE
# The SDC holds the 5% derates and sets the clock propagated.
set ::clock_tree_built 1
read_sdc $::env(DECIMATOR_SDC)
set sta_recovery_removal_checks_enabled 1

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# FIGURES
puts "setup_slack_${corner}_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.4f [worst_slack -min]]"
