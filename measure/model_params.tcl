# Parameters of the slice model from block runs at one corner, written as model_params.svh
# usage: tclsh measure/model_params.tcl FOLDER   (runs the block decks in FOLDER at signoff's corner)

source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] decks.tcl]

namespace eval model {
    variable period 1e-9
    # The lo deck releases the counter at 3 ns; pulses are taken from 10 ns on
    variable after 10e-9
    variable codeA 0
    variable codeB 12
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Nominal start of each pulse in the frame, in periods, for branch k at codes A and B: the
# positive pulse in quarter c of cycle k, the negative one two quarters later, the resample in
# quarter 3 of cycle k + 3
proc model::nominal {kind branch codeA codeB} {
    switch -- $kind {
        ap { return [expr {$branch + $codeA / 4.0}] }
        an { return [expr {$branch + $codeA / 4.0 + 0.5}] }
        bp { return [expr {$branch + $codeB / 4.0}] }
        bn { return [expr {$branch + $codeB / 4.0 + 0.5}] }
        rs { return [expr {$branch + 3.75}] }
    }
    error "no pulse kind $kind"
}

# Start and width of every antenna and resample pulse from the lo run, as a dict
# {kind}{branch} -> {delay width}: delay from the pulse's nominal slot, both in seconds, each
# the mean over the run's pulses after `after`. The frame is found from branch 0's positive
# pulse of antenna A, whose delay is taken to lie within one period.
proc model::pulses {data level after codeA codeB} {
    variable period
    set frame [expr {4 * $period}]
    set first [lindex [model::pulse_list $data [model::net ap 0] $level $after] 0 0]
    set origin [expr {floor(($first - $codeA * $period / 4.0) / $period + 1e-9) * $period}]
    set result [dict create]
    foreach kind {ap an bp bn rs} {
        for {set branch 0} {$branch < 4} {incr branch} {
            set slot [expr {$origin + [model::nominal $kind $branch $codeA $codeB] * $period}]
            set delays {}
            set widths {}
            foreach pulse [model::pulse_list $data [model::net $kind $branch] $level $after] {
                lassign $pulse rise fall
                set delay [expr {fmod($rise - $slot, $frame)}]
                if {$delay < 0} {
                    set delay [expr {$delay + $frame}]
                }
                if {$delay >= $frame - $period / 4.0} {
                    set delay [expr {$delay - $frame}]
                }
                lappend delays $delay
                lappend widths [expr {$fall - $rise}]
            }
            set delay [model::mean $delays]
            set width [model::mean $widths]
            if {$delay < -$period / 8.0 || $delay > 3 * $period / 4.0} {
                error [format "pulse %s%d starts %.1f ps from its slot, so it is out of its slot" $kind $branch [expr {$delay * 1e12}]]
            }
            foreach value $delays {
                if {abs($value - $delay) > 20e-12} {
                    error "pulse $kind$branch moves by more than 20 ps between frames"
                }
            }
            if {$width < 0.05 * $period || $width > 0.45 * $period} {
                error [format "pulse %s%d is %.1f ps wide" $kind $branch [expr {$width * 1e12}]]
            }
            dict set result $kind $branch [list $delay $width]
        }
    }
    return $result
}

# Switch-gate net of a pulse, as named in the slice
proc model::net {kind branch} {
    return [expr {$kind eq "rs" ? "rs$branch" : "lo_$kind$branch"}]
}

# Whole pulses of one signal after `after`, as {rise fall} pairs; fewer than two fails
proc model::pulse_list {data name level after} {
    set result {}
    set rise ""
    foreach crossing [waves::crossings [waves::time $data] [waves::column $data $name] $level] {
        lassign $crossing time direction
        if {$time < $after} {
            continue
        }
        if {$direction eq "rise"} {
            set rise $time
        } elseif {$rise ne ""} {
            lappend result [list $rise $time]
            set rise ""
        }
    }
    if {[llength $result] < 2} {
        error "$name holds [llength $result] whole pulses after [expr {$after * 1e9}] ns, fewer than two"
    }
    return $result
}

proc model::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sampler figures: mixer time constant (mean of the two branches measured), memory on C_R
proc model::sampler {text} {
    set tau1 [decks::figure $text mixer_tau1_ps]
    set tau3 [decks::figure $text mixer_tau3_ps]
    set memory [decks::figure $text memory]
    foreach tau [list $tau1 $tau3] {
        if {$tau < 20 || $tau > 400} {
            error "mixer time constant of $tau ps is outside 20 to 400 ps"
        }
    }
    if {$memory <= 0 || $memory >= 0.5} {
        error "memory of $memory is outside 0 to 0.5"
    }
    return [dict create mixer_tau_ps [expr {($tau1 + $tau3) / 2.0}] memory $memory \
        ron_rs_ohm [decks::figure $text ron_rs_ohm]]
}

# Amplifier figures: follower and closed-loop gain at 10 MHz, its sign, poles and high-pass
proc model::amplifier {text} {
    set result [dict create]
    foreach name {follower_gain amp_gain amp_phase_deg bw_mhz hp_khz output_pole_mhz} {
        dict set result $name [decks::figure $text $name]
    }
    if {[dict get $result follower_gain] <= 0.2 || [dict get $result follower_gain] > 1.2} {
        error "follower gain of [dict get $result follower_gain] is outside 0.2 to 1.2"
    }
    if {[dict get $result amp_gain] <= 0} {
        error "amplifier gain of [dict get $result amp_gain] is not positive"
    }
    foreach name {bw_mhz output_pole_mhz hp_khz} {
        if {[dict get $result $name] <= 0} {
            error "$name of [dict get $result $name] is not positive"
        }
    }
    set phase [expr {abs([dict get $result amp_phase_deg])}]
    if {$phase < 45} {
        dict set result sign 1
    } elseif {$phase > 135} {
        dict set result sign -1
    } else {
        error "amplifier phase of [dict get $result amp_phase_deg] degrees at 10 MHz gives no sign"
    }
    return $result
}

# Text of model_params.svh
proc model::header_text {corner pulses sampler amplifier} {
    set lines {}
    lappend lines "// Generated by measure/model_params.tcl from block runs at $corner; do not edit"
    lappend lines ""
    lappend lines "// pulse start from its nominal slot and width at mid-supply, ps"
    foreach kind {ap an bp bn rs} {
        for {set branch 0} {$branch < 4} {incr branch} {
            lassign [dict get $pulses $kind $branch] delay width
            set name [string toupper "${kind}${branch}"]
            lappend lines [format "localparam real DELAY_%s_PS = %.3f;" $name [expr {$delay * 1e12}]]
            lappend lines [format "localparam real WIDTH_%s_PS = %.3f;" $name [expr {$width * 1e12}]]
        }
    }
    lappend lines ""
    lappend lines "// sampler"
    lappend lines [format "localparam real MIXER_TAU_PS = %.3f;" [dict get $sampler mixer_tau_ps]]
    lappend lines [format "localparam real MEMORY = %.6f;" [dict get $sampler memory]]
    lappend lines [format "localparam real RESAMPLE_RON_OHM = %.3f;" [dict get $sampler ron_rs_ohm]]
    lappend lines ""
    lappend lines "// summing amplifier from one branch's res nodes"
    lappend lines [format "localparam real FOLLOWER_GAIN = %.6f;" [dict get $amplifier follower_gain]]
    lappend lines [format "localparam real AMP_GAIN = %.6f;" [dict get $amplifier amp_gain]]
    lappend lines [format "localparam real AMP_SIGN = %.1f;" [dict get $amplifier sign]]
    lappend lines [format "localparam real AMP_BW_MHZ = %.3f;" [dict get $amplifier bw_mhz]]
    lappend lines [format "localparam real OUTPUT_POLE_MHZ = %.3f;" [dict get $amplifier output_pole_mhz]]
    lappend lines [format "localparam real HIGHPASS_KHZ = %.3f;" [dict get $amplifier hp_khz]]
    return "[join $lines \n]\n"
}

# Runs the three block decks in FOLDER/blocks and writes FOLDER/model_params.svh; returns their logs
proc model::generate {folder header netlist corner vdd} {
    variable root
    foreach {name deck} [list lo model/lo_pulses.sp sampler benches/sampler.sp amp model/amp_ac.sp] {
        decks::run [decks::assemble [file join $root $deck] [file join $folder blocks $name] $header $netlist]
    }
    return [model::write_params $folder $corner $vdd]
}

# Fits the parameters from the block runs in FOLDER/blocks and writes FOLDER/model_params.svh
proc model::write_params {folder corner vdd} {
    variable after
    variable codeA
    variable codeB
    set logs [dict create]
    foreach name {lo sampler amp} {
        set path [file join $folder blocks $name run.log]
        if {![file exists $path]} {
            error "block run $name left no log at $path"
        }
        set handle [open $path r]
        dict set logs $name [read $handle]
        close $handle
    }
    set data [waves::read [file join $folder blocks lo lo_pulses.txt]]
    set pulses [model::pulses $data [expr {$vdd / 2.0}] $after $codeA $codeB]
    set sampler [model::sampler [dict get $logs sampler]]
    set amplifier [model::amplifier [dict get $logs amp]]
    set handle [open [file join $folder model_params.svh] w]
    puts -nonewline $handle [model::header_text $corner $pulses $sampler $amplifier]
    close $handle
    return $logs
}

proc model::corner_words {} {
    global env
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set; run through signoff"
        }
    }
    if {![string is double -strict $env(SIGNOFF_VDD)] || $env(SIGNOFF_VDD) <= 0} {
        error "SIGNOFF_VDD is not a positive number"
    }
    return [format "corner %s (%s V, %s C)" $env(SIGNOFF_CORNER) $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP)]
}

if {[info script] ne $::argv0} {
    return
}
if {[llength $argv] != 1} {
    puts stderr "usage: model_params.tcl FOLDER"
    exit 2
}
if {[catch {
    set corner [model::corner_words]
    model::generate [lindex $argv 0] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $corner $env(SIGNOFF_VDD)
} message]} {
    puts stderr "model_params: $message"
    exit 1
}
