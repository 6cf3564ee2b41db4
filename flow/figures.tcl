# ROUTED DESIGN AT BOTH CORNERS
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# REPORTS
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
  puts "$corner: setup [format %.3f [worst_slack -corner $corner -max]] ns,\
    hold [format %.3f [worst_slack -corner $corner -min]] ns"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
# An unconstrained design reports an infinite slack, which must not read as a pass.
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if { abs($slack) > 1e6 } {
    error "no constrained paths"
  }
}

# The period keeps every digit it has, so that 4.04 ns never prints as 4.0.
set period [string trimright [format %.4f [get_property [get_clocks clk] period]] 0]
if { [string index $period end] == "." } {
  append period 0
}
puts "period_ns = $period"
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
