source [file join $root scripts job_minutes.tcl]

set jobsWork [file join $root build tests job_minutes]

# A run folder whose command file is dated start and whose last output ends minutes later
proc fakeRun {folder start minutes {command run.log.cmd}} {
    file mkdir $folder
    foreach {name offset} [list $command 0 run.log [expr {$minutes * 60}]] {
        set path [file join $folder $name]
        close [open $path w]
        file mtime $path [expr {$start + int($offset)}]
    }
}

test "job-minutes of known runs by bench and corner" {
    file delete -force $jobsWork
    set start 1700000000
    fakeRun [file join $jobsWork timing tt_code_0] $start 6
    fakeRun [file join $jobsWork timing tt_code_12] $start 4
    fakeRun [file join $jobsWork timing ss_cold_code_0_sample_1] $start 7
    fakeRun [file join $jobsWork seq_flow seq_flow] $start 2.5 command.log.cmd
    set text [jobs::table [jobs::collect $jobsWork]]
    expr {[string match "*| seq_flow | 2.5 |*| 2 |*" $text]
          && [string match "*| timing | 10 (2 runs) |*| 7.0 | 17 |*" $text]
          && [string match "*| all |*| 20 |*" $text]}
}

test "the later output sets a run's end whichever file it is" {
    file delete -force $jobsWork
    set folder [file join $jobsWork alias ff_hot]
    fakeRun $folder 1700000000 3
    set late [file join $folder alias_out.txt]
    close [open $late w]
    file mtime $late [expr {1700000000 + 300}]
    near [jobs::minutes $folder] 5.0 1e-9
}

test "a run folder without a command file fails" {
    file delete -force $jobsWork
    file mkdir [file join $jobsWork bw tt]
    fails {jobs::collect $jobsWork} {no run.log.cmd}
}

test "a missing spec folder fails" {
    fails {jobs::collect [file join $jobsWork nothing]} {does not exist}
}

test "an empty spec folder fails" {
    file delete -force $jobsWork
    file mkdir $jobsWork
    fails {jobs::collect $jobsWork} {no bench folders}
}
