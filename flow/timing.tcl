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

# Drivers without a load (unused half-adder sums) get no parasitics and are let through.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated 0
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)$} $line -> pin]} continue
  set net [get_nets -quiet -of_objects [get_pins $pin]]
  if {![llength $net]} continue
  if {[llength [get_pins -quiet -of_objects $net -filter {direction == input}]] || [llength [get_ports -quiet -of_objects $net]]} {
    puts "unannotated load on $pin"
    incr unannotated
  }
}
if {$unannotated} {
  puts "error: $unannotated loaded nets have no parasitics"
  exit 1
}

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
