# worst setup and hold slack of the routed sequencer at one corner

foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_RC_RULES FLOW_ODB FLOW_SDC FLOW_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing: $name is not set"
    }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics of this corner
define_process_corner -ext_model_index 0 $::env(FLOW_CORNER)
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# 5 % derate on cells and nets
foreach type {-cell_delay -net_delay} {
    set_timing_derate -early $type 0.95
    set_timing_derate -late $type 1.05
}

# An unconstrained endpoint or a missing clock would leave a path out of the
# worst slack below, so any remark from check_setup stops the run.
sta::with_output_to_variable remarks { check_setup -verbose }
if {[string trim $remarks] ne ""} {
    puts $remarks
    error "timing: check_setup at $::env(FLOW_CORNER) is not clean"
}

puts "corner $::env(FLOW_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max
report_checks -path_delay min
