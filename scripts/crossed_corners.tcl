# Runs the block benches at the crossed corners and writes their report
# usage: tclsh scripts/crossed_corners.tcl run ?-runs DIR?
#        tclsh scripts/crossed_corners.tcl report ?-runs DIR? ?-output FILE? ?-commit HASH?

namespace eval crossed {
    variable config crossed/crossed_corners.toml
    # The skewed processes sf and fs go to the switch and logic benches only
    variable plan {
        sampler {ss_cold_rc_low ff_low_rc_high sf fs tt_low_hot tt_high_cold}
        lo {ss_cold_rc_low ff_low_rc_high sf fs tt_low_hot tt_high_cold}
        amp {ss_cold_rc_low ff_low_rc_high tt_low_hot tt_high_cold}
        startup {ss_cold_rc_low ff_low_rc_high tt_low_hot tt_high_cold}
    }
    # Two simulations at a time, one thread each, to share the machine
    variable parallel 2
    variable running 0
    variable queue {}
}

# Running

proc crossed::run {runs} {
    variable plan
    variable parallel
    variable running
    variable queue
    file delete -force $runs
    file mkdir $runs
    dict for {bench corners} $plan {
        foreach corner $corners {
            lappend queue [list $bench $corner]
        }
    }
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $parallel && [llength $queue] > 0} {
            crossed::start $runs {*}[lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait ::crossed::running
    }
}

proc crossed::start {runs bench corner} {
    variable config
    variable running
    set base [file join $runs $bench.$corner]
    set log [open $base.log w]
    set command [list signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $base]
    puts "start $bench at $corner"
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list crossed::collect $channel $log $base $bench $corner]
    incr running
}

proc crossed::collect {channel log base bench corner} {
    variable running
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : 1}]
    }
    close $log
    set handle [open $base.rc w]
    puts $handle $code
    close $handle
    puts "done  $bench at $corner, exit $code"
    incr running -1
}

# Reading a run

# Outcome of one run: a dict with state (ran, "ran, exit N", failed, no figure, missing), error, figures
# (name -> value) and rows (name -> text), from its log and exit code
proc crossed::read_run {runs bench corner} {
    set base [file join $runs $bench.$corner]
    set result [dict create state ran error "" figures {} rows {}]
    if {![file exists $base.log] || ![file exists $base.rc]} {
        return [dict replace $result state missing error "the run left no log or exit code"]
    }
    set handle [open $base.rc r]
    set code [string trim [read $handle]]
    close $handle
    set handle [open $base.log r]
    set lines [split [read $handle] \n]
    close $handle

    set message ""
    set figures [dict create]
    set rows [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {[string first "$bench $corner: " $line] == 0} {
            set body [string range $line [string length "$bench $corner: "] end]
            set pairs [lmap part [split $body ,] {string trim $part}]
            if {[llength $pairs] > 0 && [llength [lsearch -all -inline -not -regexp $pairs {^[^=\s]+=\S+$}]] == 0} {
                foreach pair $pairs {
                    lassign [split $pair =] name value
                    dict set figures $name $value
                }
            } elseif {$message eq ""} {
                set message $body
            }
        } elseif {[regexp {^row ([^,]+), ([^:]+): (.*)$} $line -> row status detail]} {
            if {[regexp {^not measured} $status]} {
                dict set rows $row $status
            } else {
                regsub {;.*$} $detail "" detail
                regsub " at [string map {. \\.} $corner]\$" $detail "" detail
                dict set rows $row "$status: $detail"
            }
        }
    }
    if {$message eq ""} {
        foreach line $lines {
            if {[string trim $line] ne ""} {
                set message [string trim $line]
                break
            }
        }
    }
    if {$message eq ""} {
        set message "the log is empty"
    }

    # signoff sim also exits 1 when a row is missed, so only a run without figures has failed
    dict set result figures $figures
    dict set result rows $rows
    if {![string is integer -strict $code]} {
        return [dict replace $result state failed error "unreadable exit code '$code': $message"]
    }
    if {[dict size $figures] == 0} {
        if {$code != 0} {
            return [dict replace $result state failed error "exit $code: $message"]
        }
        return [dict replace $result state "no figure" error $message]
    }
    if {$code != 0} {
        dict set result state "ran, exit $code"
    }
    return $result
}

# Report

proc crossed::escape {text} {
    return [string map {| \\|} $text]
}

proc crossed::cell {entries name} {
    if {[dict exists $entries $name]} {
        return [crossed::escape [dict get $entries $name]]
    }
    return none
}

proc crossed::report {runs commit} {
    variable plan
    variable config
    set lines {}
    lappend lines "# Crossed corners"
    lappend lines ""
    lappend lines "<!-- Generated by `make crossed` from commit $commit; edit scripts/crossed_corners.tcl or $config, not this file. -->"
    lappend lines ""
    lappend lines "The block benches were run once at each corner of $config with"
    lappend lines "`signoff sim $config BENCH --corner CORNER --samples 0`, at commit $commit, on the"
    lappend lines "schematics. These corners lie outside the specification's, so nothing here is a sign-off."
    lappend lines "A row line reads as signoff printed it. A run that failed or printed no figure shows the first"
    lappend lines "line of its error, and its figures read \"none\"."
    dict for {bench corners} $plan {
        set outcomes [dict create]
        set figureNames {}
        set rowNames {}
        foreach corner $corners {
            set outcome [crossed::read_run $runs $bench $corner]
            dict set outcomes $corner $outcome
            foreach name [dict keys [dict get $outcome figures]] {
                if {$name ni $figureNames} {
                    lappend figureNames $name
                }
            }
            foreach name [dict keys [dict get $outcome rows]] {
                if {$name ni $rowNames} {
                    lappend rowNames $name
                }
            }
        }

        lappend lines "" "## $bench" ""
        lappend lines "| | [join $corners { | }] |"
        lappend lines "|---[string repeat {|---} [llength $corners]]|"
        set cells {}
        foreach corner $corners {
            set outcome [dict get $outcomes $corner]
            if {[string match ran* [dict get $outcome state]]} {
                lappend cells [dict get $outcome state]
            } else {
                lappend cells [crossed::escape "[dict get $outcome state]: [dict get $outcome error]"]
            }
        }
        lappend lines "| run | [join $cells { | }] |"
        foreach name $figureNames {
            set cells {}
            foreach corner $corners {
                lappend cells [crossed::cell [dict get $outcomes $corner figures] $name]
            }
            lappend lines "| $name | [join $cells { | }] |"
        }
        foreach name $rowNames {
            set cells {}
            foreach corner $corners {
                lappend cells [crossed::cell [dict get $outcomes $corner rows] $name]
            }
            lappend lines "| row $name | [join $cells { | }] |"
        }
    }
    return [join $lines \n]
}

proc crossed::main {arguments} {
    set command [lindex $arguments 0]
    set options [dict create runs build/crossed output doc/crossed_corners.md commit ""]
    set rest [lrange $arguments 1 end]
    if {$command ni {run report} || [llength $rest] % 2} {
        error "usage: crossed_corners.tcl run ?-runs DIR? | report ?-runs DIR? ?-output FILE? ?-commit HASH?"
    }
    foreach {key value} $rest {
        set key [string trimleft $key -]
        if {![dict exists $options $key]} {
            error "unknown option -$key"
        }
        dict set options $key $value
    }
    if {$command eq "run"} {
        crossed::run [dict get $options runs]
        return
    }
    if {[dict get $options commit] eq ""} {
        dict set options commit [exec git rev-parse --short HEAD]
    }
    set text [crossed::report [dict get $options runs] [dict get $options commit]]
    file mkdir [file dirname [dict get $options output]]
    set handle [open [dict get $options output] w]
    puts $handle $text
    close $handle
    puts "wrote [dict get $options output]: [crossed::failures [dict get $options runs]] runs failed or printed no figure"
}

proc crossed::failures {runs} {
    variable plan
    set count 0
    dict for {bench corners} $plan {
        foreach corner $corners {
            if {![string match ran* [dict get [crossed::read_run $runs $bench $corner] state]]} {
                incr count
            }
        }
    }
    return $count
}

if {[info script] eq $::argv0} {
    if {[catch {crossed::main $argv} message]} {
        puts stderr "crossed_corners: $message"
        exit 1
    }
}
