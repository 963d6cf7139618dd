# Waveform files written by ngspice's wrdata (wr_singlescale, wr_vecnames)

namespace eval waves {
    namespace export read column difference uniform crossings
}

# Read a file into a dict: names (list), columns (dict name -> list of values).
# Any missing, empty, ragged or non-numeric input is an error, never an empty result.
proc waves::read {path} {
    if {![file exists $path]} {
        error "waveform file $path does not exist"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "waveform file $path has [llength $lines] lines, too few for a waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "waveform file $path has no header of vector names"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "waveform file $path starts with numbers, not vector names (set wr_vecnames)"
        }
    }
    set count [llength $names]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != $count} {
            error "waveform file $path line $number has [llength $words] values, the header names $count"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "waveform file $path line $number holds '$word', which is no finite number"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} {
        error "waveform file $path holds fewer than two rows of data"
    }
    set columns [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set values {}
        foreach row $rows {
            lappend values [lindex $row $index]
        }
        dict set columns [lindex $names $index] $values
    }
    set time [dict get $columns [lindex $names 0]]
    set previous -Inf
    foreach value $time {
        if {$value < $previous} {
            error "waveform file $path: its scale [lindex $names 0] runs backwards"
        }
        set previous $value
    }
    return [dict create names $names columns $columns]
}

# The column whose name is NAME, v(NAME), or ends in .NAME inside v( ); an error if none or several.
proc waves::column {data name} {
    set found {}
    foreach candidate [dict get $data names] {
        set bare [string tolower $candidate]
        regexp {^v\((.*)\)$} $bare -> bare
        set want [string tolower $name]
        if {$bare eq $want || [string match "*.$want" $bare]} {
            lappend found $candidate
        }
    }
    if {[llength $found] == 0} {
        error "no vector $name among [dict get $data names]"
    }
    if {[llength $found] > 1} {
        error "vector $name is ambiguous: $found"
    }
    return [dict get $data columns [lindex $found 0]]
}

proc waves::time {data} {
    return [dict get $data columns [lindex [dict get $data names] 0]]
}

proc waves::difference {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# Linear interpolation of (time, values) onto start + i*step, i = 0 .. count-1
proc waves::uniform {time values start step count} {
    set stop [expr {$start + ($count - 1) * $step}]
    if {$start < [lindex $time 0] - 1e-15 || $stop > [lindex $time end] + 1e-15} {
        error [format "window %.4g s to %.4g s lies outside the data (%.4g s to %.4g s)" \
            $start $stop [lindex $time 0] [lindex $time end]]
    }
    set result {}
    set index 0
    set last [expr {[llength $time] - 1}]
    for {set i 0} {$i < $count} {incr i} {
        set at [expr {$start + $i * $step}]
        while {$index < $last - 1 && [lindex $time [expr {$index + 1}]] < $at} {
            incr index
        }
        set t0 [lindex $time $index]
        set t1 [lindex $time [expr {$index + 1}]]
        set y0 [lindex $values $index]
        set y1 [lindex $values [expr {$index + 1}]]
        if {$t1 > $t0} {
            set weight [expr {($at - $t0) / ($t1 - $t0)}]
            set weight [expr {$weight < 0 ? 0.0 : ($weight > 1 ? 1.0 : $weight)}]
        } else {
            set weight 0.0
        }
        lappend result [expr {$y0 + $weight * ($y1 - $y0)}]
    }
    return $result
}

# Times where values cross level, as {time direction} pairs, direction rise or fall
proc waves::crossings {time values level} {
    set result {}
    set previous [lindex $values 0]
    set previousTime [lindex $time 0]
    foreach t [lrange $time 1 end] value [lrange $values 1 end] {
        if {$previous < $level && $value >= $level} {
            lappend result [list [expr {$previousTime + ($level - $previous) / ($value - $previous) * ($t - $previousTime)}] rise]
        } elseif {$previous >= $level && $value < $level} {
            lappend result [list [expr {$previousTime + ($level - $previous) / ($value - $previous) * ($t - $previousTime)}] fall]
        }
        set previous $value
        set previousTime $t
    }
    return $result
}
