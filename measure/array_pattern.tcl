# Beam direction at each baseband offset from the array sweep, and the pattern table for plotting
# usage: tclsh measure/array_pattern.tcl FOLDER OFFSET_MHZ ...   (reads FOLDER/pattern_OFFSETMHz.txt)

namespace eval pattern {
    variable steered 30.0
}

# Angle and amplitude pairs of one sweep; a missing, short or garbled file fails
proc pattern::read_sweep {path} {
    if {![file exists $path]} {
        error "sweep $path does not exist"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "angle_deg amplitude_v offset_hz"} {
        error "sweep $path has no header"
    }
    set result {}
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            error "sweep $path: line '$line' does not hold three values"
        }
        lassign $words angle amplitude offset
        foreach value [list $angle $amplitude $offset] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "sweep $path: '$value' is no finite number"
            }
        }
        if {$angle <= $previous} {
            error "sweep $path: angles do not rise at $angle"
        }
        if {$amplitude < 0} {
            error "sweep $path: negative amplitude at $angle degrees"
        }
        set previous $angle
        lappend result [list $angle $amplitude]
    }
    if {[llength $result] < 3} {
        error "sweep $path holds [llength $result] angles, too few for a beam"
    }
    return $result
}

# Angle of the largest output, refined by a parabola through it and its neighbours
proc pattern::direction {sweep} {
    set best 0
    for {set i 1} {$i < [llength $sweep]} {incr i} {
        if {[lindex $sweep $i 1] > [lindex $sweep $best 1]} {
            set best $i
        }
    }
    if {[lindex $sweep $best 1] <= 0} {
        error "the sweep holds no output at any angle"
    }
    set angle [lindex $sweep $best 0]
    if {$best == 0 || $best == [llength $sweep] - 1} {
        return $angle
    }
    lassign [lindex $sweep [expr {$best - 1}]] left low
    lassign [lindex $sweep [expr {$best + 1}]] right high
    set peak [lindex $sweep $best 1]
    set step [expr {($right - $left) / 2.0}]
    set curve [expr {$low - 2 * $peak + $high}]
    if {$curve >= 0} {
        return $angle
    }
    return [expr {$angle + 0.5 * $step * ($low - $high) / $curve}]
}

proc pattern::report {folder offsets} {
    variable steered
    set sweeps {}
    foreach offset $offsets {
        lappend sweeps [pattern::read_sweep [file join $folder pattern_${offset}MHz.txt]]
    }
    set angles [lmap point [lindex $sweeps 0] {lindex $point 0}]
    foreach sweep $sweeps offset $offsets {
        if {[lmap point $sweep {lindex $point 0}] ne $angles} {
            error "the sweep at $offset MHz covers other angles"
        }
    }

    # Pattern table in dB below each offset's own peak
    set handle [open [file join $folder pattern.txt] w]
    puts $handle "angle_deg [join [lmap offset $offsets {format %sMHz $offset}] { }]"
    for {set i 0} {$i < [llength $angles]} {incr i} {
        set row [list [lindex $angles $i]]
        foreach sweep $sweeps {
            set peak [tcl::mathfunc::max {*}[lmap point $sweep {lindex $point 1}]]
            set amplitude [expr {max([lindex $sweep $i 1], $peak * 1e-5)}]
            lappend row [format %.3f [expr {20 * log10($amplitude / $peak)}]]
        }
        puts $handle [join $row " "]
    }
    close $handle

    set lines {}
    set directions {}
    foreach sweep $sweeps offset $offsets {
        set direction [pattern::direction $sweep]
        lappend directions $direction
        set peak [tcl::mathfunc::max {*}[lmap point $sweep {lindex $point 1}]]
        lappend lines [format "beam_%s_mhz_deg = %.2f" $offset $direction]
        lappend lines [format "peak_%s_mhz_mv = %.3f" $offset [expr {$peak * 1e3}]]
    }
    set spread [expr {[tcl::mathfunc::max {*}$directions] - [tcl::mathfunc::min {*}$directions]}]
    lappend lines [format "squint_deg = %.2f" $spread]
    lappend lines [format "pointing_error_deg = %.2f" [tcl::mathfunc::max {*}[lmap direction $directions {expr {abs($direction - $steered)}}]]]
    return [join $lines \n]
}

if {[info script] ne $::argv0} {
    return
}
if {[llength $argv] < 2} {
    puts stderr "usage: array_pattern.tcl FOLDER OFFSET_MHZ ..."
    exit 2
}
if {[catch {pattern::report [lindex $argv 0] [lrange $argv 1 end]} message]} {
    puts stderr "array_pattern: $message"
    exit 1
}
puts $message
