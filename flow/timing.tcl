define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(ODB_FILE)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# PARASITICS
# Slow is timed with the kit's maximum RC and fast with its minimum.
read_spef -corner slow $::env(SLOW_SPEF)
read_spef -corner fast $::env(FAST_SPEF)

# DERATES
# Set again here because the figure must not depend on what the flow wrote back into its SDC.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# COVERAGE
# An unclocked register or an unconstrained endpoint would leave the figure blind.
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
  puts $problems
  puts "error: check_setup is not clean"
  exit 1
}

# SLACK
report_checks -path_delay max -corner slow -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -fields {slew cap} -digits 3

set setup {}
set hold {}
foreach corner {slow fast} {
  set s [sta::worst_slack -corner $corner -max]
  set h [sta::worst_slack -corner $corner -min]
  puts "corner $corner: setup slack $s, hold slack $h"
  lappend setup $s
  lappend hold $h
}

foreach value [concat $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    puts "error: no timed path gives a slack ($value)"
    exit 1
  }
}

puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
