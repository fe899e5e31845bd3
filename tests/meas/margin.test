source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import ::tcltest::*
configure {*}$argv

proc margin {wave levels args} {
    meas_test::run margin --wave [meas_test::case $wave] \
        --levels [meas_test::case $levels] --vdd 1.2 --vref 0.75 {*}$args
}

proc near {figures expected} {
    set misses {}
    foreach {name value} $expected {
        set actual [dict get $figures $name]
        if {![meas_test::close_to $value $actual]} {
            lappend misses "$name = $actual, expected $value"
        }
    }
    return $misses
}

set names {margin_lsb margin_conversion margin_decision margin_level lsb_mv decisions
    undecided vref_error_mv vref_term_lsb}

# known answers

test margin-ramp-1 {the lowest trial of n = 5 sets the margin} -body {
    set figures [meas_test::figures [margin mg_ramp.wave ce_ramp.levels]]
    list [lsort [dict keys $figures]] [near $figures {
        margin_lsb 0.2 margin_conversion 5 margin_decision 1 margin_level 5
        lsb_mv 13.882352941 decisions 85 undecided 0 vref_error_mv -3 vref_term_lsb 0.216101695
    }]
} -result [list [lsort $names] {}]

test margin-ramp-2 {reversed conversion order finds the same decision} -body {
    set figures [meas_test::figures [margin mg_ramp_reversed.wave ce_ramp_reversed.levels]]
    near $figures {
        margin_lsb 0.2 margin_conversion 11 margin_decision 1 margin_level 5
        lsb_mv 13.882352941 decisions 85 vref_error_mv -3 vref_term_lsb 0.216101695
    }
} -result {}

test margin-table-1 {the table lists each conversion's closest decision and its margin} -setup {
    set table [file tempfile table_path]
    close $table
} -body {
    meas_test::figures [margin mg_ramp.wave ce_ramp.levels --table $table_path]
    set channel [open $table_path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 6]
} -cleanup {
    file delete $table_path
} -result {18 index,n,margin_lsb,decision,label 0,0,0.5,0,pattern_1 5,5,0.2,1,pattern_1}

test margin-slope-1 {the LSB is the least-squares slope over the five trials} -body {
    set figures [meas_test::figures [margin mg_slope.wave mg_slope.levels]]
    near $figures {
        margin_lsb 0.514311041 margin_conversion 0 margin_decision 0 margin_level 6
        lsb_mv 11.927429245 decisions 10 vref_error_mv 0 vref_term_lsb 0
    }
} -result {}

test margin-vref-1 {VREF is measured against the option, not the wave} -body {
    set figures [meas_test::figures [margin mg_ramp.wave ce_ramp.levels --vref 0.7485]]
    near $figures {vref_error_mv 3.5 vref_term_lsb 0.252118644 margin_lsb 0.2}
} -result {}

# integration window of VREF

test margin-kick-1 {VREF is averaged from the clock's rise to the decision, or to the fall when the latch does not part} -body {
    set figures [meas_test::figures [margin mg_kick.wave mg_kick.levels]]
    # -17.5 mV ns over 20 ns, against +26.25 mV ns over 125 ns
    near $figures {vref_error_mv -0.875 vref_term_lsb 0.072916667 lsb_mv 12 undecided 1 decisions 10}
} -result {}

test margin-kick-2 {the kicks in the other order give the same window} -body {
    set figures [meas_test::figures [margin mg_kick_reversed.wave mg_kick_reversed.levels]]
    near $figures {vref_error_mv -0.875 vref_term_lsb 0.072916667 lsb_mv 12 undecided 1 decisions 10}
} -result {}

# evaluations in which the latch does not part

test margin-undecided-1 {a stalled latch and an output that stops under VDD/2 count, and the margin stays} -body {
    set figures [meas_test::figures [margin mg_undecided.wave ce_ramp.levels]]
    # the stalled trial's window ends 0.5 ns into the next trial's 1 ns VREF step back from -3 mV
    near $figures {undecided 2 margin_lsb 0.2 margin_conversion 5 decisions 85 vref_error_mv -2.997}
} -result {}

test margin-undecided-2 {the threshold is half of the given supply} -body {
    set figures [meas_test::figures [margin mg_undecided.wave ce_ramp.levels --vdd 1.0]]
    dict get $figures undecided
} -result 1

test margin-undecided-3 {an evaluation cut by the end of the wave counts, after the last valid pulse too} -body {
    set result [margin mg_cut.wave ce_ramp.levels]
    list [near [meas_test::figures $result] {undecided 1 decisions 85 margin_lsb 0.2}] \
        [regexp {note: 5 cmpclk rises after the last complete valid pulse} [dict get $result stderr]]
} -result {{} 1}

test margin-undecided-4 {the count is a procedure of its own, for other scripts} -body {
    exec [info nameofexecutable] << "
        source [meas_test::script margin]
        puts \[margin::undecided \[wave::read [meas_test::case mg_undecided.wave]\] 0.6\]
    "
} -result 2

test margin-wrong-1 {a trial decided the wrong way gives a negative margin} -body {
    set figures [meas_test::figures [margin mg_wrong.wave ce_ramp.levels]]
    near $figures {margin_lsb -0.2 margin_conversion 8 margin_decision 3 margin_level 8}
} -result {}

test margin-tail-1 {clock rises after the last valid pulse are left out with a note} -body {
    set result [margin mg_tail.wave ce_ramp.levels]
    set figures [meas_test::figures $result]
    list [near $figures {margin_lsb 0.2 decisions 85 vref_error_mv -3}] \
        [regexp {note: 5 cmpclk rises after the last complete valid pulse} [dict get $result stderr]]
} -result {{} 1}

# failing inputs

test margin-fail-1 {a missing wave file fails} -body {
    meas_test::failure [margin no_such.wave ce_ramp.levels]
} -match glob -result {1 {} {margin: wave file */no_such.wave does not exist}}

test margin-fail-2 {a missing levels file fails} -body {
    meas_test::failure [margin mg_ramp.wave no_such.levels]
} -match glob -result {1 {} {margin: levels file */no_such.levels does not exist}}

test margin-fail-3 {a wave with no cmpclk rise has no decision and fails} -body {
    meas_test::failure [margin mg_no_clock.wave ce_ramp.levels]
} -match glob -result {1 {} {margin: *mg_no_clock.wave has no decision *}}

test margin-fail-4 {a conversion with four decisions fails} -body {
    meas_test::failure [margin mg_short.wave ce_ramp.levels]
} -match glob -result {1 {} {margin: conversion 2 (pattern_1) has 4 cmpclk rises, expected 5}}

test margin-fail-5 {trial bits stuck at one code give no slope and fail} -body {
    meas_test::failure [margin mg_stuck.wave ce_ramp.levels]
} -match glob -result {1 {} {margin: conversion 0 (pattern_1) gives no slope *}}

test margin-fail-6 {a missing cmpclk column fails} -body {
    meas_test::failure [margin mg_no_cmpclk.wave ce_ramp.levels]
} -match glob -result {1 {} {margin: wave file *mg_no_cmpclk.wave has no column cmpclk *}}

test margin-fail-7 {a missing vref column fails} -body {
    meas_test::failure [margin mg_no_vref.wave ce_ramp.levels]
} -match glob -result {1 {} {margin: wave file *mg_no_vref.wave has no column vref *}}

test margin-fail-10 {a missing out_p column fails} -body {
    meas_test::failure [margin mg_no_out_p.wave ce_ramp.levels]
} -match glob -result {1 {} {margin: wave file *mg_no_out_p.wave has no column out_p *}}

test margin-fail-11 {a missing out_n column fails} -body {
    meas_test::failure [margin mg_no_out_n.wave ce_ramp.levels]
} -match glob -result {1 {} {margin: wave file *mg_no_out_n.wave has no column out_n *}}

test margin-swapped-1 {CL and RL swapped give a negative slope, which is refused} -body {
    meas_test::failure [margin mg_swapped.wave ce_ramp.levels]
} -result {1 {} {margin: conversion 0 (pattern_1) gives a negative slope of CL - RL against the trial code (-12 mV), so CL and RL are swapped}}

test margin-fail-8 {more conversions listed than valid pulses fails} -body {
    meas_test::failure [margin mg_ramp.wave ce_extra.levels]
} -match glob -result {1 {} {margin: *mg_ramp.wave has 17 complete valid pulses but *ce_extra.levels lists 18 conversions}}

test margin-fail-9 {a cmpclk rise while valid is high fails} -body {
    meas_test::failure [margin mg_late.wave ce_ramp.levels]
} -match glob -result {1 {} {margin: cmpclk rises at 10.063 us while valid is high in *mg_late.wave}}

foreach {index file pattern} {
    1 garbled_short_row.wave {*line 3 has 2 fields, expected 3}
    2 garbled_word.wave {*line 3 has a field that is not a number: nan}
    3 garbled_time.wave {*line 4 goes back in time *}
    4 garbled_no_rows.wave {*has no data rows}
    5 garbled_no_names.wave {*has no column names on its first line *}
    6 empty.wave {*is empty}
} {
    test margin-garbled-wave-$index "a garbled wave file fails ($file)" -body {
        meas_test::failure [margin $file ce_ramp.levels]
    } -match glob -result [list 1 {} "margin: wave file $pattern"]
}

test margin-garbled-level-1 {a garbled levels line fails} -body {
    meas_test::failure [margin mg_ramp.wave ce_level_word.levels]
} -match glob -result {1 {} {margin: levels file *line 5 does not start with an integer: three}}

test margin-usage-1 {a missing reference voltage fails} -body {
    meas_test::failure [meas_test::run margin --wave [meas_test::case mg_ramp.wave] \
        --levels [meas_test::case ce_ramp.levels] --vdd 1.2]
} -result {1 {} {margin: --vref is required}}

test margin-usage-2 {a reference voltage that is not a number fails} -body {
    meas_test::failure [margin mg_ramp.wave ce_ramp.levels --vref 750m]
} -result {1 {} {margin: --vref must be a positive number of volts, not 750m}}

cleanupTests
