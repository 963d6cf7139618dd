# Window margins, resample guard, pulse slots, peaks and phase edges of the LO generator

source [file join [file dirname [info script]] waves.tcl]

namespace eval lo {
    # Gate voltage at which a mixer switch passing 0.45 V starts to conduct at ff_hot
    variable switchLevel 0.8
    variable outputs {ap an bp bn}
}

proc lo::edges {data name level after} {
    set result {}
    foreach crossing [waves::crossings [waves::time $data] [waves::column $data $name] $level] {
        if {[lindex $crossing 0] >= $after} {
            lappend result $crossing
        }
    }
    return $result
}

# Pulses of one signal as {rise fall} pairs, whole pulses only
proc lo::pulses {data name level after} {
    set result {}
    set rise ""
    foreach crossing [lo::edges $data $name $level $after] {
        lassign $crossing time direction
        if {$direction eq "rise"} {
            set rise $time
        } elseif {$rise ne ""} {
            lappend result [list $rise $time]
            set rise ""
        }
    }
    return $result
}

# Windows of the LO generator: the phase whose rise starts a gated pulse, the phase edge that ends
# the last one, and the window bits. Each antenna has a window for its positive pulses (ended by
# E falling, which is /E rising) and one for its negative pulses (ended by E rising); the
# resampler's ends with er falling.
proc lo::ring {ring} {
    set rings [dict create \
        a {start sa end eba edge rise bits {wpa1 wpa0}} \
        an {start sba end ea edge rise bits {ja1 ja0}} \
        b {start sb end ebb edge rise bits {wpb1 wpb0}} \
        bn {start sbb end eb edge rise bits {jb1 jb0}} \
        r {start sr end er edge fall bits {jr1 jr0}}]
    if {![dict exists $rings $ring]} {
        error "no window ring $ring"
    }
    return [dict get $rings $ring]
}

proc lo::rings {} {
    return {a an b bn r}
}

# Margins of one window: from each window-bit change to the next rise of the starting phase
# (margin), and from the last ending edge to the change (order). Returns {margin order} in
# seconds, the smallest of each.
proc lo::ring_margins {data ring level after} {
    set names [lo::ring $ring]
    set starts {}
    foreach crossing [lo::edges $data [dict get $names start] $level 0] {
        if {[lindex $crossing 1] eq "rise"} {
            lappend starts [lindex $crossing 0]
        }
    }
    set ends {}
    foreach crossing [lo::edges $data [dict get $names end] $level 0] {
        if {[lindex $crossing 1] eq [dict get $names edge]} {
            lappend ends [lindex $crossing 0]
        }
    }
    set changes {}
    foreach bit [dict get $names bits] {
        foreach crossing [lo::edges $data $bit $level $after] {
            lappend changes [lindex $crossing 0]
        }
    }
    if {[llength $changes] == 0} {
        error "the window bits of ring $ring never change after [format %.3g $after] s"
    }
    if {[llength $starts] == 0} {
        error "the starting phase [dict get $names start] never rises"
    }
    if {[llength $ends] == 0} {
        error "the ending phase [dict get $names end] never has a [dict get $names edge]"
    }

    set margin Inf
    set order Inf
    foreach change $changes {
        foreach rise $starts {
            if {$rise > $change} {
                set margin [expr {min($margin, $rise - $change)}]
                break
            }
        }
        set last ""
        foreach end $ends {
            if {$end >= $change} {
                break
            }
            set last $end
        }
        if {$last ne ""} {
            set order [expr {min($order, $change - $last)}]
        }
    }
    if {$margin == Inf} {
        error "the starting phase [dict get $names start] never rises after a window change of ring $ring"
    }
    if {$order == Inf} {
        error "the ending phase [dict get $names end] has no [dict get $names edge] before a window change of ring $ring"
    }
    return [list $margin $order]
}

# Lowest peak of the antenna and resample gates, each pulse's maximum between its crossings of
# the switch threshold. A gate with no whole pulse above the threshold counts with its highest
# value after `after`, so a collapsed gate reads low instead of dropping out.
proc lo::lowest_peak {data after} {
    variable switchLevel
    variable outputs
    set names {}
    foreach output $outputs {
        for {set branch 0} {$branch < 4} {incr branch} {
            lappend names lo_$output$branch
        }
    }
    for {set branch 0} {$branch < 4} {incr branch} {
        lappend names rs$branch
    }

    set time [waves::time $data]
    set lowest Inf
    foreach name $names {
        set values [waves::column $data $name]
        set pulses [lo::pulses $data $name $switchLevel $after]
        if {[llength $pulses] == 0} {
            set highest -Inf
            foreach t $time value $values {
                if {$t >= $after} {
                    set highest [expr {max($highest, $value)}]
                }
            }
            set lowest [expr {min($lowest, $highest)}]
            continue
        }
        set index 0
        foreach pulse $pulses {
            lassign $pulse rise fall
            set peak $switchLevel
            while {[lindex $time $index] <= $rise} {
                incr index
            }
            while {[lindex $time $index] < $fall} {
                set peak [expr {max($peak, [lindex $values $index])}]
                incr index
            }
            set lowest [expr {min($lowest, $peak)}]
        }
    }
    return $lowest
}

# Mean rising and falling edge of each phase buffer after `after`, less its nominal place in the
# cycle (rising at p quarters, falling half a cycle later). Returns a dict rise|fall -> list of
# four offsets in seconds, each in [-period/2, period/2).
proc lo::phase_offsets {data level after {origin 1e-9} {period 1e-9}} {
    set result [dict create rise {} fall {}]
    for {set phase 0} {$phase < 4} {incr phase} {
        set nominal [dict create rise [expr {$phase * $period / 4}] fall [expr {($phase * 0.25 + 0.5) * $period}]]
        set residues [dict create rise {} fall {}]
        foreach crossing [lo::edges $data ph$phase $level $after] {
            lassign $crossing time direction
            dict lappend residues $direction [expr {$time - $origin - [dict get $nominal $direction]}]
        }
        foreach direction {rise fall} {
            set list [dict get $residues $direction]
            if {[llength $list] < 2} {
                error "ph$phase has [llength $list] ${direction}s after [format %.3g $after] s, too few for a mean edge"
            }
            dict lappend result $direction [lo::circular_mean $list $period]
        }
    }
    return $result
}

# Mean of times modulo period, in [-period/2, period/2). Every value is first brought within half
# a period of the first one, so edges that straddle the cycle boundary average to the boundary.
proc lo::circular_mean {values period} {
    set reference [lindex $values 0]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value - round(($value - $reference) / $period) * $period}]
    }
    return [lo::wrap [expr {$sum / [llength $values]}] $period]
}

proc lo::wrap {value period} {
    return [expr {$value - floor($value / $period + 0.5) * $period}]
}

# Largest minus smallest of offsets taken modulo period
proc lo::spread {offsets period} {
    set reference [lindex $offsets 0]
    set unwrapped {}
    foreach offset $offsets {
        lappend unwrapped [expr {$reference + [lo::wrap [expr {$offset - $reference}] $period]}]
    }
    return [expr {[tcl::mathfunc::max {*}$unwrapped] - [tcl::mathfunc::min {*}$unwrapped]}]
}

# Smallest separation between a resample pulse and an antenna pulse of the same branch, both
# taken at the switch threshold; negative where they overlap
proc lo::resample_guard {data after} {
    variable switchLevel
    variable outputs
    set smallest Inf
    set count 0
    for {set branch 0} {$branch < 4} {incr branch} {
        set resamples [lo::pulses $data rs$branch $switchLevel $after]
        if {[llength $resamples] == 0} {
            error "rs$branch never pulses above $switchLevel V"
        }
        foreach output $outputs {
            foreach pulse [lo::pulses $data lo_$output$branch $switchLevel $after] {
                lassign $pulse rise fall
                foreach resample $resamples {
                    lassign $resample start stop
                    set smallest [expr {min($smallest, max($rise - $stop, $start - $fall))}]
                    incr count
                }
            }
        }
    }
    if {$count == 0} {
        error "no antenna pulse to guard against"
    }
    return $smallest
}

# Count pulses out of their slot. Slots follow from antenna A's positive pulse of branch 0.
proc lo::slot_errors {data level after codeA codeB {tolerance 100e-12} {period 1e-9}} {
    set codes [dict create a [expr {min($codeA, 12)}] b [expr {min($codeB, 12)}]]
    set reference [lo::pulses $data lo_ap0 $level $after]
    if {[llength $reference] < 2} {
        error "lo_ap0 pulses fewer than twice"
    }
    set frame [expr {[lindex $reference 0 0] - [dict get $codes a] * $period / 4}]
    set end [lindex [waves::time $data] end]
    set errors 0
    foreach antenna {a b} {
        foreach sign {p n} {
            for {set branch 0} {$branch < 4} {incr branch} {
                set offset [expr {($branch + [dict get $codes $antenna] / 4.0 + ($sign eq "n" ? 0.5 : 0)) * $period}]
                incr errors [lo::slot_check $data lo_$antenna$sign$branch $level $after $frame $offset \
                    [expr {$period / 4}] $tolerance $period $end]
            }
        }
    }
    for {set branch 0} {$branch < 4} {incr branch} {
        set offset [expr {($branch + 3.75) * $period}]
        incr errors [lo::slot_check $data rs$branch $level $after $frame $offset "" [expr {1.5 * $tolerance}] $period $end]
    }
    return $errors
}

# Pulses of one output that miss its slot (start within tolerance, width within tolerance),
# plus slots in the window that have no pulse
proc lo::slot_check {data name level after frame offset width tolerance period end} {
    set pulses [lo::pulses $data $name $level $after]
    set errors 0
    set matched {}
    foreach pulse $pulses {
        lassign $pulse rise fall
        set phase [expr {fmod($rise - $frame - $offset, 4 * $period)}]
        if {$phase < 0} {
            set phase [expr {$phase + 4 * $period}]
        }
        set miss [expr {min($phase, 4 * $period - $phase)}]
        if {$miss > $tolerance || ($width ne "" && abs($fall - $rise - $width) > $tolerance)} {
            incr errors
        } else {
            lappend matched [expr {round(($rise - $frame - $offset) / (4 * $period))}]
        }
    }
    set first [expr {int(ceil(($after - $frame - $offset) / (4 * $period)))}]
    set last [expr {int(floor(($end - $frame - $offset - $period) / (4 * $period)))}]
    for {set frameIndex $first} {$frameIndex <= $last} {incr frameIndex} {
        if {$frameIndex ni $matched} {
            incr errors
        }
    }
    return $errors
}
