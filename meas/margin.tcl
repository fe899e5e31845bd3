source [file join [file dirname [file normalize [info script]]] code_error.tcl]

namespace eval margin {
    variable usage "usage: tclsh margin.tcl --wave FILE --levels FILE --vdd VOLTS --vref VOLTS \[--table FILE\]"
    variable trials {sel4 sel3 sel2 sel1 sel0}
}

proc margin::options {arguments {usage {}}} {
    if {$usage eq {}} {
        set usage $::margin::usage
    }
    set options [dict create]
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value\n$usage"
    }
    foreach {name value} $arguments {
        switch -- $name {
            --wave   { dict set options wave $value }
            --levels { dict set options levels $value }
            --vdd    { dict set options vdd $value }
            --vref   { dict set options vref $value }
            --table  { dict set options table $value }
            default  { error "unknown option $name\n$usage" }
        }
    }
    foreach name {wave levels vdd vref} {
        if {![dict exists $options $name]} {
            error "--$name is required\n$usage"
        }
    }
    foreach name {vdd vref} {
        set value [dict get $options $name]
        if {![wave::number? $value] || [wave::to_number $value] <= 0} {
            error "--$name must be a positive number of volts, not $value"
        }
        dict set options $name [wave::to_number $value]
    }
    return $options
}

# one list of {time code residue} for each complete valid pulse
proc margin::decisions {wave threshold} {
    variable trials
    set times [wave::times $wave]
    set valid [wave::column $wave valid]
    set clock [wave::column $wave cmpclk]
    set columns {}
    foreach trial $trials {
        lappend columns [wave::column $wave $trial]
    }
    set line [wave::column $wave cl]
    set replica [wave::column $wave rl]

    set pulses [dict get [wave::pulses $times $valid $threshold] pulses]
    set rises [wave::rises $times $clock $threshold]

    # a conversion owns the clock rises between the previous pulse's fall and its own rise
    set conversions {}
    set from [lindex $times 0]
    foreach pulse $pulses {
        lassign $pulse rise fall
        set found {}
        foreach time $rises {
            if {$time > $from && $time < $rise} {
                set code 0
                foreach column $columns {
                    set high [expr {[wave::at $times $column $time] > $threshold}]
                    set code [expr {2 * $code + $high}]
                }
                set residue [expr {[wave::at $times $line $time] - [wave::at $times $replica $time]}]
                lappend found [list $time $code $residue]
            }
        }
        lappend conversions $found
        foreach time $rises {
            if {$time >= $rise && $time <= $fall} {
                error "cmpclk rises at [wave::plain [expr {$time * 1e6}]] us while valid is high in [dict get $wave path]"
            }
        }
        set from $fall
    }

    set left 0
    foreach time $rises {
        if {$time > $from} {
            incr left
        }
    }
    if {$left > 0} {
        puts stderr "note: $left cmpclk rises after the last complete valid pulse of [dict get $wave path] are ignored"
    }
    return $conversions
}

# least-squares slope of the residue against the trial code
proc margin::slope {found} {
    set count [llength $found]
    set code_sum 0.0
    set residue_sum 0.0
    foreach decision $found {
        lassign $decision time code residue
        set code_sum [expr {$code_sum + $code}]
        set residue_sum [expr {$residue_sum + $residue}]
    }
    set code_mean [expr {$code_sum / $count}]
    set residue_mean [expr {$residue_sum / $count}]
    set product 0.0
    set square 0.0
    foreach decision $found {
        lassign $decision time code residue
        set product [expr {$product + ($code - $code_mean) * ($residue - $residue_mean)}]
        set square [expr {$square + ($code - $code_mean) ** 2}]
    }
    if {$square == 0} {
        return {}
    }
    expr {$product / $square}
}

# evaluations in which neither latch output crossed the threshold
proc margin::undecided {wave threshold} {
    llength [lsearch -all -exact -integer -index 2 [wave::evaluations $wave $threshold] 0]
}

# the mean of V(VREF) - VREF from each decision's clock rise to the latch's decision, or to the
# clock's fall when it did not decide, which is the part of the cycle that the comparator integrates
proc margin::reference_errors {wave threshold vref conversions} {
    set times [wave::times $wave]
    set reference [wave::column $wave vref]
    set ends [dict create]
    foreach evaluation [wave::evaluations $wave $threshold] {
        lassign $evaluation rise end
        dict set ends $rise $end
    }
    set errors {}
    foreach found $conversions {
        set offsets {}
        foreach decision $found {
            set rise [lindex $decision 0]
            lappend offsets [expr {[wave::mean $times $reference $rise [dict get $ends $rise]] - $vref}]
        }
        lappend errors $offsets
    }
    return $errors
}

proc margin::main {arguments} {
    set options [options $arguments]
    set levels [code_error::levels [dict get $options levels] 0]
    set wave [wave::read [dict get $options wave]]
    set threshold [expr {[dict get $options vdd] / 2.0}]
    set conversions [decisions $wave $threshold]

    if {[llength $conversions] != [llength $levels]} {
        error "[dict get $options wave] has [llength $conversions] complete valid pulses but [dict get $options levels] lists [llength $levels] conversions"
    }
    if {[llength [concat {*}$conversions]] == 0} {
        error "[dict get $options wave] has no decision (no cmpclk rise inside a conversion)"
    }
    set undecided [undecided $wave $threshold]
    set references [reference_errors $wave $threshold [dict get $options vref] $conversions]

    set worst {}
    set worst_reference {}
    set rows {}
    set lsb_sum 0.0
    set count 0
    set index 0
    foreach found $conversions entry $levels offsets $references {
        set level [lindex $entry 0]
        if {[llength $found] != 5} {
            error "conversion $index ([lindex $entry 1]) has [llength $found] cmpclk rises, expected 5"
        }
        set lsb [slope $found]
        if {$lsb eq {} || $lsb == 0} {
            error "conversion $index ([lindex $entry 1]) gives no slope of CL - RL against the trial code"
        }
        if {$lsb < 0} {
            error "conversion $index ([lindex $entry 1]) gives a negative slope of CL - RL against the trial code ([wave::plain [expr {$lsb * 1e3}]] mV), so CL and RL are swapped"
        }
        set lsb_sum [expr {$lsb_sum + $lsb}]

        set trial 4
        set closest {}
        foreach decision $found offset $offsets {
            lassign $decision time code residue
            if {$code <= $level} {
                set margin [expr {-$residue / $lsb}]
            } else {
                set margin [expr {$residue / $lsb}]
            }
            if {$worst eq {} || $margin < [lindex $worst 0]} {
                set worst [list $margin $index $trial $level]
            }
            if {$closest eq {} || $margin < [lindex $closest 0]} {
                set closest [list $margin $trial]
            }
            if {$worst_reference eq {} || abs($offset) > abs($worst_reference)} {
                set worst_reference $offset
            }
            incr trial -1
            incr count
        }
        lappend rows [list $index $level [wave::plain [lindex $closest 0]] [lindex $closest 1] [lindex $entry 1]]
        incr index
    }
    set lsb_mean [expr {$lsb_sum / $index}]

    if {[dict exists $options table]} {
        # one line a conversion: its level, the margin at its closest decision and that decision's trial bit
        code_error::write_table [dict get $options table] $rows {index n margin_lsb decision label}
    }

    lassign $worst margin conversion trial level
    puts "margin_lsb = [wave::plain $margin]"
    puts "margin_conversion = $conversion"
    puts "margin_decision = $trial"
    puts "margin_level = $level"
    puts "lsb_mv = [wave::plain [expr {$lsb_mean * 1e3}]]"
    puts "decisions = $count"
    puts "undecided = $undecided"
    puts "vref_error_mv = [wave::plain [expr {$worst_reference * 1e3}]]"
    puts "vref_term_lsb = [wave::plain [expr {abs($worst_reference) / $lsb_mean}]]"
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {margin::main $argv} message]} {
        puts stderr "margin: $message"
        exit 1
    }
}
