set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ANNOTATION
# Every driver of a net must carry extracted parasitics. The tree's dummy loads (clkload*) drive
# no net and are the only drivers that may go without.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set listing [sta::redirect_string_end]
if { ![regexp {Found (\d+) unannotated drivers} $listing -> found] } {
  error "no annotation report"
}
set listed 0
set unannotated 0
foreach line [split $listing "\n"] {
  if { ![regexp {^ (\S+)$} $line -> name] } {
    continue
  }
  incr listed
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if { $net ne "NULL" && $net ne "" } {
    puts "unannotated driver: $name"
    incr unannotated
  }
}
if { $listed != $found } {
  error "annotation report lists $listed of $found unannotated drivers"
}
puts "unannotated_drivers = $unannotated"

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
  error "no constrained path at $corner"
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts [format "setup_slack_%s_ns = %.4f" $corner $setup]
puts [format "hold_slack_%s_ns = %.4f" $corner $hold]
