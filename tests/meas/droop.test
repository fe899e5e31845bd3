source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import ::tcltest::*
configure {*}$argv

proc droop {wave windows {vdd 1.2}} {
    meas_test::run droop --wave [meas_test::case $wave] --windows [meas_test::case $windows] --vdd $vdd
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

# known drift

test droop-drift-1 {a linear drift gives its size in LSB, CL alone and against RL} -body {
    set figures [meas_test::figures [droop droop_drift.wave droop_drift.windows]]
    list [meas_test::pick $figures windows droop_worst_window droop_rl_worst_window undecided] [near $figures {
        droop_lsb 0.4 droop_rl_lsb 0.3 lsb_mv 12.0 droop_window_1 0.4 droop_rl_window_1 0.3
    }] [dict size $figures]
} -result {{1 1 1 0} {} 9}

test droop-drift-2 {a drift twice the size doubles the droop} -body {
    set figures [meas_test::figures [droop droop_drift_double.wave droop_drift.windows]]
    near $figures {droop_lsb 0.8 droop_rl_lsb 0.6 lsb_mv 12.0 droop_window_1 0.8 droop_rl_window_1 0.6}
} -result {}

test droop-drift-3 {drift between share and the window's start does not count} -body {
    set figures [meas_test::figures [droop droop_early.wave droop_drift.windows]]
    near $figures {droop_lsb 0.4 droop_rl_lsb 0.3 lsb_mv 12.0}
} -result {}

test droop-sign-1 {a share step of the wrong sign is refused} -body {
    meas_test::failure [droop droop_swapped.wave droop_drift.windows]
} -match glob -result {1 {} {droop: window on line 2: LSB comes out -12 mV, the share step has the wrong sign for n = 16 and d = 0}}

test droop-sign-2 {a DAC code that turns the expected step around is refused} -body {
    meas_test::failure [droop droop_drift.wave droop_wrong_code.windows]
} -match glob -result {1 {} {droop: window on line 2: LSB comes out -56.571428571 mV, *}}

test droop-sign-3 {a step too small to set the LSB is refused} -body {
    meas_test::failure [droop droop_drift.wave droop_small_step.windows]
} -match glob -result {1 {} {droop: windows file *line 2 has n + 0.5 - d = 0.5, too small a step to set the LSB}}

# evaluations in which the latch does not part

test droop-undecided-1 {a stalled latch and an output that stops under VDD/2 count} -body {
    set figures [meas_test::figures [droop droop_undecided.wave droop_drift.windows]]
    list [dict get $figures undecided] [near $figures {droop_lsb 0.4 droop_rl_lsb 0.3}]
} -result {2 {}}

test droop-undecided-2 {the threshold is half of the given supply} -body {
    dict get [meas_test::figures [droop droop_undecided.wave droop_drift.windows 1.0]] undecided
} -result 1

test droop-undecided-3 {both conversions' decisions are read} -body {
    dict get [meas_test::figures [droop droop_two.wave droop_two.windows]] undecided
} -result 0

# worst of unequal windows

test droop-worst-1 {the worst window of each figure is found in forward order} -body {
    set figures [meas_test::figures [droop droop_two.wave droop_two.windows]]
    list [meas_test::pick $figures windows droop_worst_window droop_rl_worst_window] [near $figures {
        droop_lsb 0.5 droop_rl_lsb 0.4 lsb_mv 11.0
        droop_window_1 0.1 droop_window_2 0.5 droop_rl_window_1 0.4 droop_rl_window_2 0.2
    }]
} -result {{2 2 1} {}}

test droop-worst-2 {the worst window of each figure is found in reversed order} -body {
    set figures [meas_test::figures [droop droop_two.wave droop_two_reversed.windows]]
    list [meas_test::pick $figures windows droop_worst_window droop_rl_worst_window] [near $figures {
        droop_lsb 0.5 droop_rl_lsb 0.4 lsb_mv 11.0
        droop_window_1 0.5 droop_window_2 0.1 droop_rl_window_1 0.2 droop_rl_window_2 0.4
    }]
} -result {{2 1 2} {}}

# failing inputs

test droop-fail-1 {a missing wave file fails} -body {
    meas_test::failure [droop no_such.wave droop_drift.windows]
} -match glob -result {1 {} {droop: wave file */no_such.wave does not exist}}

test droop-fail-2 {a missing windows file fails} -body {
    meas_test::failure [droop droop_drift.wave no_such.windows]
} -match glob -result {1 {} {droop: windows file */no_such.windows does not exist}}

test droop-fail-3 {a missing column fails} -body {
    meas_test::failure [droop droop_no_rl.wave droop_drift.windows]
} -match glob -result {1 {} {droop: wave file *droop_no_rl.wave has no column rl *}}

test droop-fail-7 {a missing cmpclk column fails} -body {
    meas_test::failure [droop droop_no_cmpclk.wave droop_drift.windows]
} -match glob -result {1 {} {droop: wave file *droop_no_cmpclk.wave has no column cmpclk *}}

test droop-fail-8 {a missing out_n column fails} -body {
    meas_test::failure [droop droop_no_out_n.wave droop_drift.windows]
} -match glob -result {1 {} {droop: wave file *droop_no_out_n.wave has no column out_n *}}

test droop-fail-4 {a window past the end of the wave fails} -body {
    meas_test::failure [droop droop_drift.wave droop_outside.windows]
} -match glob -result {1 {} {droop: window on line 2: time 2.5e-6 is outside the wave (0.0 to 2e-6)}}

test droop-fail-5 {a window with its times out of order fails} -body {
    meas_test::failure [droop droop_drift.wave droop_order.windows]
} -match glob -result {1 {} {droop: windows file *line 2 has times out of order *}}

test droop-fail-6 {a windows file with no window fails} -body {
    meas_test::failure [droop droop_drift.wave droop_none.windows]
} -match glob -result {1 {} {droop: windows file *droop_none.windows lists no window}}

foreach {index file pattern} {
    1 droop_short_line.windows {*line 2 needs n d t_hold t_start t_end: *}
    2 droop_suffix.windows {*line 2 has a time that is not a number: *}
    3 droop_word.windows {*line 2 has a popcount or DAC code that is not an integer: *}
} {
    test droop-garbled-window-$index "a garbled windows line fails ($file)" -body {
        meas_test::failure [droop droop_drift.wave $file]
    } -match glob -result [list 1 {} "droop: windows file $pattern"]
}

foreach {index file pattern} {
    1 garbled_short_row.wave {*line 3 has 2 fields, expected 3}
    2 garbled_word.wave {*line 3 has a field that is not a number: nan}
    3 garbled_time.wave {*line 4 goes back in time *}
    4 garbled_no_rows.wave {*has no data rows}
    5 garbled_no_names.wave {*has no column names on its first line *}
    6 empty.wave {*is empty}
} {
    test droop-garbled-wave-$index "a garbled wave file fails ($file)" -body {
        meas_test::failure [droop $file droop_drift.windows]
    } -match glob -result [list 1 {} "droop: wave file $pattern"]
}

test droop-usage-1 {a missing option fails} -body {
    meas_test::failure [meas_test::run droop --wave [meas_test::case droop_drift.wave]]
} -result {1 {} {droop: --windows is required}}

test droop-usage-2 {a missing supply fails} -body {
    meas_test::failure [meas_test::run droop --wave [meas_test::case droop_drift.wave] \
        --windows [meas_test::case droop_drift.windows]]
} -result {1 {} {droop: --vdd is required}}

test droop-usage-3 {a supply that is not a number fails} -body {
    meas_test::failure [droop droop_drift.wave droop_drift.windows 1.2V]
} -result {1 {} {droop: --vdd must be a positive number of volts, not 1.2V}}

cleanupTests
