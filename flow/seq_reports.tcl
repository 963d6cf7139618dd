# Setup and hold slack and routing violations of the routed sequencer
# usage: tclsh flow/seq_reports.tcl -timing REPORT... -drc 5_route_drc.rpt -metrics 5_2_route.json

namespace eval seqreports {}

proc seqreports::lines {path} {
    if {![file isfile $path]} { error "$path does not exist" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

# One corner's report from seq_timing.tcl: {setup SLACK hold SLACK} in ns
proc seqreports::corner_slacks {path} {
    set found {}
    foreach line [seqreports::lines $path] {
        set line [string trim $line]
        if {$line eq "" || [string match "liberty *" $line]} continue
        if {![regexp {^worst slack (max|min) (\S+)$} $line -> side value]} {
            error "$path: unexpected line '$line'"
        }
        # The timer gives about 1e30 where no path is constrained
        if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value] || abs($value) > 1e6} {
            error "$path: slack '$value' is no timed path's"
        }
        set kind [expr {$side eq "max" ? "setup" : "hold"}]
        if {[dict exists $found $kind]} { error "$path: two $kind slacks" }
        dict set found $kind $value
    }
    foreach kind {setup hold} {
        if {![dict exists $found $kind]} { error "$path: no $kind slack" }
    }
    return $found
}

# Worst of every corner
proc seqreports::worst_slacks {paths} {
    if {[llength $paths] == 0} { error "no timing report given" }
    set worst {}
    foreach path $paths {
        dict for {kind value} [seqreports::corner_slacks $path] {
            if {![dict exists $worst $kind] || $value < [dict get $worst $kind]} {
                dict set worst $kind $value
            }
        }
    }
    return $worst
}

# Violations in the detailed router's DRC report. An empty file is a clean route.
proc seqreports::drc_count {path} {
    set count 0
    set boxed 1
    foreach line [seqreports::lines $path] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            if {!$boxed} { error "$path: violation $count has no bbox" }
            incr count
            set boxed 0
        } elseif {$count > 0 && [regexp {^\s} $line]} {
            if {[string match "*bbox*" $line]} {
                if {![regexp {^\s+bbox = \([-0-9.]+, [-0-9.]+\) - \([-0-9.]+, [-0-9.]+\) on Layer \S+$} $line]} {
                    error "$path: unreadable bbox '$line'"
                }
                set boxed 1
            }
        } else {
            error "$path: unexpected line '$line'"
        }
    }
    if {!$boxed} { error "$path: violation $count has no bbox" }
    return $count
}

# Last value of each named metric in an ORFS metrics file. Keys repeat where a step reruns.
proc seqreports::metrics {path names} {
    set text [join [seqreports::lines $path] \n]
    set found {}
    foreach name $names {
        set values [regexp -all -inline -- "\"$name\"\\s*:\\s*(-?\[0-9\]+)\\s*\[,\}\]" $text]
        if {[llength $values] == 0} { error "$path: no integer $name" }
        dict set found $name [lindex $values end]
    }
    return $found
}

# DRC markers plus antenna nets left after repair
proc seqreports::violations {drc_path metrics_path} {
    set markers [seqreports::drc_count $drc_path]
    set metrics [seqreports::metrics $metrics_path {
        detailedroute__route__drc_errors detailedroute__antenna__violating__nets
    }]
    set routed [dict get $metrics detailedroute__route__drc_errors]
    if {$routed != $markers} {
        error "$drc_path holds $markers violations where the router counted $routed"
    }
    return [expr {$markers + [dict get $metrics detailedroute__antenna__violating__nets]}]
}

proc seqreports::main {arguments} {
    set usage "usage: tclsh seq_reports.tcl -timing REPORT... -drc DRC_REPORT -metrics ROUTE_JSON"
    set timing {}
    set option ""
    foreach word $arguments {
        if {$word in {-timing -drc -metrics}} {
            set option $word
        } elseif {$option eq "-timing"} {
            lappend timing $word
        } elseif {$option in {-drc -metrics} && ![info exists files($option)]} {
            set files($option) $word
        } else {
            error $usage
        }
    }
    if {![info exists files(-drc)] || ![info exists files(-metrics)] || [llength $timing] == 0} {
        error $usage
    }
    set slacks [seqreports::worst_slacks $timing]
    set count [seqreports::violations $files(-drc) $files(-metrics)]
    puts [format "setup_slack_ns = %.3f" [dict get $slacks setup]]
    puts [format "hold_slack_ns = %.3f" [dict get $slacks hold]]
    puts "violations = $count"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {seqreports::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
