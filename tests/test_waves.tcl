source [file join $root measure waves.tcl]
set cases [file join $root tests cases]

test "reads a good file" {
    set data [waves::read [file join $cases good.txt]]
    set out [waves::difference [waves::column $data out_p] [waves::column $data out_n]]
    near [lindex $out 3] 0.06 1e-12
}

test "missing file fails" {
    fails {waves::read [file join $cases no_such_file.txt]} {does not exist}
}

test "empty file fails" {
    fails {waves::read [file join $cases empty.txt]} {too few}
}

test "garbled number fails with its line" {
    fails {waves::read [file join $cases garbled.txt]} {line 4 holds '0.9x'}
}

test "ragged row fails" {
    fails {waves::read [file join $cases ragged.txt]} {line 3 has 2 values}
}

test "file without names fails" {
    fails {waves::read [file join $cases headless.txt]} {vector names}
}

test "nan fails" {
    fails {waves::read [file join $cases nan.txt]} {no finite number}
}

test "unknown vector fails" {
    set data [waves::read [file join $cases good.txt]]
    fails {waves::column $data out_q} {no vector out_q}
}

test "crossing times and directions" {
    set found [waves::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5]
    expr {[llength $found] == 4 && [lindex $found 0 1] eq "rise" && [lindex $found 1 1] eq "fall"
          && abs([lindex $found 0 0] - 0.5) < 1e-12 && abs([lindex $found 1 0] - 1.5) < 1e-12}
}

test "interpolation outside the data fails" {
    fails {waves::uniform {0 1 2} {0 1 2} 1.5 0.5 3} {outside the data}
}
