# Routed sequencer at one corner, with the files named in CORNER_LIBERTY, ODB_FILE, SPEF_FILE,
# SDC_PATH and REPORT_FILE

foreach name {CORNER_LIBERTY ODB_FILE SPEF_FILE SDC_PATH} {
    if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
        error "$name does not name a file"
    }
}

read_db $::env(ODB_FILE)
read_liberty $::env(CORNER_LIBERTY)
read_spef $::env(SPEF_FILE)

set ::clock_tree_built 1
source $::env(SDC_PATH)

if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]} {
    error "the constraints leave paths untimed"
}

set report [open $::env(REPORT_FILE) w]
puts $report "liberty [file tail $::env(CORNER_LIBERTY)]"
puts $report [format "worst slack max %.4f" [worst_slack -max]]
puts $report [format "worst slack min %.4f" [worst_slack -min]]
close $report

report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
