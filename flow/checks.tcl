# antenna, placement, routing and parasitic checks of the routed sequencer

foreach name {FLOW_LIBERTY FLOW_ODB FLOW_RC_RULES FLOW_SPEF FLOW_REPORTS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "checks: $name is not set"
    }
}
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# antennas
check_antennas -report_file [file join $::env(FLOW_REPORTS) antennas.rpt]

# placement
if {[catch {check_placement -verbose -report_file_name [file join $::env(FLOW_REPORTS) placement.rpt]} message]} {
    puts "placement check: failed ($message)"
} else {
    puts "placement check: passed"
}

# unrouted nets
if {[design_is_routed -verbose]} {
    puts "routing check: passed"
} else {
    puts "routing check: failed"
}

# A load that the extracted network does not reach is an open in the routing.
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)
report_parasitic_annotation -report_unannotated

# size
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if {![[$inst getMaster] isFiller] && [[$inst getMaster] getType] ne "CORE_WELLTAP"} {
        incr cells
    }
}
puts "logic cells $cells"
report_design_area
