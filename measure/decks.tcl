# Block and slice decks run by command benches, with signoff's corner header and netlist

namespace eval decks {}

# Subcircuit names defined in a netlist file
proc decks::subcircuits {path} {
    if {![file exists $path]} {
        error "netlist $path does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set names {}
    foreach {whole name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# Lines of a deck with its includes resolved. A file that defines a subcircuit which the netlist
# already holds is dropped, since signoff's netlist carries that cell at this corner (extracted
# where it is drawn). Any other included file is inlined.
proc decks::expand {path provided {depth 0}} {
    if {$depth > 8} {
        error "includes nest too deep at $path"
    }
    if {![file exists $path]} {
        error "deck $path does not exist"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set result {}
    foreach line $lines {
        if {![regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            lappend result $line
            continue
        }
        set included [file normalize [file join [file dirname $path] $name]]
        set defined [decks::subcircuits $included]
        set ours [expr {[llength $defined] > 0}]
        foreach subcircuit $defined {
            if {$subcircuit ni $provided} {
                set ours 0
            }
        }
        if {$ours} {
            lappend result "* $name comes from the netlist"
            continue
        }
        lappend result "* from $name" {*}[decks::expand $included $provided [expr {$depth + 1}]]
    }
    return $result
}

# Writes FOLDER/run.sp: the deck's title, the corner header, the cells, then the deck's body
proc decks::assemble {deck folder header netlist} {
    foreach path [list $header $netlist] {
        if {![file exists $path]} {
            error "$path does not exist"
        }
    }
    set lines [decks::expand $deck [decks::subcircuits $netlist]]
    set title [lindex $lines 0]
    set body [lrange $lines 1 end]
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle $title
    puts $handle ".include [file normalize $header]"
    puts $handle ".include [file normalize $netlist]"
    puts $handle [join $body "\n"]
    close $handle
    return [file join $folder run.sp]
}

# Runs ngspice in the deck's folder. A non-zero exit, an error line or a missing end of run fails.
proc decks::run {deck} {
    set folder [file dirname $deck]
    set log [file join $folder run.log]
    set status [catch {exec -ignorestderr sh -c "cd [list $folder] && ngspice -b run.sp > run.log 2>&1"} message]
    if {![file exists $log]} {
        error "ngspice left no log in $folder"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed on $deck: [lindex [split [string trim $message] \n] 0] (see $log)"
    }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation interrupted|timestep too small|measure.*failed} $line]} {
            error "ngspice reported '[string trim $line]' on $deck (see $log)"
        }
    }
    return $text
}

# The value printed as "name = value" in a log; missing, repeated or non-finite values fail
proc decks::figure {text name} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $found] == 0} {
        error "no figure $name in the log"
    }
    if {[llength $found] > 2} {
        error "figure $name is printed more than once"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "figure $name reads '$value', which is no finite number"
    }
    return $value
}
