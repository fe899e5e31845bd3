source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import ::tcltest::*
configure {*}$argv

source [meas_test::script wave]

proc code_error {wave levels args} {
    meas_test::run code_error --wave [meas_test::case $wave] \
        --levels [meas_test::case $levels] --vdd 1.2 {*}$args
}

proc levels_of {figures} {
    set values {}
    for {set level 0} {$level <= 16} {incr level} {
        lappend values [dict get $figures code_error_level_$level]
    }
    return $values
}

set zeros [lrepeat 17 0]

# known ramp

test code_error-ramp-1 {codes equal to their levels give no error} -body {
    set figures [meas_test::figures [code_error ce_ramp.wave ce_ramp.levels]]
    list [meas_test::pick $figures code_error_lsb conversions code_error_mean_lsb] \
        [levels_of $figures] [dict size $figures]
} -result [list {0 17 0} $zeros 20]

test code_error-ramp-2 {reversed level order gives the same answer} -body {
    set figures [meas_test::figures [code_error ce_ramp_reversed.wave ce_ramp_reversed.levels]]
    list [meas_test::pick $figures code_error_lsb conversions code_error_mean_lsb] \
        [levels_of $figures]
} -result [list {0 17 0} $zeros]

test code_error-ramp-3 {columns are found by name in any order and case} -body {
    set figures [meas_test::figures [code_error ce_ramp_columns.wave ce_ramp.levels]]
    meas_test::pick $figures code_error_lsb conversions
} -result {0 17}

test code_error-ramp-4 {one code a count high gives exactly 1 at its level} -body {
    set figures [meas_test::figures [code_error ce_one_high.wave ce_ramp.levels]]
    list [meas_test::pick $figures code_error_lsb code_error_mean_lsb] [levels_of $figures]
} -result [list {1 0.058823529} [lreplace $zeros 9 9 1]]

test code_error-ramp-5 {one code a count low gives 1 and a negative mean} -body {
    set figures [meas_test::figures [code_error ce_one_low.wave ce_ramp.levels]]
    list [meas_test::pick $figures code_error_lsb code_error_mean_lsb] [levels_of $figures]
} -result [list {1 -0.058823529} [lreplace $zeros 9 9 1]]

test code_error-ramp-6 {a code of twice n is caught with its size} -body {
    set figures [meas_test::figures [code_error ce_double.wave ce_ramp.levels]]
    list [meas_test::pick $figures code_error_lsb code_error_mean_lsb] [levels_of $figures]
} -result {{15 7.941176471} {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 15}}

test code_error-ramp-7 {a code read with MSB and LSB swapped is caught} -body {
    set figures [meas_test::figures [code_error ce_bits_reversed.wave ce_ramp.levels]]
    list [dict get $figures code_error_lsb] [levels_of $figures]
} -result {21 {0 15 6 21 0 15 6 21 6 9 0 15 6 9 0 15 15}}

# sampling instant

test code_error-edge-1 {the code is read at the middle of valid, not at an edge} -body {
    set figures [meas_test::figures [code_error ce_edge.wave ce_ramp.levels]]
    meas_test::pick $figures code_error_lsb conversions
} -result {0 17}

test code_error-edge-2 {the edge case reads wrong codes at both crossings of valid} -body {
    set wave [wave::read [meas_test::case ce_edge.wave]]
    set times [wave::times $wave]
    set found [wave::pulses $times [wave::column $wave valid] 0.6]
    set wrong {0 0}
    set level 0
    foreach pulse [dict get $found pulses] {
        foreach edge {0 1} {
            set code 0
            foreach bit {code4 code3 code2 code1 code0} {
                set value [wave::at $times [wave::column $wave $bit] [lindex $pulse $edge]]
                set code [expr {2 * $code + ($value > 0.6)}]
            }
            if {$code != $level} {
                lset wrong $edge [expr {[lindex $wrong $edge] + 1}]
            }
        }
        incr level
    }
    list [llength [dict get $found pulses]] $wrong
} -result {17 {17 17}}

test code_error-edge-3 {pulses cut by either end of the file are ignored with a note} -body {
    set result [code_error ce_open_ends.wave ce_ramp.levels]
    set figures [meas_test::figures $result]
    list [meas_test::pick $figures code_error_lsb conversions] \
        [regexp -all {note: valid is [^\n]* ignored} [dict get $result stderr]]
} -result {{0 17} 2}

# worst of unequal errors

test code_error-worst-1 {unequal errors give the worst in forward order} -body {
    set figures [meas_test::figures [code_error ce_unequal.wave ce_unequal.levels]]
    list [meas_test::pick $figures code_error_lsb conversions code_error_mean_lsb] \
        [meas_test::pick $figures code_error_level_3 code_error_level_8 code_error_level_12]
} -result {{3 34 -0.088235294} {1 2 3}}

test code_error-worst-2 {unequal errors give the worst in reversed order} -body {
    set figures [meas_test::figures [code_error ce_unequal_reversed.wave ce_unequal_reversed.levels]]
    list [meas_test::pick $figures code_error_lsb conversions code_error_mean_lsb] \
        [meas_test::pick $figures code_error_level_3 code_error_level_8 code_error_level_12]
} -result {{3 34 -0.088235294} {1 2 3}}

# table

test code_error-table-1 {the table lists every conversion with its signed error} -setup {
    set table [file tempfile table_path]
    close $table
} -body {
    meas_test::figures [code_error ce_one_low.wave ce_ramp.levels --table $table_path]
    set channel [open $table_path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 10]
} -cleanup {
    file delete $table_path
} -result {18 index,n,code,error,label 1,0,0,0,pattern_1 10,9,8,-1,pattern_1}

test code_error-table-2 {the level table gives each level once with its distinct codes and errors} -setup {
    set table [file tempfile table_path]
    close $table
} -body {
    meas_test::figures [code_error ce_unequal.wave ce_unequal.levels --level-table $table_path]
    set channel [open $table_path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 4] [lindex $lines 9] \
        [lindex $lines 13] [lindex $lines end]
} -cleanup {
    file delete $table_path
} -result {18 n,conversions,code,error 0,2,0,0 {3,2,3 4,0 1} {8,2,6 9,-2 1} {12,2,9 12,-3 0} 16,2,16,0}

# failing inputs

test code_error-fail-1 {a missing wave file fails} -body {
    meas_test::failure [code_error no_such.wave ce_ramp.levels]
} -match glob -result {1 {} {code_error: wave file */no_such.wave does not exist}}

test code_error-fail-2 {a missing levels file fails} -body {
    meas_test::failure [code_error ce_ramp.wave no_such.levels]
} -match glob -result {1 {} {code_error: levels file */no_such.levels does not exist}}

test code_error-fail-3 {a missing column fails} -body {
    meas_test::failure [code_error ce_no_code2.wave ce_ramp.levels]
} -match glob -result {1 {} {code_error: wave file *ce_no_code2.wave has no column code2 *}}

test code_error-fail-4 {a level absent from the levels file fails} -body {
    meas_test::failure [code_error ce_no_level9.wave ce_no_level9.levels]
} -match glob -result {1 {} {code_error: levels file *ce_no_level9.levels has no conversion at level 9}}

test code_error-fail-5 {more conversions listed than pulses fails} -body {
    meas_test::failure [code_error ce_ramp.wave ce_extra.levels]
} -match glob -result {1 {} {code_error: *ce_ramp.wave has 17 complete valid pulses but *ce_extra.levels lists 18 conversions}}

test code_error-fail-6 {fewer pulses than conversions listed fails} -body {
    meas_test::failure [code_error ce_no_level9.wave ce_ramp.levels]
} -match glob -result {1 {} {code_error: *has 16 complete valid pulses but * lists 17 conversions}}

test code_error-fail-7 {a supply above the logic levels finds no pulse and fails} -body {
    meas_test::failure [meas_test::run code_error --wave [meas_test::case ce_ramp.wave] \
        --levels [meas_test::case ce_ramp.levels] --vdd 3.0]
} -match glob -result {1 {} {code_error: *has 0 complete valid pulses but * lists 17 conversions}}

foreach {index file pattern} {
    1 ce_level_word.levels {*line 5 does not start with an integer: three}
    2 ce_level_range.levels {*line 4 has level 17, outside 0 to 16}
    3 ce_level_negative.levels {*line 3 has level -1, outside 0 to 16}
    4 ce_level_fraction.levels {*line 4 does not start with an integer: 2.5}
} {
    test code_error-garbled-level-$index "a garbled levels line fails ($file)" -body {
        meas_test::failure [code_error ce_ramp.wave $file]
    } -match glob -result [list 1 {} "code_error: levels file $pattern"]
}

foreach {index file pattern} {
    1 garbled_short_row.wave {*line 3 has 2 fields, expected 3}
    2 garbled_word.wave {*line 3 has a field that is not a number: nan}
    3 garbled_time.wave {*line 4 goes back in time *}
    4 garbled_no_rows.wave {*has no data rows}
    5 garbled_no_names.wave {*has no column names on its first line *}
    6 empty.wave {*is empty}
} {
    test code_error-garbled-wave-$index "a garbled wave file fails ($file)" -body {
        meas_test::failure [code_error $file ce_ramp.levels]
    } -match glob -result [list 1 {} "code_error: wave file $pattern"]
}

test code_error-usage-1 {a supply that is not a number fails} -body {
    meas_test::failure [meas_test::run code_error --wave [meas_test::case ce_ramp.wave] \
        --levels [meas_test::case ce_ramp.levels] --vdd high]
} -result {1 {} {code_error: --vdd must be a positive number of volts, not high}}

test code_error-usage-2 {a missing supply fails} -body {
    meas_test::failure [meas_test::run code_error --wave [meas_test::case ce_ramp.wave] \
        --levels [meas_test::case ce_ramp.levels]]
} -result {1 {} {code_error: --vdd is required}}

test code_error-usage-3 {an unknown option fails} -body {
    meas_test::failure [code_error ce_ramp.wave ce_ramp.levels --speed low]
} -result {1 {} {code_error: unknown option --speed}}

cleanupTests
