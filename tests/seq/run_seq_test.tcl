#!/usr/bin/env tclsh
# Sequencer testbench and reset test in Icarus; prints failures and unknown_outputs
# usage: tclsh tests/seq/run_seq_test.tcl [FOLDER]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

if {[llength $argv] > 1} {
    puts stderr "usage: run_seq_test.tcl \[FOLDER\]"
    exit 2
}
if {[llength $argv] == 1} {
    set folder [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build seq]
}
file mkdir $folder

proc stop {message} {
    puts stderr "seq_test: $message"
    exit 1
}

# Tools and sources
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool is not on the path"
    }
}
foreach path [list rtl/sequencer.sv model/delay_slice_model.sv model/params_tt.svh \
        tests/seq/seq_test.sv tests/seq/seq_reset_test.sv] {
    if {![file isfile $path]} {
        stop "$path does not exist"
    }
}

# The model reads its parameters from model_params.svh; the logic bench takes the tt set.
file copy -force model/params_tt.svh [file join $folder model_params.svh]

# Compiles one bench and runs it, returning the simulator's output
proc simulate {name sources} {
    global folder
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -I $folder -s $name -o $image {*}$sources \
            2>@1} message]} {
        stop "$name does not compile:\n$message"
    }
    # A hung simulation is stopped after 5 minutes and fails.
    set status [catch {exec timeout 300 vvp -n $image 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        stop "$name did not finish (log in $log):\n[join [lrange [split $output \n] end-10 end] \n]"
    }
    return $output
}

# The figure must be printed exactly once, as the bench's last act before $finish.
proc figure {output name} {
    set values [regexp -all -inline -line "^$name = (\\d+)\$" $output]
    if {[llength $values] != 2} {
        stop "the bench printed [expr {[llength $values] / 2}] lines of $name, not one"
    }
    return [lindex $values 1]
}

# The model's sub-modules are found by name in model/, one a file.
set bench [simulate seq_test {rtl/sequencer.sv model/delay_slice_model.sv -y model -Y .sv tests/seq/seq_test.sv}]
set reset [simulate seq_reset_test [list rtl/sequencer.sv tests/seq/seq_reset_test.sv]]

foreach line [split $bench \n] {
    if {[string match "FAIL*" $line]} {
        puts $line
    }
}
foreach line [split $reset \n] {
    if {[string match "UNKNOWN*" $line]} {
        puts $line
    }
}
puts "failures = [figure $bench failures]"
puts "unknown_outputs = [figure $reset unknown_outputs]"
