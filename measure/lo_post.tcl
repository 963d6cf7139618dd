# Prints the LO generator's figures, each the worst over the runs of every code pair
# usage: tclsh measure/lo_post.tcl FOLDER A,B A,B ...   (reads FOLDER/lo_wave_A_B.txt)

source [file join [file dirname [info script]] lo_timing.tcl]

namespace eval lo_post {
    # Judge from 10 ns on: the counter is released at 3 ns
    variable after 10e-9
    variable period 1e-9
}

proc lo_post::pairs {words} {
    if {[llength $words] < 2} {
        error "need two or more code pairs, so that the code shift of the phase edges can be measured"
    }
    set result {}
    foreach word $words {
        if {![regexp {^(\d+),(\d+)$} $word -> codeA codeB] || $codeA > 15 || $codeB > 15} {
            error "code pair '$word' is not A,B with codes from 0 to 15"
        }
        lappend result [list [scan $codeA %d] [scan $codeB %d]]
    }
    return $result
}

proc lo_post::measure {folder pairs vdd} {
    variable after
    variable period
    set level [expr {$vdd / 2.0}]
    set margin Inf
    set order Inf
    set guard Inf
    set slots 0
    set peak Inf
    set spread 0.0
    set offsets {}
    foreach pair $pairs {
        lassign $pair codeA codeB
        set data [waves::read [file join $folder lo_wave_${codeA}_${codeB}.txt]]

        foreach ring [lo::rings] {
            lassign [lo::ring_margins $data $ring $level $after] ringMargin ringOrder
            set margin [expr {min($margin, $ringMargin)}]
            set order [expr {min($order, $ringOrder)}]
        }
        set guard [expr {min($guard, [lo::resample_guard $data $after])}]
        incr slots [lo::slot_errors $data $level $after $codeA $codeB]
        set peak [expr {min($peak, [lo::lowest_peak $data $after])}]

        set edges [lo::phase_offsets $data $level $after]
        foreach direction {rise fall} {
            set spread [expr {max($spread, [lo::spread [dict get $edges $direction] $period])}]
        }
        lappend offsets $edges
    }

    # Code shift: every edge of every phase, largest spread over the code pairs
    set shift 0.0
    foreach direction {rise fall} {
        for {set phase 0} {$phase < 4} {incr phase} {
            set edge {}
            foreach edges $offsets {
                lappend edge [lindex [dict get $edges $direction] $phase]
            }
            set shift [expr {max($shift, [lo::spread $edge $period])}]
        }
    }

    set lines {}
    lappend lines [format "margin_ps = %.2f" [expr {$margin * 1e12}]]
    lappend lines [format "order_ps = %.2f" [expr {$order * 1e12}]]
    lappend lines [format "guard_ps = %.2f" [expr {$guard * 1e12}]]
    lappend lines "slot_errors = $slots"
    lappend lines [format "peak_pct = %.2f" [expr {100.0 * $peak / $vdd}]]
    lappend lines [format "edge_spread_ps = %.2f" [expr {$spread * 1e12}]]
    foreach direction {rise fall} {
        for {set phase 0} {$phase < 4} {incr phase} {
            lappend lines [format "edge_%s_ph%d_ps = %.2f" $direction $phase [expr {[lindex [dict get [lindex $offsets 0] $direction] $phase] * 1e12}]]
        }
    }
    lappend lines [format "code_shift_ps = %.2f" [expr {$shift * 1e12}]]
    return [join $lines \n]
}

if {[info script] ne $::argv0} {
    return
}
if {[llength $argv] < 1} {
    puts stderr "usage: lo_post.tcl FOLDER A,B A,B ..."
    exit 2
}
if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)] || $env(SIGNOFF_VDD) <= 0} {
    puts stderr "lo_post: SIGNOFF_VDD is not set to a positive number"
    exit 2
}
if {[catch {
    set pairs [lo_post::pairs [lrange $argv 1 end]]
    set text [lo_post::measure [lindex $argv 0] $pairs $env(SIGNOFF_VDD)]
} message]} {
    puts stderr "lo_post: $message"
    exit 1
}
puts $text
