# Loaded job-minutes per bench and corner from the run folders of a `signoff run` spec folder.
# usage: tclsh scripts/job_minutes.tcl SPEC_FOLDER
# A run's minutes are its wall time, from its command file to the last file it wrote.

package require fileutil

namespace eval jobs {
    variable columns {tt ss_cold ss_hot ff_hot {tt samples} {ss_cold samples}}
}

proc jobs::column {run} {
    if {![regexp {^(tt|ss_cold|ss_hot|ff_hot)(_|$)} $run -> corner]} {
        # benches with no_corners run once, under their own name
        set corner tt
    }
    if {[regexp {_sample_[0-9]+$} $run]} {
        append corner " samples"
    }
    return $corner
}

# Minutes of one run folder, or an error when it holds no command file
proc jobs::minutes {folder} {
    set command {}
    foreach name {run.log.cmd command.log.cmd} {
        if {[file exists [file join $folder $name]]} {
            set command [file join $folder $name]
            break
        }
    }
    if {$command eq ""} {
        error "$folder holds no run.log.cmd or command.log.cmd"
    }
    set start [file mtime $command]
    set end $start
    foreach path [fileutil::find $folder {file isfile}] {
        set end [expr {max($end, [file mtime $path])}]
    }
    return [expr {($end - $start) / 60.0}]
}

# Dictionary bench -> column -> list of run minutes
proc jobs::collect {spec} {
    if {![file isdirectory $spec]} {
        error "spec folder $spec does not exist"
    }
    set table [dict create]
    foreach benchFolder [lsort [glob -nocomplain -directory $spec -type d *]] {
        set bench [file tail $benchFolder]
        set runs [lsort [glob -nocomplain -directory $benchFolder -type d *]]
        if {[llength $runs] == 0} {
            error "bench folder $benchFolder holds no runs"
        }
        foreach run $runs {
            set column [jobs::column [file tail $run]]
            set minutes {}
            if {[dict exists $table $bench $column]} {
                set minutes [dict get $table $bench $column]
            }
            dict set table $bench $column [linsert $minutes end [jobs::minutes $run]]
        }
    }
    if {[dict size $table] == 0} {
        error "spec folder $spec holds no bench folders"
    }
    return $table
}

proc jobs::cell {minutes} {
    set sum [tcl::mathop::+ 0.0 {*}$minutes]
    if {[llength $minutes] == 1} {
        return [format %.1f $sum]
    }
    return [format "%.0f (%d runs)" $sum [llength $minutes]]
}

proc jobs::table {table} {
    variable columns
    set lines [list "| Bench | [join $columns { | }] | Sum |" "|[string repeat ---| [expr {[llength $columns] + 2}]]"]
    set total 0.0
    dict for {bench cells} $table {
        set row {}
        set sum 0.0
        foreach column $columns {
            if {[dict exists $cells $column]} {
                set minutes [dict get $cells $column]
                set sum [expr {$sum + [tcl::mathop::+ 0.0 {*}$minutes]}]
                lappend row [jobs::cell $minutes]
            } else {
                lappend row ""
            }
        }
        set total [expr {$total + $sum}]
        lappend lines [format "| %s | %s | %.0f |" $bench [join $row { | }] $sum]
    }
    lappend lines [format "| all |%s %.0f |" [string repeat {  |} [llength $columns]] $total]
    return [join $lines \n]
}

if {[file normalize [info script]] ne [file normalize $argv0]} {
    return
}
if {[llength $argv] != 1} {
    puts stderr "usage: job_minutes.tcl SPEC_FOLDER"
    exit 2
}
if {[catch {puts [jobs::table [jobs::collect [lindex $argv 0]]]} message]} {
    puts stderr "job_minutes: $message"
    exit 1
}
