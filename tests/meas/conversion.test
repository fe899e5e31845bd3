source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import ::tcltest::*
configure {*}$argv

proc conversion {wave levels args} {
    meas_test::run conversion --wave [meas_test::case $wave] \
        --levels [meas_test::case $levels] --vdd 1.2 --vref 0.75 {*}$args
}

test conversion-1 {one run prints the code error and the margin of the same file} -body {
    set figures [meas_test::figures [conversion mg_ramp.wave ce_ramp.levels]]
    list [dict size $figures] \
        [meas_test::pick $figures code_error_lsb conversions code_error_mean_lsb] \
        [meas_test::pick $figures margin_lsb margin_conversion margin_decision margin_level \
            lsb_mv decisions undecided vref_error_mv vref_term_lsb]
} -result {29 {0 17 0} {0.2 5 1 5 13.882352941 85 0 -3 0.216101695}}

test conversion-2 {a wrong decision shows in both sets of figures} -body {
    set figures [meas_test::figures [conversion mg_wrong.wave ce_ramp.levels]]
    meas_test::pick $figures code_error_lsb code_error_level_8 margin_lsb margin_level
} -result {1 1 -0.2 8}

test conversion-3 {the reversed order gives the same figures} -body {
    set figures [meas_test::figures [conversion mg_ramp_reversed.wave ce_ramp_reversed.levels]]
    meas_test::pick $figures code_error_lsb conversions margin_lsb margin_conversion vref_error_mv
} -result {0 17 0.2 11 -3}

# failing inputs

test conversion-fail-1 {a missing wave file fails with no figure} -body {
    meas_test::failure [conversion no_such.wave ce_ramp.levels]
} -match glob -result {1 {} {code_error: wave file */no_such.wave does not exist}}

test conversion-fail-2 {a failing margin leaves out the code error's figures too} -body {
    set result [conversion mg_short.wave ce_ramp.levels]
    list [meas_test::failure $result] \
        [string match {*conversion: margin failed with status 1*} [dict get $result stderr]]
} -match glob -result {{1 {} {margin: conversion 2 (pattern_1) has 4 cmpclk rises, expected 5}} 1}

test conversion-fail-3 {levels that miss a level fail in the code error} -body {
    meas_test::failure [conversion mg_slope.wave mg_slope.levels]
} -match glob -result {1 {} {code_error: levels file *mg_slope.levels has no conversion at level 0}}

test conversion-fail-4 {a garbled wave file fails} -body {
    meas_test::failure [conversion garbled_word.wave ce_ramp.levels]
} -match glob -result {1 {} {code_error: wave file *line 3 has a field that is not a number: nan}}

test conversion-usage-1 {a missing reference voltage fails before any run} -body {
    meas_test::failure [meas_test::run conversion --wave [meas_test::case mg_ramp.wave] \
        --levels [meas_test::case ce_ramp.levels] --vdd 1.2]
} -result {1 {} {conversion: --vref is required}}

cleanupTests
