source [file join $root flow seq_reports.tcl]

set cases [file join $root tests cases flow]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc runReports {args} {
    global root
    return [exec tclsh [file join $root flow seq_reports.tcl] {*}$args]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

# Timing
test "worst setup from the slow corner and worst hold from the fast one" {
    set worst [seqreports::worst_slacks [list [case timing_slow.rpt] [case timing_fast.rpt]]]
    near [dict get $worst setup] 1.9341 1e-6
    near [dict get $worst hold] 0.2150 1e-6
}

test "the same worst slacks with the corners given the other way round" {
    set worst [seqreports::worst_slacks [list [case timing_fast.rpt] [case timing_slow.rpt]]]
    near [dict get $worst setup] 1.9341 1e-6
    near [dict get $worst hold] 0.2150 1e-6
}

test "a negative setup slack keeps its sign and wins" {
    set worst [seqreports::worst_slacks [list [case timing_fast.rpt] [case timing_negative.rpt]]]
    near [dict get $worst setup] -0.0850 1e-6
    near [dict get $worst hold] 0.2150 1e-6
}

test "a corner with no timed path fails" {
    fails {seqreports::worst_slacks [list [case timing_slow.rpt] [case timing_unconstrained.rpt]]} {no timed path}
}

test "a garbled timing report fails" {
    fails {seqreports::corner_slacks [case timing_garbled.rpt]} {unexpected line}
}

test "a missing timing report fails" {
    fails {seqreports::worst_slacks [list [case timing_slow.rpt] [case timing_none.rpt]]} {does not exist}
}

# Routing
test "eight markers from the router's own report after one iteration" {
    expr {[seqreports::drc_count [case route_drc_8.rpt]] == 8}
}

test "an empty DRC report of a clean route counts none" {
    expr {[seqreports::violations [case route_drc_clean.rpt] [case route_clean.json]] == 0}
}

test "antenna nets left after repair add to the markers" {
    expr {[seqreports::violations [case route_drc_8.rpt] [case route_8_antenna.json]] == 10}
}

test "a DRC report that disagrees with the router's count fails" {
    fails {seqreports::violations [case route_drc_8.rpt] [case route_clean.json]} {router counted 0}
}

test "a cut DRC report fails" {
    fails {seqreports::drc_count [case route_drc_cut.rpt]} {no bbox}
}

test "a metrics file without detailed routing fails" {
    fails {seqreports::violations [case route_drc_clean.rpt] [case global_route.json]} {no integer}
}

test "a missing DRC report fails" {
    fails {seqreports::violations [case route_drc_none.rpt] [case route_clean.json]} {does not exist}
}

# Whole command
test "the command prints the three figures" {
    set text [runReports -timing [case timing_slow.rpt] [case timing_fast.rpt] \
        -drc [case route_drc_8.rpt] -metrics [case route_8.json]]
    near [figure $text setup_slack_ns] 1.934 1e-3
    near [figure $text hold_slack_ns] 0.215 1e-3
    expr {[figure $text violations] == 8}
}

test "the command fails without a DRC report" {
    fails {runReports -timing [case timing_slow.rpt] -metrics [case route_8.json]} {usage}
}
