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
    set drop [lsearch -exact $args --drop]
    if {$drop >= 0} {
        append name _without_[lindex $args $drop+1]
    }
    set gds [file join $folder $name.gds]
    set result [python [file join $cases draw.py] [file join $cases $case] $gds {*}$args]
    if {[dict get $result status] != 0} {
        error "draw.py failed on $case: [dict get $result stderr]"
    }
    return $gds
}

# layers that rules.py reads and a case does not draw, as its --absent option
proc rules_test::absent {case} {
    variable cases
    set drawn {}
    set channel [open [file join $cases $case] r]
    foreach line [split [read $channel] \n] {
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $fields] > 0} {
            lappend drawn [lindex $fields 0]
        }
    }
    close $channel
    set absent {}
    foreach layer {Activ nSD_block pSD IND NWell PWell_block digisub Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal2} {
        if {$layer ni $drawn} {
            lappend absent $layer
        }
    }
    list --absent [join $absent ,]
}

proc rules_test::measure {gds args} {
    variable script
    python $script $gds {*}$args
}

proc rules_test::figures {gds args} {
    set result [measure $gds {*}$args]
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

# figures of a case drawn with the given options and measured with its own absent layers
proc rules_test::case_figures {case args} {
    figures [draw $case {*}$args] {*}[absent $case]
}

# status, stdout and the first line of stderr of a run that must fail
proc rules_test::refusal {result} {
    list [dict get $result status] [dict get $result stdout] \
        [lindex [split [dict get $result stderr] \n] 0]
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
    set figures [rules_test::case_figures known.txt]
    list [lsort [dict keys $figures]] [rules_test::set_figures $figures]
} -result [list [lsort [concat {lu_b_worst_um lu_b_violations n_plus_areas substrate_ties} $spacing_figures]] \
    {n_plus_areas 1 substrate_ties 1 lu_b_worst_um 15.556}]

test rules-known-2 {the known case drawn in reverse gives the same figures} -body {
    rules_test::set_figures [rules_test::case_figures known.txt --reversed]
} -result {n_plus_areas 1 substrate_ties 1 lu_b_worst_um 15.556}

# violations, each drawn in both orders

foreach {case expected} {
    lu_far.txt {n_plus_areas 1 substrate_ties 1 lu_b_violations 1 lu_b_worst_um 31.000}
    m1_e.txt {n_plus_areas 1 substrate_ties 1 lu_b_worst_um 2.000 m1_e_violations 1 wide_line_violations 1}
    m1_f.txt {n_plus_areas 1 substrate_ties 1 lu_b_worst_um 2.000 m1_f_violations 1 wide_line_violations 1}
    mn_e.txt {n_plus_areas 1 substrate_ties 1 lu_b_worst_um 2.000 m2_e_violations 1 m3_e_violations 1
        m4_e_violations 1 m5_e_violations 1 wide_line_violations 4}
    mn_f.txt {n_plus_areas 1 substrate_ties 1 lu_b_worst_um 2.000 m2_f_violations 1 m3_f_violations 1
        m4_f_violations 1 m5_f_violations 1 wide_line_violations 4}
    tm2_br.txt {n_plus_areas 1 substrate_ties 1 lu_b_worst_um 2.000 tm2_br_violations 1 wide_line_violations 1}
} {
    set name [file rootname $case]
    test rules-$name-1 "$case is caught" -body {
        rules_test::set_figures [rules_test::case_figures $case]
    } -result [list {*}$expected]

    test rules-$name-2 "$case drawn in reverse is caught" -body {
        rules_test::set_figures [rules_test::case_figures $case --reversed]
    } -result [list {*}$expected]
}

# failing inputs

test rules-fail-1 {a missing GDS fails} -body {
    rules_test::refusal [rules_test::measure [file join $rules_test::folder no_such.gds]]
} -match glob -result {1 {} {rules: *no_such.gds does not exist}}

test rules-fail-2 {a file that is not a layout fails} -body {
    set result [rules_test::measure [file join $rules_test::cases known.txt]]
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
    rules_test::refusal [rules_test::measure $cut {*}[rules_test::absent known.txt]]
} -match glob -result {1 {} {rules: cannot read *cut.gds*}}

test rules-fail-4 {a cell that the GDS does not hold fails} -body {
    rules_test::refusal [rules_test::measure [rules_test::draw m1_e.txt] --cell missing_top]
} -match glob -result {1 {} {rules: *has no cell missing_top}}

# a layer lost from the GDS, each of which would otherwise read as fewer violations

foreach {index layer pattern} {
    1 Activ {rules: cell top has no shape on Activ (1/0); *}
    2 pSD {rules: cell top has no shape on pSD (14/0); *}
    3 NWell {rules: cell top has no shape on NWell (31/0); *}
    4 Metal3 {rules: cell top has no shape on Metal3 (30/0); *}
    5 IND {rules: cell top has no shape on IND (27/0); *}
} {
    test rules-missing-$index "known.txt without $layer fails" -body {
        rules_test::refusal [rules_test::measure [rules_test::draw known.txt --drop $layer] \
            {*}[rules_test::absent known.txt]]
    } -match glob -result [list 1 {} $pattern]
}

test rules-missing-6 {a layer named absent that the cell draws fails} -body {
    rules_test::refusal [rules_test::measure [rules_test::draw known.txt] \
        {*}[rules_test::absent known.txt] --absent TopMetal2]
} -result {1 {} {rules: TopMetal2 is named absent, but cell top has shapes on it}}

test rules-missing-7 {an absent layer that the rules do not read fails} -body {
    rules_test::refusal [rules_test::measure [rules_test::draw known.txt] \
        {*}[rules_test::absent known.txt] --absent Metal9,metal4]
} -match glob -result {1 {} {rules: --absent names Metal9, metal4, not a layer that the rules read *}}

test rules-empty-1 {a cell with ties and no N+ area outside a well fails} -body {
    rules_test::refusal [rules_test::measure [rules_test::draw no_n_plus.txt] {*}[rules_test::absent no_n_plus.txt]]
} -result {1 {} {rules: no N+ area outside a well, so LU.b measures nothing}}

test rules-empty-2 {a cell whose only P+ is inside a well has no substrate tie and fails} -body {
    rules_test::refusal [rules_test::measure [rules_test::draw no_tie.txt] {*}[rules_test::absent no_tie.txt]]
} -result {1 {} {rules: no substrate tie, so every N+ area is out of LU.b's reach}}

file delete -force $rules_test::folder
cleanupTests
