# usage: tclsh tools/bench_times.tcl RUN_FOLDER ...
# time of every bench run that signoff left under RUN_FOLDER/spec/BENCH/CORNER, from its files' times

proc fail {message} {
    puts stderr "bench_times: $message"
    exit 1
}

# the time of a file or of a link itself, not of the file that a link names: a run folder links the
# compiled logic, which was written before the run began
proc written {path} {
    file lstat $path status
    return $status(mtime)
}

# a run starts when signoff writes its deck (a command bench has none: its first file) and ends
# with its last file
proc run_seconds {folder} {
    set files [glob -nocomplain -directory $folder *]
    if {[llength $files] == 0} {
        fail "run folder $folder is empty"
    }
    set deck [file join $folder run.sp]
    if {[file exists $deck]} {
        set start [written $deck]
    } else {
        set start [written [lindex $files 0]]
        foreach path $files {
            set start [expr {min($start, [written $path])}]
        }
    }
    set end 0
    foreach path $files {
        set end [expr {max($end, [written $path])}]
    }
    expr {$end - $start}
}

if {[llength $argv] == 0} {
    fail "no run folder given"
}

# a planted fault reruns its row in a run folder of its own
set tops {}
foreach top $argv {
    if {![file isdirectory [file join $top spec]]} {
        fail "$top has no spec folder"
    }
    lappend tops $top
    foreach fault [lsort [glob -nocomplain -types d -directory [file join $top faults] *]] {
        if {[file isdirectory [file join $fault run spec]]} {
            lappend tops [file join $fault run]
        }
    }
}

set rows {}
set total 0
foreach top $tops {
    set spec [file join $top spec]
    set name [file tail $top]
    if {$name eq "run"} {
        set name "fault [file tail [file dirname $top]]"
    }
    foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
        set corners [dict create]
        foreach run [glob -nocomplain -types d -directory $bench *] {
            set seconds [run_seconds $run]
            regsub {_sample_\d+$} [file tail $run] {} corner
            dict incr corners $corner $seconds
            incr total $seconds
        }
        foreach corner [lsort [dict keys $corners]] {
            lappend rows [list $name [file tail $bench] $corner [dict get $corners $corner]]
        }
    }
}

if {[llength $rows] == 0} {
    fail "no bench runs under $argv"
}

puts [format "%-32s %-20s %-10s %8s" run bench corner minutes]
foreach row $rows {
    lassign $row run bench corner seconds
    puts [format "%-32s %-20s %-10s %8.1f" $run $bench $corner [expr {$seconds / 60.0}]]
}
puts [format "total = %.1f CPU-minutes over %d runs" [expr {$total / 60.0}] [llength $rows]]
