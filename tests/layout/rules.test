package require tcltest
namespace import ::tcltest::*
configure {*}$argv

namespace eval rules_test {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable cases [file join $root tests cases layout]
    variable script [file join $root layout rules.py]
    variable folder
}

# layouts are drawn in a folder of their own under the system's temporary folder
close [file tempfile rules_test::folder]
file delete $rules_test::folder
file mkdir $rules_test::folder

# status, stdout and stderr of one python3 run
proc rules_test::python {args} {
    set errors [file tempfile error_path]
    close $errors
    set status 0
    if {[catch {exec python3 {*}$args 2> $error_path} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            file delete $error_path
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $error_path r]
    set stderr [read $channel]
    close $channel
    file delete $error_path
    dict create status $status stdout $output stderr $stderr
}

proc rules_test::draw {case args} {
    variable cases
    variable folder
    set name [file rootname $case]
    if {"--reversed" in $args} {
        append name _reversed
    }
    set gds [file join $folder $name.gds]
    set result [python [file join $cases draw.py] [file join $cases $case] $gds {*}$args]
    if {[dict get $result status] != 0} {
        error "draw.py failed on $case: [dict get $result stderr]"
    }
    return $gds
}

proc rules_test::figures {gds} {
    variable script
    set result [python $script $gds]
    if {[dict get $result status] != 0} {
        error "rules.py failed: [dict get $result stderr]"
    }
    set figures [dict create]
    foreach line [split [dict get $result stdout] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[string trim $line] ne {}} {
            error "unexpected output line: $line"
        }
    }
    return $figures
}

# every figure that is not zero
proc rules_test::set_figures {figures} {
    set found {}
    dict for {name value} $figures {
        if {$value != 0} {
            lappend found $name $value
        }
    }
    return $found
}

set spacing_figures {m1_e_violations m1_f_violations m2_e_violations m3_e_violations
    m4_e_violations m5_e_violations m2_f_violations m3_f_violations m4_f_violations
    m5_f_violations tm2_br_violations wide_line_violations}

test rules-python-1 {python3 is found and has the klayout module} -body {
    dict get [rules_test::python -c "import klayout.db"] status
} -result 0

# known answer

test rules-known-1 {the far corner of an N+ area lies 15.556 um from its tie, and no line is too close} -body {
    set figures [rules_test::figures [rules_test::draw known.txt]]
    list [lsort [dict keys $figures]] [rules_test::set_figures $figures]
} -result [list [lsort [concat {lu_b_worst_um lu_b_violations n_plus_areas substrate_ties} $spacing_figures]] \
    {n_plus_areas 1 substrate_ties 1 lu_b_worst_um 15.556}]

test rules-known-2 {the known case drawn in reverse gives the same figures} -body {
    rules_test::set_figures [rules_test::figures [rules_test::draw known.txt --reversed]]
} -result {n_plus_areas 1 substrate_ties 1 lu_b_worst_um 15.556}

# violations, each drawn in both orders

foreach {case expected} {
    lu_far.txt {n_plus_areas 1 substrate_ties 1 lu_b_violations 1 lu_b_worst_um 31.000}
    m1_e.txt {m1_e_violations 1 wide_line_violations 1}
    m1_f.txt {m1_f_violations 1 wide_line_violations 1}
    mn_e.txt {m2_e_violations 1 m3_e_violations 1 m4_e_violations 1 m5_e_violations 1 wide_line_violations 4}
    mn_f.txt {m2_f_violations 1 m3_f_violations 1 m4_f_violations 1 m5_f_violations 1 wide_line_violations 4}
    tm2_br.txt {tm2_br_violations 1 wide_line_violations 1}
} {
    set name [file rootname $case]
    test rules-$name-1 "$case is caught" -body {
        set figures [rules_test::set_figures [rules_test::figures [rules_test::draw $case]]]
        dict remove $figures lu_b_worst_um
    } -result [dict remove $expected lu_b_worst_um]

    test rules-$name-2 "$case drawn in reverse is caught" -body {
        set figures [rules_test::set_figures [rules_test::figures [rules_test::draw $case --reversed]]]
        dict remove $figures lu_b_worst_um
    } -result [dict remove $expected lu_b_worst_um]
}

test rules-lu-far-3 {the whole N+ area is measured, not only the part nearest the tie} -body {
    dict get [rules_test::figures [rules_test::draw lu_far.txt --reversed]] lu_b_worst_um
} -result 31.000

# failing inputs

test rules-fail-1 {a missing GDS fails} -body {
    set result [rules_test::python $rules_test::script [file join $rules_test::folder no_such.gds]]
    list [dict get $result status] [dict get $result stdout] \
        [string match "rules: *no_such.gds does not exist*" [dict get $result stderr]]
} -result {1 {} 1}

test rules-fail-2 {a file that is not a layout fails} -body {
    set result [rules_test::python $rules_test::script [file join $rules_test::cases known.txt]]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout]
} -result {1 {}}

test rules-fail-3 {a GDS cut short fails} -body {
    set gds [rules_test::draw known.txt]
    set channel [open $gds rb]
    set data [read $channel]
    close $channel
    set cut [file join $rules_test::folder cut.gds]
    set channel [open $cut wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    set result [rules_test::python $rules_test::script $cut]
    list [dict get $result status] [dict get $result stdout] \
        [string match "rules: cannot read *cut.gds*" [dict get $result stderr]]
} -result {1 {} 1}

test rules-fail-4 {a cell that the GDS does not hold fails} -body {
    set result [rules_test::python $rules_test::script [rules_test::draw m1_e.txt] --cell missing_top]
    list [dict get $result status] [dict get $result stdout] \
        [string match "rules: *has no cell missing_top" [string trim [dict get $result stderr]]]
} -result {1 {} 1}

# the drawn array, as make layout writes it; a missing GDS fails the test

test rules-array-1 {the drawn unit array has no N+ area beyond LU.b's reach and no wide-line space too small} -body {
    set gds [file join $rules_test::root build layout cap_array.gds]
    if {![file exists $gds]} {
        error "no drawn array at $gds: run make layout first"
    }
    set figures [rules_test::figures $gds]
    puts "drawn array: [dict filter $figures key lu_b_* wide_line_violations]"
    list [dict get $figures lu_b_violations] [dict get $figures wide_line_violations] \
        [expr {[dict get $figures lu_b_worst_um] <= 20.0}]
} -result {0 0 1}

file delete -force $rules_test::folder
cleanupTests
