# tools/bench_times.tcl on run folders made here, with known file times
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root tools bench_times.tcl]

proc touch {path seconds} {
    close [open $path w]
    file mtime $path $seconds
}

# a run of signoff with a deck bench and a command bench at tt
proc make_run {top now} {
    set deck [file join $top spec conversion tt]
    file mkdir $deck
    touch [file join $deck run.sp] [expr {$now - 300}]
    touch [file join $deck run.log] [expr {$now - 180}]

    set command [file join $top spec model tt]
    file mkdir $command
    touch [file join $command cells.spice] [expr {$now - 60}]
    touch [file join $command command.log] [expr {$now + 60}]
    # the compiled logic, linked into the run folder, was written two hours before the run
    set logic [file join $top logic.vvp]
    touch $logic [expr {$now - 7200}]
    file link -symbolic [file join $command cosim.vvp] $logic
}

proc minutes {output bench} {
    foreach line [split $output \n] {
        if {[lindex $line 1] eq $bench} {
            return [lindex $line 3]
        }
    }
    return missing
}

test bench_times-known-1 {a deck bench runs from its deck to its last file} -setup {
    set top [file join [makeDirectory bench_times_1] column]
    make_run $top [clock seconds]
} -body {
    minutes [exec tclsh $script $top] conversion
} -cleanup {
    removeDirectory bench_times_1
} -result 2.0

test bench_times-link-1 {a command bench's time leaves out the age of a linked file} -setup {
    set top [file join [makeDirectory bench_times_2] column]
    make_run $top [clock seconds]
} -body {
    minutes [exec tclsh $script $top] model
} -cleanup {
    removeDirectory bench_times_2
} -result 2.0

test bench_times-total-1 {the total adds both runs} -setup {
    set top [file join [makeDirectory bench_times_3] column]
    make_run $top [clock seconds]
} -body {
    regexp -inline {total = \S+ CPU-minutes over \d+ runs} [exec tclsh $script $top]
} -cleanup {
    removeDirectory bench_times_3
} -result {{total = 4.0 CPU-minutes over 2 runs}}

test bench_times-fail-1 {a folder without runs fails} -setup {
    set top [makeDirectory bench_times_4]
} -body {
    list [catch {exec tclsh $script $top} message] [string match *spec* $message]
} -cleanup {
    removeDirectory bench_times_4
} -result {1 1}

cleanupTests
