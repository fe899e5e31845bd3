# bench/model.tcl's scores, offset statistics, agreement, mismatch header and result parsing
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench model.tcl]

proc near {actual expected {tolerance 1e-6}} {
    expr {abs($actual - $expected) <= $tolerance}
}

# rows are {n code last_trial line_lsb estimate offset_mv}
proc row {n code estimate {offset 0.0}} {
    list $n $code 0 0.0 $estimate $offset
}

# n = 0, 2, 4, 6: variance 5
proc rows_with {codes estimates} {
    set rows {}
    foreach n {0 2 4 6} code $codes estimate $estimates {
        lappend rows [row $n $code $estimate]
    }
    return $rows
}

# scores

test snr-known-1 {one code a count low in four: 10 log10(5 / 0.25)} -body {
    set scores [model::snr [rows_with {0 2 3 6} {1 1 5 5}]]
    list [near [dict get $scores snr_db] 13.0103] [dict get $scores wrong_codes] \
        [dict get $scores snr_lower_bound] [near [dict get $scores line_snr_db] 6.9897 1e-4]
} -result {1 1 0 1}

test snr-known-2 {a count high and a count low double the mean square} -body {
    set scores [model::snr [rows_with {1 2 3 6} {0 2 4 6.5}]]
    list [near [dict get $scores snr_db] 10.0] [dict get $scores wrong_codes] \
        [near [dict get $scores line_snr_db] 19.0309 1e-4]
} -result {1 2 1}

test snr-known-3 {a code two counts off weighs four times one count off} -body {
    set scores [model::snr [rows_with {0 2 4 8} {0 2 4 7}]]
    near [dict get $scores snr_db] [expr {10 * log10(5 / 1.0)}]
} -result 1

test snr-bound-1 {no code wrong: a lower bound from a mean square of 3 / count, flagged} -body {
    set scores [model::snr [rows_with {0 2 4 6} {1 1 5 5}]]
    list [near [dict get $scores snr_db] [expr {10 * log10(5 / 0.75)}]] \
        [dict get $scores snr_lower_bound] [dict get $scores wrong_codes]
} -result {1 1 0}

test snr-fail-1 {n that does not vary has no signal} -body {
    model::snr [list [row 3 3 3.5] [row 3 4 3.5]]
} -returnCodes error -match glob -result {n does not vary*}

test snr-fail-2 {a line estimate without error is refused} -body {
    model::snr [rows_with {0 2 3 6} {0 2 4 6}]
} -returnCodes error -match glob -result {*unbounded*}

test snr-fail-3 {one conversion is too few} -body {
    model::snr [list [row 3 3 3.5]]
} -returnCodes error -match glob -result {*too few*}

# offset statistics

test offset-statistics-1 {mean and sigma with n - 1} -body {
    lassign [model::offset_statistics {1 2 3 4}] mean sigma
    list [near $mean 2.5] [near $sigma [expr {sqrt(5.0 / 3)}]]
} -result {1 1}

test offset-statistics-2 {the order of the samples does not matter, and a sign is kept} -body {
    lassign [model::offset_statistics {-4 -3 -2 -1}] mean sigma
    list [near $mean -2.5] [near $sigma [expr {sqrt(5.0 / 3)}]]
} -result {1 1}

test offset-statistics-fail-1 {equal samples mean that mismatch did not act} -body {
    model::offset_statistics {0.015 0.015 0.015}
} -returnCodes error -match glob -result {*did not act*}

test offset-statistics-fail-2 {one sample has no sigma} -body {
    model::offset_statistics {1.2}
} -returnCodes error -match glob -result {*at least two*}

test offset-statistics-fail-3 {a sample that is not a number} -body {
    model::offset_statistics {1.2 nan? 0.3}
} -returnCodes error -match glob -result {*not a number*}

test column-offsets-1 {one offset a column, every second row with two vectors a column} -body {
    set rows [list [row 1 1 1 1.0] [row 1 1 1 1.0] [row 2 2 2 3.0] [row 2 2 2 3.0]]
    lassign [model::column_offsets $rows 2] mean sigma
    list [near $mean 2.0] [near $sigma [expr {sqrt(2.0)}]]
} -result {1 1}

# whole-column runs against the model, on the measurement cases

proc meas_case {name} {
    file join $::root tests cases meas $name
}

proc ramp_rows {name levels} {
    model::column_rows [wave::read [meas_case $name]] [meas_case $levels] 0.6 $name
}

# model rows are {n code last_trial line_lsb estimate offset_mv}
proc model_rows {column {shift {}}} {
    set rows {}
    foreach simulated $column {
        lassign $simulated level code residue
        lappend rows [list $level $code 0 $residue $level 0.0]
    }
    foreach {index line} $shift {
        lset rows $index 3 [expr {[lindex $rows $index 3] + $line}]
    }
    return $rows
}

test column-rows-1 {ramp: one row a level, the residue at the last decision in lsb, all decided} -body {
    set run [ramp_rows mg_ramp.wave ce_ramp.levels]
    set rows [dict get $run rows]
    list [llength $rows] [dict get $run undecided] [lindex $rows 0 0] [lindex $rows 0 1] \
        [near [lindex $rows 0 2] 0.5] [near [lindex $rows 1 2] -0.5] [lindex $rows end 0]
} -result {17 0 0 0 1 1 16}

test column-rows-2 {reversed ramp keeps the order of the levels} -body {
    set rows [dict get [ramp_rows mg_ramp_reversed.wave ce_ramp_reversed.levels] rows]
    list [lindex $rows 0 0] [lindex $rows 0 1] [lindex $rows end 0]
} -result {16 16 0}

test column-rows-3 {a stalled latch and an output that stops under VDD/2 are counted} -body {
    dict get [ramp_rows mg_undecided.wave ce_ramp.levels] undecided
} -result 2

test column-rows-fail-1 {a wave without out_n cannot be counted} -body {
    ramp_rows mg_no_out_n.wave ce_ramp.levels
} -returnCodes error -match glob -result {*out_n*}

test agreement-1 {the worst difference, in both orders of two unequal ones} -body {
    set run [ramp_rows mg_ramp.wave ce_ramp.levels]
    set column [dict get $run rows]
    list [near [model::agreement [model_rows $column {2 0.1 9 -0.3}] $run test] 0.3] \
        [near [model::agreement [model_rows $column {2 -0.3 9 0.1}] $run test] 0.3]
} -result {1 1}

test agreement-2 {a code one count off counts one lsb} -body {
    set run [ramp_rows mg_ramp.wave ce_ramp.levels]
    set rows [model_rows [dict get $run rows]]
    lset rows 4 1 [expr {[lindex $rows 4 1] + 1}]
    near [model::agreement $rows $run test] 1.0
} -result 1

test agreement-fail-1 {a run with an undecided evaluation is not compared} -body {
    set run [ramp_rows mg_undecided.wave ce_ramp.levels]
    model::agreement [model_rows [dict get $run rows]] $run test
} -returnCodes error -match glob -result {test: 2 comparator evaluations undecided*}

test agreement-fail-2 {a model that converted another level fails} -body {
    set run [ramp_rows mg_ramp.wave ce_ramp.levels]
    set rows [model_rows [dict get $run rows]]
    lset rows 3 0 7
    model::agreement $rows $run test
} -returnCodes error -match glob -result {*converted n = 7 where the column converted n = 3}

test agreement-fail-3 {a model run of another length fails} -body {
    set run [ramp_rows mg_ramp.wave ce_ramp.levels]
    model::agreement [lrange [model_rows [dict get $run rows]] 1 end] $run test
} -returnCodes error -match glob -result {*16 model conversions against 17*}

# mismatch header, on the kit's own model libraries

proc kit_header {process res} {
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    join [list "* corner" \
        ".lib $folder/cornerMOSlv.lib mos_$process" \
        ".lib $folder/cornerMOShv.lib mos_$process" \
        ".lib $folder/cornerRES.lib res_$res" \
        ".lib $folder/cornerCAP.lib cap_$res" \
        ".lib $folder/cornerHBT.lib hbt_$res" \
        ".lib $folder/cornerDIO.lib dio_tt" \
        ".include $folder/sg13g2_bondpad.lib" \
        ".option seed=1 reltol=1e-4" \
        ".temp 27"] \n
}

proc sections {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\.lib \S+/(\w+)\.lib (\w+)$} $line -> file section]} {
            lappend found $file $section
        }
    }
    return $found
}

test mismatch-header-1 {every library with a mismatch twin switches, the diodes stay, the seed is set} -body {
    set text [model::mismatch_header [kit_header tt typ] 17]
    list [sections $text] [regexp -line {^\.option seed=17 reltol=1e-4$} $text]
} -result {{cornerMOSlv mos_tt_mismatch cornerMOShv mos_tt_mismatch cornerRES res_typ_mismatch cornerCAP cap_typ_mismatch cornerHBT hbt_typ_mismatch cornerDIO dio_tt} 1}

test mismatch-header-2 {the process corner of the header is kept} -body {
    sections [model::mismatch_header [kit_header ss wcs] 2]
} -result {cornerMOSlv mos_ss_mismatch cornerMOShv mos_ss_mismatch cornerRES res_wcs_mismatch cornerCAP cap_wcs_mismatch cornerHBT hbt_wcs_mismatch cornerDIO dio_tt}

test mismatch-header-fail-1 {a header without the low-voltage MOS library fails} -body {
    model::mismatch_header [regsub -line {^\.lib \S+cornerMOSlv\.lib .*$} [kit_header tt typ] {}] 3
} -returnCodes error -match glob -result {*low-voltage MOS*}

test mismatch-header-fail-2 {a header without a seed fails} -body {
    model::mismatch_header [regsub -line {^\.option seed.*$} [kit_header tt typ] {}] 3
} -returnCodes error -match glob -result {*0 lines .option seed*}

test mismatch-header-fail-3 {a library that cannot be read fails} -body {
    model::mismatch_header ".lib /nonexistent/cornerMOSlv.lib mos_tt\n.option seed=1" 3
} -returnCodes error -match glob -result {*cannot be read*}

# result and parameter files

test results-parse-1 {six numbers a line} -body {
    model::parse_results "3 3 3 0.512 3.02 1.25\n\n16 16 16 0.49 15.98 -0.4\n" test
} -result {{3 3 3 0.512 3.02 1.25} {16 16 16 0.49 15.98 -0.4}}

test results-fail-1 {a line of the old five-field form is refused} -body {
    model::parse_results "3 3 3 0.512 3.02\n" test
} -returnCodes error -match glob -result {test: unreadable line*}

test results-fail-2 {a field that is not a number is refused} -body {
    model::parse_results "3 3 3 0.512 x 1.25\n" test
} -returnCodes error -match glob -result {test: unreadable line*}

test results-fail-3 {an empty file holds no conversion} -body {
    model::parse_results "\n" test
} -returnCodes error -match glob -result {*no conversion}

test results-fail-4 {a missing file fails} -body {
    model::read_results [file join [temporaryDirectory] no_such_results_file]
} -returnCodes error -match glob -result {*cannot be read}

test parameters-parse-1 {name and value a line, in order} -body {
    model::parse_parameters "offset_mv 0.015\noffset_sigma_mv 2.1\n" test
} -result {offset_mv 0.015 offset_sigma_mv 2.1}

test parameters-fail-1 {a value that is not a number is refused} -body {
    model::parse_parameters "offset_sigma_mv two\n" test
} -returnCodes error -match glob -result {test: unreadable line*}

cleanupTests
