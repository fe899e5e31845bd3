source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import ::tcltest::*
configure {*}$argv

set folder [file join $meas_test::root tests cases array_caps]

proc caps {netlist log args} {
    meas_test::run array_caps --netlist [file join $::folder $netlist] --log [file join $::folder $log] \
        --vdd 1.32 --vref 0.75 {*}$args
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

# a copy of a case in the system's temporary folder with one text replaced
proc variant {name old new} {
    set channel [open [file join $::folder $name] r]
    set text [read $channel]
    close $channel
    if {[string first $old $text] < 0} {
        error "$name has no '$old'"
    }
    set channel [file tempfile path $name]
    puts -nonewline $channel [string map [list $old $new] $text]
    close $channel
    lappend ::variants $path
    return $path
}
set variants {}

# known answer

test array-caps-known-1 {plates, offset ratio and couplings of a netlist with round values} -body {
    set figures [meas_test::figures [caps known.spice known.log]]
    near $figures {
        unit_bottom_plate_ff 1.0 unit_beside_mim_ff 0.2 offset_ratio 0.576923
        sel4_cl_ff 0.01 sel4_rl_ff 0.002 row3_cl_ff 0.004 rrst5_cl_ff 0.003 rrst5_rl_ff 0.005
        selb0_cl_ff 0.001 wwl2_cl_ff 0.007 sel0_cl_ff 0
    }
} -result {}

test array-caps-known-2 {the sum takes SEL4 and SEL0 together, every row net, at the given supplies} -body {
    set figures [meas_test::figures [caps known.spice known.log]]
    # (0.008 + 0.001) * 1.32 + 0.004 * 0.75 + 0.002 * 1.32 fC over 5.0 fF * 0.75 V
    near $figures {unit_charge_fc 3.75 coupling_sum_lsb 0.004672}
} -result {}

test array-caps-known-3 {a lower supply lowers the sum} -body {
    set figures [meas_test::figures [meas_test::run array_caps \
        --netlist [file join $folder known.spice] --log [file join $folder known.log] --vdd 1.08 --vref 0.75]]
    expr {[dict get $figures coupling_sum_lsb] < 0.004672}
} -result 1

test array-caps-known-4 {the unit charge follows the reference} -body {
    set figures [meas_test::figures [caps known.spice known.log --vref 0.6]]
    # (0.008 + 0.001) * 1.32 + 0.004 * 0.6 + 0.002 * 1.32 fC over 5.0 fF * 0.6 V
    near $figures {unit_charge_fc 3.0 coupling_sum_lsb 0.00564}
} -result {}

test array-caps-known-5 {the unit charge follows the unit at the corner} -body {
    set log [variant known.log {cmim_unit_ff = 5.0} {cmim_unit_ff = 10.0}]
    set figures [meas_test::figures [meas_test::run array_caps --netlist [file join $folder known.spice] \
        --log $log --vdd 1.32 --vref 0.75]]
    # 0.01752 fC over 10.0 fF * 0.75 V
    near $figures {unit_charge_fc 7.5 coupling_sum_lsb 0.002336}
} -result {}

test array-caps-plates-1 {no coupling onto the row plates reads zero} -body {
    set figures [meas_test::figures [caps known.spice known.log]]
    near $figures {row_plate_coupling_lsb 0 row_to_plate_lsb 0}
} -result {}

test array-caps-plates-2 {the worst plate counts row and offset plates, not a dac plate, over its whole capacitance} -body {
    set figures [meas_test::figures [caps coupled.spice known.log]]
    # plate4: (0.02 + 0.03 + 0.01) fF over 5.0 + 0.2 + 1.0 + 0.02 + 0.03 + 0.01 + 0.05 + 0.1 fF
    near $figures {row_plate_coupling_lsb 0.00936037}
} -result {}

test array-caps-plates-3 {each row counts only onto its own plate} -body {
    set figures [meas_test::figures [caps coupled.spice known.log]]
    # 0.1 fF over 6.41 fF on plate4 and 0.05 fF over 6.25 fF on plate9; ROW9 onto plate8 is left out
    near $figures {row_to_plate_lsb 0.0236006}
} -result {}

test array-caps-plates-4 {the worst plate is found when it comes first} -body {
    set netlist [variant known.spice .ends "Cfirst plate2 plate_offset 0.08f\nCsecond plate12 plate_offset 0.03f\n.ends"]
    set figures [meas_test::figures [meas_test::run array_caps --netlist $netlist \
        --log [file join $folder known.log] --vdd 1.32 --vref 0.75]]
    # plate2: 0.08 fF over 5.0 + 0.2 + 1.0 + 0.08 fF
    near $figures {row_plate_coupling_lsb 0.01273885}
} -result {}

test array-caps-plates-5 {the worst plate is found when it comes last} -body {
    set netlist [variant known.spice .ends "Cfirst plate2 plate_offset 0.03f\nCsecond plate12 plate_offset 0.08f\n.ends"]
    set figures [meas_test::figures [meas_test::run array_caps --netlist $netlist \
        --log [file join $folder known.log] --vdd 1.32 --vref 0.75]]
    near $figures {row_plate_coupling_lsb 0.01273885}
} -result {}

# refused inputs

test array-caps-missing-1 {a missing log fails with no figure} -body {
    meas_test::failure [caps known.spice absent.log]
} -match glob -result {1 {} {array_caps: *absent.log does not exist}}

test array-caps-missing-2 {a log without the offset unit's value fails} -body {
    meas_test::failure [caps known.spice no_offset.log]
} -match glob -result {1 {} {array_caps: log * has no positive cmim_offset_ff}}

test array-caps-garbled-1 {a capacitor whose value is not a number fails} -body {
    meas_test::failure [caps garbled.spice known.log]
} -match glob -result {1 {} {array_caps: netlist * has a value that is not a number: 3x-18}}

test array-caps-garbled-2 {a line with fifteen row units fails} -body {
    meas_test::failure [caps fifteen_rows.spice known.log]
} -match glob -result {1 {} {array_caps: the line has 15 row units, not 16}}

test array-caps-options-1 {a supply that is not a number fails} -body {
    meas_test::failure [meas_test::run array_caps --netlist [file join $folder known.spice] \
        --log [file join $folder known.log] --vdd high --vref 0.75]
} -match glob -result {1 {} {array_caps: --vdd must be a positive number*}}

file delete {*}$variants
cleanupTests
