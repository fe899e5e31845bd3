namespace eval wave {}

proc wave::number? {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc wave::to_number {text} {
    # scan reads decimal, whereas expr would take a leading zero as octal
    scan $text %g
}

proc wave::integer? {text} {
    regexp {^[-+]?[0-9]+$} $text
}

proc wave::to_integer {text} {
    scan $text %d
}

proc wave::fields {line} {
    regexp -all -inline {\S+} $line
}

proc wave::read {path} {
    if {![file exists $path]} {
        error "wave file $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "cannot open wave file $path: $channel"
    }
    set text [::read $channel]
    close $channel

    set lines [split $text \n]
    set names {}
    set header 0
    foreach line $lines {
        incr header
        set names [fields $line]
        if {[llength $names] > 0} {
            break
        }
    }
    if {[llength $names] == 0} {
        error "wave file $path is empty"
    }
    if {[number? [lindex $names 0]]} {
        error "wave file $path has no column names on its first line (wrdata needs wr_vecnames)"
    }
    if {[llength $names] < 2} {
        error "wave file $path has a scale and no signal column"
    }

    set width [llength $names]
    set columns [lrepeat $width {}]
    set rows 0
    set previous {}
    set number $header
    foreach line [lrange $lines $header end] {
        incr number
        set values [fields $line]
        if {[llength $values] == 0} {
            continue
        }
        if {[llength $values] != $width} {
            error "wave file $path line $number has [llength $values] fields, expected $width"
        }
        set index 0
        foreach value $values {
            if {![number? $value]} {
                error "wave file $path line $number has a field that is not a number: $value"
            }
            lset columns $index end+1 [to_number $value]
            incr index
        }
        set time [lindex $columns 0 end]
        if {$previous ne {} && $time < $previous} {
            error "wave file $path line $number goes back in time ($time after $previous)"
        }
        set previous $time
        incr rows
    }
    if {$rows == 0} {
        error "wave file $path has no data rows"
    }

    dict create path $path names $names columns $columns
}

proc wave::bare_name {name} {
    set name [string tolower $name]
    if {[regexp {^v\((.*)\)$} $name -> inner]} {
        set name $inner
    }
    return $name
}

proc wave::column {wave signal} {
    set wanted [bare_name $signal]
    set found {}
    set index 0
    foreach name [lrange [dict get $wave names] 1 end] {
        incr index
        if {[bare_name $name] eq $wanted} {
            lappend found $index
        }
    }
    if {[llength $found] == 0} {
        error "wave file [dict get $wave path] has no column $signal (columns: [dict get $wave names])"
    }
    if {[llength $found] > 1} {
        error "wave file [dict get $wave path] has more than one column for $signal"
    }
    lindex [dict get $wave columns] [lindex $found 0]
}

proc wave::times {wave} {
    lindex [dict get $wave columns] 0
}

# last sample at or before a time inside the wave
proc wave::index {times time} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$time < $first || $time > $last} {
        error "time $time is outside the wave ($first to $last)"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

proc wave::at {times values time} {
    set low [index $times $time]
    if {$low == [llength $times] - 1} {
        return [lindex $values $low]
    }

    set t0 [lindex $times $low]
    set t1 [lindex $times $low+1]
    set v0 [lindex $values $low]
    set v1 [lindex $values $low+1]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# mean of a signal from one time to another, integrated exactly between samples
proc wave::mean {times values from to} {
    if {$to < $from} {
        error "window from $from to $to runs backwards"
    }
    set v0 [at $times $values $from]
    if {$to == $from} {
        return $v0
    }
    set v1 [at $times $values $to]
    set t0 $from
    set area 0.0
    set count [llength $times]
    for {set k [expr {[index $times $from] + 1}]} {$k < $count && [lindex $times $k] < $to} {incr k} {
        set t1 [lindex $times $k]
        set value [lindex $values $k]
        set area [expr {$area + ($v0 + $value) * ($t1 - $t0) / 2.0}]
        set t0 $t1
        set v0 $value
    }
    set area [expr {$area + ($v0 + $v1) * ($to - $t0) / 2.0}]
    expr {$area / ($to - $from)}
}

proc wave::crossing {t0 v0 t1 v1 threshold} {
    if {$t1 == $t0} {
        return $t1
    }
    expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}
}

# list of {rise fall} pairs, plus flags for a pulse cut by either end
proc wave::pulses {times values threshold} {
    set pulses {}
    set open_at_start [expr {[lindex $values 0] > $threshold}]
    set open_at_end 0
    set high $open_at_start
    set rise {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set now [expr {$v1 > $threshold}]
        if {$now && !$high} {
            set rise [crossing $t0 $v0 $t1 $v1 $threshold]
        } elseif {!$now && $high} {
            set fall [crossing $t0 $v0 $t1 $v1 $threshold]
            if {$rise ne {}} {
                lappend pulses [list $rise $fall]
            }
            set rise {}
        }
        set high $now
        set t0 $t1
        set v0 $v1
    }
    if {$high} {
        set open_at_end 1
    }
    dict create pulses $pulses open_at_start $open_at_start open_at_end $open_at_end
}

# times at which a signal crosses the threshold going up
proc wave::rises {times values threshold} {
    set rises {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v1 > $threshold && $v0 <= $threshold} {
            lappend rises [crossing $t0 $v0 $t1 $v1 $threshold]
        }
        set t0 $t1
        set v0 $v1
    }
    return $rises
}

proc wave::falls {times values threshold} {
    set falls {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v1 <= $threshold && $v0 > $threshold} {
            lappend falls [crossing $t0 $v0 $t1 $v1 $threshold]
        }
        set t0 $t1
        set v0 $v1
    }
    return $falls
}

# first rising crossing from one time up to another, or {} when there is none
proc wave::first_rise {times values threshold from to} {
    set t0 $from
    set v0 [at $times $values $from]
    set count [llength $times]
    for {set k [expr {[index $times $from] + 1}]} {$k < $count && $t0 < $to} {incr k} {
        set t1 [lindex $times $k]
        set v1 [lindex $values $k]
        if {$v0 <= $threshold && $v1 > $threshold} {
            set time [crossing $t0 $v0 $t1 $v1 $threshold]
            if {$time <= $to} {
                return $time
            }
            return {}
        }
        set t0 $t1
        set v0 $v1
    }
    return {}
}

# comparator evaluations, each from a cmpclk rise to its next fall or to the end of the wave, as
# {rise end decided}. The end is the first crossing of out_p or out_n when one of them crosses.
# An output that is already high at the rise has not decided.
proc wave::evaluations {wave threshold} {
    set times [times $wave]
    set clock [column $wave cmpclk]
    set outputs [list [column $wave out_p] [column $wave out_n]]
    set falls [falls $times $clock $threshold]
    set evaluations {}
    foreach rise [rises $times $clock $threshold] {
        set end [lindex $times end]
        foreach fall $falls {
            if {$fall > $rise} {
                set end $fall
                break
            }
        }
        set decision {}
        foreach values $outputs {
            set time [first_rise $times $values $threshold $rise $end]
            if {$time ne {} && ($decision eq {} || $time < $decision)} {
                set decision $time
            }
        }
        if {$decision eq {}} {
            lappend evaluations [list $rise $end 0]
        } else {
            lappend evaluations [list $rise $decision 1]
        }
    }
    return $evaluations
}

proc wave::plain {value} {
    set text [format %.9f $value]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc wave::entries {path kind} {
    if {![file exists $path]} {
        error "$kind file $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "cannot open $kind file $path: $channel"
    }
    set text [::read $channel]
    close $channel
    set entries {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq {} || [string index $trimmed 0] eq "#"} {
            continue
        }
        lappend entries $number $trimmed
    }
    return $entries
}
