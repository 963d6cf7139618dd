# Command bench `model`: block runs, parameter fit, the model and the transistor combine deck at
# signoff's corner, compared on the combining gain
# usage: tclsh measure/model_bench.tcl   (from the project's root, under signoff)

source [file join [file dirname [info script]] model_params.tcl]

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Differential input of one antenna in the decks: 10 mV per side
    variable input 20e-3
    variable sources {model/combine_tb.sv model/delay_slice_model.sv model/slice_branch.sv model/summing_amp_model.sv}
}

# Compiles the model with FOLDER's model_params.svh and runs the three combine cases into FOLDER/model
proc bench::model_runs {folder} {
    variable root
    variable sources
    set work [file join $folder model]
    file mkdir $work
    set image [file join $work combine.vvp]
    set paths [lmap source $sources {file join $root $source}]
    exec iverilog -g2012 -I $folder -o $image {*}$paths 2>@1
    foreach {name onA onB} {both 1 1 alone_a 1 0 alone_b 0 1} {
        set output [file join $work $name.txt]
        file delete $output
        set log [exec vvp -n $image +code_a=0 +code_b=12 +skew_ps=3000 +on_a=$onA +on_b=$onB +output=$output 2>@1]
        if {![file exists $output] || [regexp -nocase {error|fatal} $log]} {
            error "the model run $name failed: $log"
        }
    }
    return $work
}

proc bench::combine_figures {folder} {
    variable root
    set text [exec tclsh [file join $root measure post.tcl] combine $folder 2>@1]
    set result [dict create]
    foreach name {amp_both_mv amp_a_mv amp_b_mv gain_db} {
        dict set result $name [decks::figure $text $name]
    }
    return $result
}

proc bench::conversion_db {amplitude_mv} {
    variable input
    return [expr {20 * log10($amplitude_mv * 1e-3 / $input)}]
}

proc bench::main {} {
    global env
    variable root
    set corner [model::corner_words]
    set folder $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)

    set started [clock milliseconds]
    model::generate $folder $header $netlist $corner $env(SIGNOFF_VDD)
    set fitted [clock milliseconds]
    set model [bench::combine_figures [bench::model_runs $folder]]
    set modelled [clock milliseconds]

    set deck [decks::assemble [file join $root benches combine.sp] [file join $folder combine] $header $netlist]
    decks::run $deck
    set transistors [bench::combine_figures [file dirname $deck]]
    set finished [clock milliseconds]

    set error [expr {abs([dict get $model gain_db] - [dict get $transistors gain_db])}]
    puts [format "gain_error_db = %.3f" $error]
    puts [format "model_gain_db = %.3f" [dict get $model gain_db]]
    puts [format "transistor_gain_db = %.3f" [dict get $transistors gain_db]]
    puts [format "model_conversion_db = %.3f" [bench::conversion_db [dict get $model amp_both_mv]]]
    puts [format "transistor_conversion_db = %.3f" [bench::conversion_db [dict get $transistors amp_both_mv]]]
    foreach side {a b} {
        puts [format "model_amp_%s_mv = %.4f" $side [dict get $model amp_${side}_mv]]
        puts [format "transistor_amp_%s_mv = %.4f" $side [dict get $transistors amp_${side}_mv]]
    }
    puts "note: transistor_conversion_db and the transistor amplitudes are absolute figures of the combine deck at its 15 ps step, whose convergence in the time step is given in the design notes; the combining gains are ratios within one run"
    puts [format "note: wall time of the block runs and fit %.0f s, of the model runs %.0f s, of the transistor combine deck %.0f s" \
        [expr {($fitted - $started) / 1e3}] [expr {($modelled - $fitted) / 1e3}] [expr {($finished - $modelled) / 1e3}]]
}

if {[catch bench::main message]} {
    puts stderr "model bench: $message"
    exit 1
}
