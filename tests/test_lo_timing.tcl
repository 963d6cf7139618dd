source [file join $root measure lo_post.tcl]

# Trapezoid pulses between mid-edge times, 40 ps edges, 0 V to height
proc trapezoids {time intervals {height 1.8}} {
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
            lset values $i [expr {max([lindex $values $i], $height * min($up, $down))}]
        }
    }
    return $values
}

# Ideal LO generator waves over 30 ns in 10 ps steps; the options override the defaults below.
# rings holds {margin order} of each window ring, rise and fall each phase's edge offsets, jitter
# an alternating shift of the rising edges, before and after shorten the resample pulses.
proc loWaves {args} {
    set options [dict merge [dict create \
        codes {0 12} \
        rings {a {200e-12 300e-12} an {210e-12 310e-12} b {150e-12 400e-12} bn {160e-12 410e-12} r {250e-12 120e-12}} \
        rise {50e-12 53e-12 48e-12 55e-12} \
        fall {60e-12 58e-12 62e-12 57e-12} \
        jitter {0 0 0 0} \
        before 30e-12 after 50e-12 \
        heights {} late "" flat ""] $args]
    set time {}
    for {set i 0} {$i <= 3000} {incr i} {
        lappend time [expr {$i * 10e-12}]
    }
    set columns [dict create time $time]

    # Phase buffers, clk_ip rising at 1 ns
    for {set phase 0} {$phase < 4} {incr phase} {
        set intervals {}
        for {set n -1} {$n < 31} {incr n} {
            set sign [expr {$n % 2 ? 1 : -1}]
            set nominal [expr {1e-9 + $n * 1e-9 + $phase * 250e-12}]
            lappend intervals [list \
                [expr {$nominal + [lindex [dict get $options rise] $phase] + $sign * [lindex [dict get $options jitter] $phase]}] \
                [expr {$nominal + 500e-12 + [lindex [dict get $options fall] $phase]}]]
        }
        dict set columns v(ph$phase) [trapezoids $time $intervals]
    }

    # Windows: the starting phase rises 50 ps into each cycle, the bits change `margin`
    # before it, and the ending phase rises `order` before the change
    dict for {ring pair} [dict get $options rings] {
        lassign $pair margin order
        set names [lo::ring $ring]
        lassign [dict get $names bits] bitName1 bitName0
        set change [expr {50e-12 - $margin}]
        set starts {}
        set ends {}
        set bit0 {}
        set bit1 {}
        for {set n -1} {$n < 31} {incr n} {
            set end [expr {$n * 1e-9 + $change - $order}]
            lappend starts [list [expr {$n * 1e-9 + 50e-12}] [expr {$n * 1e-9 + 300e-12}]]
            if {[dict get $names edge] eq "rise"} {
                lappend ends [list $end [expr {$end + 250e-12}]]
            } else {
                lappend ends [list [expr {$end - 250e-12}] $end]
            }
            if {$n % 4 == 0} {
                lappend bit0 [list [expr {$n * 1e-9 + $change}] [expr {($n + 2) * 1e-9 + $change}]]
                lappend bit1 [list [expr {($n + 1) * 1e-9 + $change}] [expr {($n + 3) * 1e-9 + $change}]]
            }
        }
        dict set columns v(xlo.[dict get $names start]) [trapezoids $time $starts]
        dict set columns v(xlo.[dict get $names end]) [trapezoids $time $ends]
        if {$ring eq [dict get $options flat]} {
            dict set columns v(xlo.$bitName0) [lrepeat [llength $time] 0.0]
            dict set columns v(xlo.$bitName1) [lrepeat [llength $time] 1.8]
        } else {
            dict set columns v(xlo.$bitName0) [trapezoids $time $bit0]
            dict set columns v(xlo.$bitName1) [trapezoids $time $bit1]
        }
    }

    # Antenna and resample gates in a frame starting at 2 ns
    set frame 2e-9
    lassign [dict get $options codes] codeA codeB
    set starts [dict create \
        ap [expr {min($codeA, 12) / 4.0}] an [expr {min($codeA, 12) / 4.0 + 0.5}] \
        bp [expr {min($codeB, 12) / 4.0}] bn [expr {min($codeB, 12) / 4.0 + 0.5}]]
    set heights [dict get $options heights]
    for {set k 0} {$k < 4} {incr k} {
        dict for {output start} $starts {
            set name lo_$output$k
            set pulses {}
            for {set j -1} {$j < 8} {incr j} {
                set at [expr {$frame + ($k + $start + 4 * $j) * 1e-9}]
                if {$name eq [dict get $options late]} {
                    set at [expr {$at + 1e-9}]
                }
                lappend pulses [list $at [expr {$at + 250e-12}]]
            }
            set height [expr {[dict exists $heights $name] ? [dict get $heights $name] : 1.8}]
            dict set columns v($name) [trapezoids $time $pulses $height]
        }
        set resamples {}
        for {set j -1} {$j < 8} {incr j} {
            set at [expr {$frame + ($k + 3.75 + 4 * $j) * 1e-9}]
            if {"rs$k" eq [dict get $options late]} {
                set at [expr {$at + 1e-9}]
            }
            lappend resamples [list [expr {$at + [dict get $options before]}] [expr {$at + 250e-12 - [dict get $options after]}]]
        }
        set height [expr {[dict exists $heights rs$k] ? [dict get $heights rs$k] : 1.8}]
        dict set columns v(rs$k) [trapezoids $time $resamples $height]
    }
    return [dict create names [dict keys $columns] columns $columns]
}

proc writeWaves {path data} {
    set names [dict get $data names]
    set handle [open $path w]
    puts $handle [join $names " "]
    set columns [lmap name $names {dict get $data columns $name}]
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        puts $handle [join [lmap column $columns {format %.6g [lindex $column $i]}] " "]
    }
    close $handle
}

proc figureOf {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

set loFolder [file join $root build tests lo]
file delete -force $loFolder
file mkdir $loFolder

# Writes one wave file for each {codeA codeB options} and measures them in that order
proc loMeasure {runs} {
    global loFolder
    set pairs {}
    foreach run $runs {
        lassign $run codeA codeB options
        writeWaves [file join $loFolder lo_wave_${codeA}_${codeB}.txt] [loWaves codes [list $codeA $codeB] {*}$options]
        lappend pairs [list $codeA $codeB]
    }
    return [lo_post::measure $loFolder $pairs 1.8]
}

set ideal [loWaves]

# Window rings

test "window ring margins and orders from ideal waves" {
    foreach {ring margin order} {a 200 300 an 210 310 b 150 400 bn 160 410 r 250 120} {
        lassign [lo::ring_margins $ideal $ring 0.9 10e-9] gotMargin gotOrder
        near [expr {$gotMargin * 1e12}] $margin 0.01
        near [expr {$gotOrder * 1e12}] $order 0.01
    }
}

test "a ring whose window bits never change fails" {
    fails {lo::ring_margins [loWaves flat b] b 0.9 10e-9} {bits of ring b never change}
}

test "margin and order take the worst ring and file" {
    set text [loMeasure {{0 12 {}} {6 11 {rings {a {130e-12 300e-12} an {210e-12 310e-12} b {150e-12 400e-12} bn {160e-12 410e-12} r {250e-12 90e-12}}}}}]
    near [figureOf $text margin_ps] 130 0.01
    near [figureOf $text order_ps] 90 0.01
}

test "margin and order take the worst with files and rings in the other order" {
    set text [loMeasure {{6 11 {rings {a {150e-12 90e-12} an {210e-12 310e-12} b {130e-12 400e-12} bn {160e-12 410e-12} r {250e-12 300e-12}}}} {0 12 {}}}]
    near [figureOf $text margin_ps] 130 0.01
    near [figureOf $text order_ps] 90 0.01
}

# Resample guard

test "resample guard at the switch threshold" {
    near [expr {[lo::resample_guard $ideal 10e-9] * 1e12}] 25.56 0.01
}

test "resample guard picks the worse side in either order" {
    near [expr {[lo::resample_guard [loWaves before 50e-12 after 30e-12] 10e-9] * 1e12}] 25.56 0.01
}

test "overlapping resample gives a negative guard" {
    expr {[lo::resample_guard [loWaves before -30e-12] 10e-9] < -20e-12}
}

test "guard takes the worse file in either order" {
    near [figureOf [loMeasure {{6 11 {}} {0 12 {}}}] guard_ps] 25.56 0.01
    near [figureOf [loMeasure {{0 12 {}} {6 11 {}}}] guard_ps] 25.56 0.01
}

# Slots

test "ideal pulses sit in their slots" {
    expr {[lo::slot_errors $ideal 0.9 10e-9 0 12] == 0 && [lo::slot_errors [loWaves codes {6 11}] 0.9 10e-9 6 11] == 0}
}

test "a pulse one cycle late is a slot error" {
    expr {[lo::slot_errors [loWaves late lo_bp2] 0.9 10e-9 0 12] > 0}
}

test "swapped codes are slot errors" {
    expr {[lo::slot_errors $ideal 0.9 10e-9 12 0] > 0}
}

test "clamped code 15 reads as 12" {
    expr {[lo::slot_errors $ideal 0.9 10e-9 0 15] == 0}
}

test "slot errors add up over the files" {
    set first [lo::slot_errors [loWaves late lo_an1] 0.9 10e-9 0 12]
    set second [lo::slot_errors [loWaves codes {6 11} late rs3] 0.9 10e-9 6 11]
    set text [loMeasure {{0 12 {late lo_an1}} {6 11 {late rs3}}}]
    expr {$first > 0 && $second > 0 && [figureOf $text slot_errors] == $first + $second}
}

# Peaks

test "lowest peak of the antenna and resample gates" {
    near [expr {[lo::lowest_peak [loWaves heights {lo_bn2 1.7 rs1 1.62}] 10e-9] / 1.8 * 100}] 90 1e-9
}

test "lowest peak in the other order" {
    near [expr {[lo::lowest_peak [loWaves heights {lo_bn2 1.62 rs1 1.7}] 10e-9] / 1.8 * 100}] 90 1e-9
}

test "a gate that never reaches the switch threshold counts with its highest value" {
    near [lo::lowest_peak [loWaves heights {lo_ap3 0.5}] 10e-9] 0.5 1e-9
}

test "peak takes the worse file in either order" {
    set one [figureOf [loMeasure {{0 12 {heights {rs2 1.62}}} {6 11 {heights {lo_ap0 1.71}}}}] peak_pct]
    set other [figureOf [loMeasure {{6 11 {heights {lo_ap0 1.71}}} {0 12 {heights {rs2 1.62}}}}] peak_pct]
    expr {[near $one 90 0.01] && [near $other 90 0.01]}
}

# Phase edges

test "phase offsets and spread from ideal waves" {
    set offsets [lo::phase_offsets $ideal 0.9 10e-9]
    foreach direction {rise fall} expected {{50 53 48 55} {60 58 62 57}} {
        foreach got [dict get $offsets $direction] want $expected {
            near [expr {$got * 1e12}] $want 0.01
        }
    }
    set text [loMeasure {{0 12 {}} {6 11 {}}}]
    near [figureOf $text edge_spread_ps] 7 0.01
    near [figureOf $text edge_rise_ph3_ps] 55 0.01
    near [figureOf $text edge_fall_ph2_ps] 62 0.01
    near [figureOf $text code_shift_ps] 0 0.01
}

test "edge spread takes the worse of rising and falling edges" {
    set text [loMeasure {{0 12 {rise {60e-12 58e-12 62e-12 57e-12} fall {50e-12 53e-12 48e-12 55e-12}}} {6 11 {rise {60e-12 58e-12 62e-12 57e-12} fall {50e-12 53e-12 48e-12 55e-12}}}}]
    near [figureOf $text edge_spread_ps] 7 0.01
    near [figureOf $text edge_rise_ph1_ps] 58 0.01
}

test "edge spread takes the worse file in either order" {
    set wide {fall {60e-12 58e-12 66e-12 57e-12}}
    near [figureOf [loMeasure [list {0 12 {}} [list 6 11 $wide]]] edge_spread_ps] 9 0.01
    near [figureOf [loMeasure [list [list 6 11 $wide] {0 12 {}}]] edge_spread_ps] 9 0.01
}

test "edges that straddle the cycle boundary average across it" {
    set offsets [lo::phase_offsets [loWaves rise {0 3e-12 -1e-12 2e-12} jitter {2e-12 0 0 0}] 0.9 10e-9]
    near [expr {[lindex [dict get $offsets rise] 0] * 1e12}] 0 0.2
    near [expr {[lo::spread [dict get $offsets rise] 1e-9] * 1e12}] 4 0.2
}

test "code shift is the largest move of an edge between the files, in either order" {
    set moved {rise {50e-12 57e-12 48e-12 55e-12} fall {60e-12 58e-12 62e-12 54.5e-12}}
    set one [loMeasure [list {0 12 {}} [list 6 11 $moved]]]
    set other [loMeasure [list [list 6 11 $moved] {0 12 {}}]]
    near [figureOf $one code_shift_ps] 4 0.01
    near [figureOf $other code_shift_ps] 4 0.01
    near [figureOf $one edge_rise_ph1_ps] 53 0.01
    near [figureOf $other edge_rise_ph1_ps] 57 0.01
}

# Inputs

test "a missing window bit fails" {
    set broken $ideal
    dict set broken names [lsearch -all -inline -not [dict get $ideal names] v(xlo.jb0)]
    fails {lo::ring_margins $broken bn 0.9 10e-9} {no vector jb0}
}

test "a missing phase buffer fails the whole measure" {
    set broken $ideal
    dict set broken names [lsearch -all -inline -not [dict get $ideal names] v(ph2)]
    writeWaves [file join $loFolder lo_wave_0_12.txt] $broken
    writeWaves [file join $loFolder lo_wave_6_11.txt] [loWaves codes {6 11}]
    fails {lo_post::measure $loFolder {{0 12} {6 11}} 1.8} {no vector ph2}
}

# Runs lo_post.tcl with SIGNOFF_VDD set to supply, or unset when supply is empty
proc runLoPost {supply args} {
    global root
    set setting [expr {$supply eq "" ? [list -u SIGNOFF_VDD] : [list SIGNOFF_VDD=$supply]}]
    return [exec env {*}$setting tclsh [file join $root measure lo_post.tcl] {*}$args]
}

test "lo_post prints every figure from the command line" {
    writeWaves [file join $loFolder lo_wave_0_12.txt] $ideal
    writeWaves [file join $loFolder lo_wave_6_11.txt] [loWaves codes {6 11}]
    set text [runLoPost 1.8 $loFolder 0,12 6,11]
    foreach {name value} {margin_ps 150 order_ps 120 guard_ps 25.56 slot_errors 0 peak_pct 100 edge_spread_ps 7 code_shift_ps 0} {
        near [figureOf $text $name] $value 0.01
    }
}

test "lo_post fails on a missing file" {
    file delete [file join $loFolder lo_wave_6_11.txt]
    fails {runLoPost 1.8 $loFolder 0,12 6,11} {lo_wave_6_11.txt does not exist}
}

test "lo_post needs two code pairs" {
    fails {runLoPost 1.8 $loFolder 0,12} {two or more code pairs}
}

test "lo_post refuses a garbled code pair" {
    fails {runLoPost 1.8 $loFolder 0,12 6-11} {'6-11' is not A,B}
}

test "lo_post needs the supply" {
    fails {runLoPost "" $loFolder 0,12 6,11} {SIGNOFF_VDD is not set}
}

test "the positive window's order counts from the ending phase's fall" {
    set text [loMeasure {{0 12 {rings {a {200e-12 300e-12} an {210e-12 310e-12} b {150e-12 400e-12} bn {160e-12 410e-12} r {250e-12 75e-12}}}}}]
    near [figureOf $text order_ps] 75 0.01
}
