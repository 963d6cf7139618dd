# Window margins, resample guard and pulse slots of the LO generator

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

# Smallest time from a window change to the next gated pulse (after) and from the last gated
# pulse to the change (order). Returns {after order} in seconds.
proc lo::window_margins {data level after} {
    variable outputs
    set smallestAfter Inf
    set smallestOrder Inf
    set changes 0
    foreach output $outputs {
        set quarter "q[string index $output 0]_[expr {[string index $output 1] eq "p" ? "p" : "n"}]"
        set gated [lo::pulses $data $quarter $level 0]
        if {[llength $gated] == 0} {
            error "quarter pulse $quarter never pulses"
        }
        for {set branch 0} {$branch < 4} {incr branch} {
            foreach change [lo::edges $data win_$output$branch $level $after] {
                set time [lindex $change 0]
                set next ""
                set last ""
                foreach pulse $gated {
                    lassign $pulse rise fall
                    if {$rise > $time && $next eq ""} {
                        set next $rise
                    }
                    if {$fall < $time} {
                        set last $fall
                    }
                    if {$rise <= $time && $fall >= $time} {
                        set next $time
                        set last $time
                    }
                }
                if {$next ne ""} {
                    set smallestAfter [expr {min($smallestAfter, $next - $time)}]
                }
                if {$last ne ""} {
                    set smallestOrder [expr {min($smallestOrder, $time - $last)}]
                }
                incr changes
            }
        }
    }
    if {$changes == 0} {
        error "no window changed after [format %.3g $after] s"
    }
    return [list $smallestAfter $smallestOrder]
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
