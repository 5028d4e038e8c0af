# Routed sequencer timing at the slow and fast corners

set results $::env(CELBAL_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# Read the routed netlist and its parasitics
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_verilog $results/6_final.v
link_design celbal_sequencer
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set ::clock_tree_built 1
source $::env(CELBAL_ROOT)/flow/constraint.sdc

# Every endpoint must be constrained
check_setup -verbose

# Report each corner, then the worst
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3
report_check_types -violators -max_slew -max_capacitance -max_fanout

foreach corner {slow fast} {
  set setup [worst_slack -max -corner $corner]
  set hold [worst_slack -min -corner $corner]
  puts [format "corner %s: setup %.3f ns, hold %.3f ns" $corner $setup $hold]
}
puts [format "setup_slack_ns = %.3f" [worst_slack -max]]
puts [format "hold_slack_ns = %.3f" [worst_slack -min]]
