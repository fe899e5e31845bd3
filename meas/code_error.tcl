source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval code_error {
    variable usage "usage: tclsh code_error.tcl --wave FILE --levels FILE --vdd VOLTS \[--table FILE\] \[--level-table FILE\]"
    variable bits {code4 code3 code2 code1 code0}
}

proc code_error::options {arguments} {
    variable usage
    set options [dict create table {} level_table {}]
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value\n$usage"
    }
    foreach {name value} $arguments {
        switch -- $name {
            --wave        { dict set options wave $value }
            --levels      { dict set options levels $value }
            --vdd         { dict set options vdd $value }
            --table       { dict set options table $value }
            --level-table { dict set options level_table $value }
            default       { error "unknown option $name\n$usage" }
        }
    }
    foreach name {wave levels vdd} {
        if {![dict exists $options $name]} {
            error "--$name is required\n$usage"
        }
    }
    set vdd [dict get $options vdd]
    if {![wave::number? $vdd] || [wave::to_number $vdd] <= 0} {
        error "--vdd must be a positive number of volts, not $vdd"
    }
    dict set options vdd [wave::to_number $vdd]
    return $options
}

proc code_error::levels {path {complete 1}} {
    set levels {}
    foreach {number line} [wave::entries $path levels] {
        regexp {^(\S+)\s*(.*)$} $line -> count label
        if {![wave::integer? $count]} {
            error "levels file $path line $number does not start with an integer: $line"
        }
        set count [wave::to_integer $count]
        if {$count < 0 || $count > 16} {
            error "levels file $path line $number has level $count, outside 0 to 16"
        }
        lappend levels [list $count $label]
    }
    if {[llength $levels] == 0} {
        error "levels file $path lists no conversion"
    }
    if {$complete} {
        for {set level 0} {$level <= 16} {incr level} {
            if {[lsearch -exact -integer -index 0 $levels $level] < 0} {
                error "levels file $path has no conversion at level $level"
            }
        }
    }
    return $levels
}

proc code_error::conversions {wave threshold} {
    variable bits
    set times [wave::times $wave]
    set valid [wave::column $wave valid]
    set columns {}
    foreach bit $bits {
        lappend columns [wave::column $wave $bit]
    }

    set found [wave::pulses $times $valid $threshold]
    if {[dict get $found open_at_start]} {
        puts stderr "note: valid is high at the start of [dict get $wave path], that pulse is ignored"
    }
    if {[dict get $found open_at_end]} {
        puts stderr "note: valid is still high at the end of [dict get $wave path], that pulse is ignored"
    }

    set codes {}
    foreach pulse [dict get $found pulses] {
        lassign $pulse rise fall
        set middle [expr {($rise + $fall) / 2.0}]
        set code 0
        foreach column $columns {
            set high [expr {[wave::at $times $column $middle] > $threshold}]
            set code [expr {2 * $code + $high}]
        }
        lappend codes $code
    }
    return $codes
}

# a csv table with one line a conversion; margin.tcl writes its table through this too
proc code_error::write_table {path rows {header {index n code error label}}} {
    package require csv
    if {[catch {open $path w} channel]} {
        error "cannot write table $path: $channel"
    }
    puts $channel [csv::join $header]
    foreach row $rows {
        puts $channel [csv::join $row]
    }
    close $channel
}

# one line a level, with every distinct code read at that level and its error
proc code_error::level_rows {levels codes} {
    set rows {}
    for {set level 0} {$level <= 16} {incr level} {
        set read {}
        foreach entry $levels code $codes {
            if {[lindex $entry 0] == $level} {
                lappend read $code
            }
        }
        set distinct [lsort -integer -unique $read]
        set errors {}
        foreach code $distinct {
            lappend errors [expr {$code - $level}]
        }
        lappend rows [list $level [llength $read] [join $distinct " "] [join $errors " "]]
    }
    return $rows
}

proc code_error::main {arguments} {
    set options [options $arguments]
    set levels [levels [dict get $options levels]]
    set wave [wave::read [dict get $options wave]]
    set codes [conversions $wave [expr {[dict get $options vdd] / 2.0}]]

    if {[llength $codes] != [llength $levels]} {
        error "[dict get $options wave] has [llength $codes] complete valid pulses but [dict get $options levels] lists [llength $levels] conversions"
    }

    for {set level 0} {$level <= 16} {incr level} {
        set worst($level) 0
    }
    set rows {}
    set sum 0
    set index 0
    foreach entry $levels code $codes {
        lassign $entry count label
        incr index
        set error [expr {$code - $count}]
        set size [expr {abs($error)}]
        if {$size > $worst($count)} {
            set worst($count) $size
        }
        incr sum $error
        lappend rows [list $index $count $code $error $label]
    }

    set overall 0
    for {set level 0} {$level <= 16} {incr level} {
        if {$worst($level) > $overall} {
            set overall $worst($level)
        }
    }

    if {[dict get $options table] ne {}} {
        write_table [dict get $options table] $rows
    }
    if {[dict get $options level_table] ne {}} {
        write_table [dict get $options level_table] [level_rows $levels $codes] {n conversions code error}
    }

    puts "code_error_lsb = $overall"
    for {set level 0} {$level <= 16} {incr level} {
        puts "code_error_level_$level = $worst($level)"
    }
    puts "conversions = $index"
    puts "code_error_mean_lsb = [wave::plain [expr {double($sum) / $index}]]"
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {code_error::main $argv} message]} {
        puts stderr "code_error: $message"
        exit 1
    }
}
