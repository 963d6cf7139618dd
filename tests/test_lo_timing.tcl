source [file join $root measure lo_timing.tcl]

# Trapezoid pulses between mid-edge times, 40 ps edges, 0 to 1.8 V
proc trapezoids {time intervals} {
    set step [expr {[lindex $time 1] - [lindex $time 0]}]
    set origin [lindex $time 0]
    set values [lrepeat [llength $time] 0.0]
    foreach interval $intervals {
        lassign $interval start stop
        set first [expr {max(0, int(floor(($start - 20e-12 - $origin) / $step)))}]
        set last [expr {min([llength $time] - 1, int(ceil(($stop + 20e-12 - $origin) / $step)))}]
        for {set i $first} {$i <= $last} {incr i} {
            set t [lindex $time $i]
            set up [expr {min(1.0, max(0.0, ($t - $start + 20e-12) / 40e-12))}]
            set down [expr {min(1.0, max(0.0, ($stop + 20e-12 - $t) / 40e-12))}]
            lset values $i [expr {max([lindex $values $i], 1.8 * min($up, $down))}]
        }
    }
    return $values
}

# Ideal LO waves for code_a 0 and code_b 12; the advances are the window changes before the gated pulses
proc idealLo {advance negativeAdvance before after {moved ""}} {
    set frame 2e-9
    set time {}
    for {set t 0} {$t <= 30e-9 + 1e-15} {set t [expr {$t + 5e-12}]} {
        lappend time $t
    }
    set columns [dict create time $time]
    set quarters [dict create qa_p 0 qa_n 0.5 qb_p 0 qb_n 0.5]
    dict for {name start} $quarters {
        set intervals {}
        for {set n -2} {$n < 30} {incr n} {
            lappend intervals [list [expr {$frame + ($n + $start) * 1e-9}] [expr {$frame + ($n + $start + 0.25) * 1e-9}]]
        }
        dict set columns v($name) [trapezoids $time $intervals]
    }
    set starts [dict create ap 0 an 0.5 bp 3 bn 3.5]
    for {set k 0} {$k < 4} {incr k} {
        dict for {output start} $starts {
            set pulses {}
            set windows {}
            set windowAdvance [expr {[string index $output 1] eq "p" ? $advance : $negativeAdvance}]
            for {set j -1} {$j < 8} {incr j} {
                set at [expr {$frame + ($k + $start + 4 * $j) * 1e-9}]
                if {"lo_$output$k" eq $moved} {
                    set at [expr {$at + 1e-9}]
                }
                lappend pulses [list $at [expr {$at + 0.25e-9}]]
                lappend windows [list [expr {$at - $windowAdvance}] [expr {$at + 1e-9 - $windowAdvance}]]
            }
            dict set columns v(xlo.lo_$output$k) [trapezoids $time $pulses]
            dict set columns v(xlo.win_$output$k) [trapezoids $time $windows]
        }
        set resamples {}
        for {set j -1} {$j < 8} {incr j} {
            set at [expr {$frame + ($k + 3.75 + 4 * $j) * 1e-9}]
            lappend resamples [list [expr {$at + $before}] [expr {$at + 0.25e-9 - $after}]]
        }
        dict set columns v(rs$k) [trapezoids $time $resamples]
    }
    return [dict create names [dict keys $columns] columns $columns]
}

set ideal [idealLo 150e-12 200e-12 30e-12 50e-12]

test "window margin and order from ideal waves" {
    lassign [lo::window_margins $ideal 0.9 10e-9] margin order
    near [expr {$margin * 1e12}] 150 0.5
    near [expr {$order * 1e12}] 550 0.5
}

test "window margin picks the worst in either order" {
    lassign [lo::window_margins [idealLo 200e-12 150e-12 30e-12 50e-12] 0.9 10e-9] margin order
    near [expr {$margin * 1e12}] 150 0.5
    near [expr {$order * 1e12}] 550 0.5
}

test "resample guard at the switch threshold" {
    near [expr {[lo::resample_guard $ideal 10e-9] * 1e12}] 25.6 0.5
}

test "resample guard picks the worse side in either order" {
    near [expr {[lo::resample_guard [idealLo 150e-12 200e-12 50e-12 30e-12] 10e-9] * 1e12}] 25.6 0.5
}

test "overlapping resample gives a negative guard" {
    expr {[lo::resample_guard [idealLo 150e-12 200e-12 -30e-12 50e-12] 10e-9] < -20e-12}
}

test "ideal pulses sit in their slots" {
    expr {[lo::slot_errors $ideal 0.9 10e-9 0 12] == 0}
}

test "a pulse one cycle late is a slot error" {
    expr {[lo::slot_errors [idealLo 150e-12 200e-12 30e-12 50e-12 lo_bp2] 0.9 10e-9 0 12] > 0}
}

test "swapped codes are slot errors" {
    expr {[lo::slot_errors $ideal 0.9 10e-9 12 0] > 0}
}

test "clamped code 15 reads as 12" {
    expr {[lo::slot_errors $ideal 0.9 10e-9 0 15] == 0}
}

test "a missing window fails" {
    set broken $ideal
    dict set broken names [lsearch -all -inline -not [dict get $ideal names] v(xlo.win_bn3)]
    fails {lo::window_margins $broken 0.9 10e-9} {no vector win_bn3}
}
