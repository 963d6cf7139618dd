source [file join $root measure model_params.tcl]

set cases [file join $root tests cases model]
set scratch [file join $root build tests model]
file delete -force $scratch
file mkdir $scratch

# Writes an LO waveform file: a trapezoid pulse train on every switch gate, from a dict
# kind -> {delays widths} with one delay and width per branch in seconds, frame origin at 2 ns
proc writePulses {path timing codeA codeB} {
    set names {}
    set edges {}
    foreach kind {ap an bp bn rs} {
        lassign [dict get $timing $kind] delays widths
        for {set branch 0} {$branch < 4} {incr branch} {
            lappend names v([model::net $kind $branch])
            set starts {}
            for {set frame 0} {$frame < 5} {incr frame} {
                set start [expr {2e-9 + $frame * 4e-9 + [model::nominal $kind $branch $codeA $codeB] * 1e-9 + [lindex $delays $branch]}]
                lappend starts [list $start [expr {$start + [lindex $widths $branch]}]]
            }
            lappend edges $starts
        }
    }
    set handle [open $path w]
    puts $handle "time [join $names { }]"
    for {set i 0} {$i <= 2600} {incr i} {
        set t [expr {$i * 10e-12}]
        set row [list [format %.5e $t]]
        foreach starts $edges {
            set level 0.0
            foreach pulse $starts {
                lassign $pulse rise fall
                # 20 ps ramps centred on the edges
                set up [expr {min(1.0, max(0.0, ($t - $rise) / 20e-12 + 0.5))}]
                set down [expr {min(1.0, max(0.0, ($fall - $t) / 20e-12 + 0.5))}]
                set level [expr {max($level, min($up, $down))}]
            }
            lappend row [format %.4f [expr {1.8 * $level}]]
        }
        puts $handle [join $row " "]
    }
    close $handle
}

set timing [dict create \
    ap {{100e-12 105e-12 110e-12 115e-12} {260e-12 262e-12 264e-12 266e-12}} \
    an {{102e-12 107e-12 112e-12 117e-12} {255e-12 255e-12 255e-12 255e-12}} \
    bp {{120e-12 121e-12 122e-12 123e-12} {250e-12 251e-12 252e-12 253e-12}} \
    bn {{130e-12 131e-12 132e-12 133e-12} {240e-12 240e-12 240e-12 240e-12}} \
    rs {{60e-12 70e-12 80e-12 90e-12} {200e-12 190e-12 180e-12 170e-12}}]
writePulses [file join $scratch lo_pulses.txt] $timing 0 12

test "pulse starts and widths from a written LO run at codes 0 and 12" {
    set pulses [model::pulses [waves::read [file join $scratch lo_pulses.txt]] 0.9 10e-9 0 12]
    foreach kind {ap an bp bn rs} {
        lassign [dict get $timing $kind] delays widths
        for {set branch 0} {$branch < 4} {incr branch} {
            lassign [dict get $pulses $kind $branch] delay width
            near $delay [lindex $delays $branch] 0.5e-12
            near $width [lindex $widths $branch] 0.5e-12
        }
    }
    expr 1
}

test "pulses read with the codes swapped are out of their slots" {
    fails {model::pulses [waves::read [file join $scratch lo_pulses.txt]] 0.9 10e-9 12 0} {out of its slot}
}

test "a pulse whose start moves between frames fails" {
    set moved $timing
    writePulses [file join $scratch lo_moved.txt] $moved 0 12
    set data [waves::read [file join $scratch lo_moved.txt]]
    set column [dict get $data columns v(lo_bn2)]
    # Push the last pulse of lo_bn2 40 ps later
    set shifted [concat [lrepeat 4 0.0] [lrange $column 0 end-4]]
    set cut 2000
    dict set data columns v(lo_bn2) [concat [lrange $column 0 [expr {$cut - 1}]] [lrange $shifted $cut end]]
    fails {model::pulses $data 0.9 10e-9 0 12} {moves by more than}
}

test "a missing LO run fails" {
    fails {waves::read [file join $scratch no_such_file.txt]} {does not exist}
}

test "sampler figures: time constant is the mean of two branches" {
    set text [read [open [file join $cases sampler.log]]]
    set sampler [model::sampler $text]
    near [dict get $sampler mixer_tau_ps] 111.1 1e-9
    near [dict get $sampler memory] 0.048 1e-12
}

test "a sampler log with nan fails" {
    set text [read [open [file join $cases sampler_nan.log]]]
    fails {model::sampler $text} {no finite number}
}

test "a sampler log without memory fails" {
    fails {model::sampler "mixer_tau1_ps = 110\nmixer_tau3_ps = 111\nron_rs_ohm = 40\n"} {no figure memory}
}

test "amplifier figures and an inverting sign" {
    set amplifier [model::amplifier [read [open [file join $cases amp.log]]]]
    near [dict get $amplifier amp_gain] 0.43 1e-12
    near [dict get $amplifier output_pole_mhz] 130 1e-9
    expr {[dict get $amplifier sign] == -1}
}

test "a non-inverting amplifier gets a positive sign" {
    set text [string map {-1.781000e+02 3.5} [read [open [file join $cases amp.log]]]]
    expr {[dict get [model::amplifier $text] sign] == 1}
}

test "an amplifier phase near 90 degrees fails" {
    set text [string map {-1.781000e+02 91} [read [open [file join $cases amp.log]]]]
    fails {model::amplifier $text} {gives no sign}
}

test "a deck's provided cells are dropped and its wiring inlined" {
    set lines [decks::expand [file join $cases top.sp] [decks::subcircuits [file join $cases netlist.sp]]]
    set text [join $lines \n]
    expr {![string match {*r1 a b 1k*} $text] && [string match {*xcell a b cell*} $text]
        && ![regexp -line {^\.include} $text]}
}

test "an assembled deck starts with its title, then the header and netlist" {
    set deck [decks::assemble [file join $cases top.sp] $scratch [file join $cases cell.sp] [file join $cases netlist.sp]]
    set lines [split [read [open $deck]] \n]
    expr {[string match {\* top:*} [lindex $lines 0]] && [string match {.include *cell.sp} [lindex $lines 1]]
        && [string match {.include *netlist.sp} [lindex $lines 2]]}
}

test "a deck with a missing include fails" {
    set handle [open [file join $scratch broken.sp] w]
    puts $handle "* broken\n.include nowhere.sp\n.end"
    close $handle
    fails {decks::expand [file join $scratch broken.sp] {}} {does not exist}
}

test "a figure printed twice fails" {
    fails {decks::figure "gain = 1\ngain = 2\n" gain} {more than once}
}

test "the parameter file names its generator and every pulse" {
    set pulses [model::pulses [waves::read [file join $scratch lo_pulses.txt]] 0.9 10e-9 0 12]
    set sampler [model::sampler [read [open [file join $cases sampler.log]]]]
    set amplifier [model::amplifier [read [open [file join $cases amp.log]]]]
    set text [model::header_text "corner tt" $pulses $sampler $amplifier]
    expr {[string match "// Generated by measure/model_params.tcl*" $text]
        && [regexp -line {^localparam real DELAY_RS3_PS = 90\.000;$} $text]
        && [regexp -line {^localparam real AMP_SIGN = -1\.0;$} $text]}
}
