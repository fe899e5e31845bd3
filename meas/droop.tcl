source [file join [file dirname [file normalize [info script]]] margin.tcl]

namespace eval droop {
    variable usage "usage: tclsh droop.tcl --wave FILE --windows FILE --vdd VOLTS"
}

proc droop::options {arguments} {
    variable usage
    set options [dict create]
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value\n$usage"
    }
    foreach {name value} $arguments {
        switch -- $name {
            --wave    { dict set options wave $value }
            --windows { dict set options windows $value }
            --vdd     { dict set options vdd $value }
            default   { error "unknown option $name\n$usage" }
        }
    }
    foreach name {wave windows vdd} {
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

proc droop::windows {path} {
    set windows {}
    foreach {number line} [wave::entries $path windows] {
        set where "windows file $path line $number"
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+(.*))?$} $line -> count code hold start end label]} {
            error "$where needs n d t_hold t_start t_end: $line"
        }
        foreach name {count code} {
            if {![wave::integer? [set $name]]} {
                error "$where has a popcount or DAC code that is not an integer: $line"
            }
            set $name [wave::to_integer [set $name]]
        }
        foreach name {hold start end} {
            if {![wave::number? [set $name]]} {
                error "$where has a time that is not a number: $line"
            }
            set $name [wave::to_number [set $name]]
        }
        if {$count < 0 || $count > 16} {
            error "$where has popcount $count, outside 0 to 16"
        }
        if {$code < 0 || $code > 31} {
            error "$where has DAC code $code, outside 0 to 31"
        }
        if {!($hold < $start && $start < $end)} {
            error "$where has times out of order (t_hold < t_start < t_end is needed)"
        }

        # the share step sets the LSB, so it must span at least two units
        set steps [expr {$count + 0.5 - $code}]
        if {abs($steps) < 2} {
            error "$where has n + 0.5 - d = $steps, too small a step to set the LSB"
        }
        lappend windows [list $number $count $code $hold $start $end $steps]
    }
    if {[llength $windows] == 0} {
        error "windows file $path lists no window"
    }
    return $windows
}

proc droop::main {arguments} {
    set options [options $arguments]
    set windows [windows [dict get $options windows]]
    set wave [wave::read [dict get $options wave]]
    set times [wave::times $wave]
    set line [wave::column $wave cl]
    set replica [wave::column $wave rl]
    set undecided [margin::undecided $wave [expr {[dict get $options vdd] / 2.0}]]

    set results {}
    foreach window $windows {
        lassign $window number count code hold start end steps
        set where "window on line $number"
        foreach time [list $hold $start $end] {
            if {[catch {wave::at $times $line $time}]} {
                error "$where: time $time is outside the wave ([lindex $times 0] to [lindex $times end])"
            }
        }

        foreach name {hold start end} {
            set cl($name) [wave::at $times $line [set $name]]
            set x($name) [expr {$cl($name) - [wave::at $times $replica [set $name]]}]
        }

        set lsb [expr {($x(hold) - $x(start)) / $steps}]
        if {$lsb <= 0} {
            error "$where: LSB comes out [wave::plain [expr {$lsb * 1e3}]] mV, the share step has the wrong sign for n = $count and d = $code"
        }
        set alone [expr {abs($cl(end) - $cl(start)) / $lsb}]
        set against [expr {abs($x(end) - $x(start)) / $lsb}]
        lappend results [list $alone $against $lsb]
    }

    # worst window of each figure, the first of equals
    foreach column {0 1} {
        set worst($column) 0
        set index 0
        foreach result $results {
            if {[lindex $result $column] > [lindex $results $worst($column) $column]} {
                set worst($column) $index
            }
            incr index
        }
    }

    puts "droop_lsb = [wave::plain [lindex $results $worst(0) 0]]"
    puts "droop_worst_window = [expr {$worst(0) + 1}]"
    puts "droop_rl_lsb = [wave::plain [lindex $results $worst(1) 1]]"
    puts "droop_rl_worst_window = [expr {$worst(1) + 1}]"
    puts "lsb_mv = [wave::plain [expr {[lindex $results $worst(0) 2] * 1e3}]]"
    puts "windows = [llength $results]"
    puts "undecided = $undecided"
    set index 0
    foreach result $results {
        incr index
        puts "droop_window_$index = [wave::plain [lindex $result 0]]"
        puts "droop_rl_window_$index = [wave::plain [lindex $result 1]]"
    }
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {droop::main $argv} message]} {
        puts stderr "droop: $message"
        exit 1
    }
}
