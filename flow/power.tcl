# Routed sequencer power at the typical corner

set results $::env(CELBAL_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# Read the routed netlist and its parasitics
read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $results/6_final.v
link_design celbal_sequencer
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(CELBAL_ROOT)/flow/constraint.sdc

# Activity of every pin from the gate-level run
read_vcd -scope celbal_sequencer_activity_tb/dut $::env(CELBAL_VCD)
report_activity_annotation -report_unannotated

report_power -digits 6
report_power -format json -digits 9 > $::env(CELBAL_POWER_JSON)
