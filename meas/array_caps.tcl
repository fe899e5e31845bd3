namespace eval array_caps {
    variable usage "usage: tclsh array_caps.tcl --netlist FILE --log FILE --vdd VOLTS --vref VOLTS"
    variable rows 16
    variable largest_code 17
}

proc array_caps::options {arguments} {
    variable usage
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value\n$usage"
    }
    set options [dict create]
    foreach {name value} $arguments {
        switch -- $name {
            --netlist { dict set options netlist $value }
            --log     { dict set options log $value }
            --vdd     { dict set options vdd $value }
            --vref    { dict set options vref $value }
            default   { error "unknown option $name\n$usage" }
        }
    }
    foreach name {netlist log vdd vref} {
        if {![dict exists $options $name]} {
            error "--$name is required\n$usage"
        }
    }
    foreach name {vdd vref} {
        set value [dict get $options $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "--$name must be a positive number, not '$value'"
        }
    }
    return $options
}

proc array_caps::read_text {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a spice number with an optional scale suffix
proc array_caps::value {word where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$} $word -> number suffix]} {
        error "$where has a value that is not a number: $word"
    }
    set result [expr {double($number)}]
    if {$suffix ne ""} {
        set result [expr {$result * [dict get $scales [string tolower $suffix]]}]
    }
    return $result
}

# capacitors and devices of the flat cap_array subcircuit
proc array_caps::netlist {path} {
    set text [string map [list "\n+" " "] [read_text $path]]
    set inside 0
    set found 0
    set pairs [dict create]
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "cap_array"} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        set where "netlist $path line $number"
        switch -- [string index $first 0] {
            c {
                if {[llength $words] < 4} {
                    error "$where has a capacitor without two nodes and a value"
                }
                lassign $words name one two amount
                set key [lsort [list $one $two]]
                dict set pairs $key [expr {[dict_get $pairs $key] + [value $amount $where]}]
            }
            x {
                set nodes {}
                set model ""
                set parameters [dict create]
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $word -> key setting]} {
                        dict set parameters [string tolower $key] $setting
                    } else {
                        lappend nodes $word
                    }
                }
                set model [string tolower [lindex $nodes end]]
                set nodes [lrange $nodes 0 end-1]
                lappend devices [list $model $nodes $parameters]
            }
        }
    }
    if {!$found} {
        error "netlist $path has no subcircuit cap_array"
    }
    if {$inside} {
        error "netlist $path ends inside cap_array"
    }
    return [list $pairs $devices]
}

proc array_caps::dict_get {values key} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return 0.0
}

proc array_caps::coupling {pairs one two} {
    dict_get $pairs [lsort [list $one $two]]
}

# every capacitance on a node but the one to except
proc array_caps::node_total {pairs node except} {
    set total 0.0
    dict for {key amount} $pairs {
        if {$node in $key && $except ni $key && [lindex $key 0] ne [lindex $key 1]} {
            set total [expr {$total + $amount}]
        }
    }
    return $total
}

# the figures that the deck printed in its log
proc array_caps::log_values {path} {
    set values [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*(cmim_unit_ff|cmim_offset_ff)\s*=\s*(\S+)} $line -> name amount]} {
            dict set values $name [value $amount "log $path"]
        }
    }
    foreach name {cmim_unit_ff cmim_offset_ff} {
        if {![dict exists $values $name] || [dict get $values $name] <= 0} {
            error "log $path has no positive $name"
        }
    }
    return $values
}

# row, offset and dac units on the line, by the devices on their plates
proc array_caps::units {devices} {
    variable rows
    set plates [dict create]
    foreach device $devices {
        lassign $device model nodes parameters
        if {$model eq "cap_cmim" && [lindex $nodes 0] eq "CL"} {
            dict set plates [lindex $nodes 1] [array_caps::value [dict get $parameters w] "cap_cmim on CL"]
        }
    }
    set units [dict create row {} offset {} dac {}]
    set selb [dict create]
    foreach device $devices {
        lassign $device model nodes parameters
        if {$model ne "sg13_lv_pmos"} {
            continue
        }
        lassign $nodes drain gate source
        foreach {plate other} [list $drain $source $source $drain] {
            if {![dict exists $plates $plate]} {
                continue
            }
            if {[regexp {^ROW(\d+)$} $other -> row]} {
                dict set units row $row $plate
            } elseif {$other eq "OFFSET_ROW"} {
                dict set units offset $plate
            } elseif {$other eq "VREF"} {
                dict set selb $gate $plate
            }
        }
    }
    foreach device $devices {
        lassign $device model nodes parameters
        lassign $nodes drain gate source
        if {[regexp {^SEL(\d)$} $gate -> bit]} {
            foreach node [list $drain $source] {
                if {[dict exists $selb $node]} {
                    dict set units dac $node $bit
                }
            }
        }
    }

    set row_units [dict get $units row]
    if {[dict size $row_units] != $rows} {
        error "the line has [dict size $row_units] row units, not $rows"
    }
    if {[dict get $units offset] eq ""} {
        error "the line has no offset unit"
    }
    set counts [lrepeat 5 0]
    dict for {node bit} [dict get $units dac] {
        lset counts $bit [expr {[lindex $counts $bit] + 1}]
    }
    if {$counts ne {1 2 4 8 16}} {
        error "the dac has $counts units on SEL0 to SEL4, not 1 2 4 8 16"
    }
    if {[dict size $plates] != $rows + 32} {
        error "the line has [dict size $plates] units, not [expr {$rows + 32}]"
    }
    return $units
}

proc array_caps::main {arguments} {
    variable rows
    variable largest_code
    set options [options $arguments]
    lassign [netlist [dict get $options netlist]] pairs devices
    set log [log_values [dict get $options log]]
    set units [units $devices]
    set vdd [dict get $options vdd]
    set vref [dict get $options vref]
    set figures {}

    # unit plates
    set beside 0.0
    set bottom 0.0
    dict for {row plate} [dict get $units row] {
        set beside [expr {$beside + [coupling $pairs $plate CL]}]
        set bottom [expr {$bottom + [node_total $pairs $plate CL]}]
    }
    set beside [expr {$beside / $rows * 1e15}]
    set offset_plate [dict get $units offset]
    set unit_ff [expr {[dict get $log cmim_unit_ff] + $beside}]
    set offset_ff [expr {[dict get $log cmim_offset_ff] + [coupling $pairs $offset_plate CL] * 1e15}]
    lappend figures unit_bottom_plate_ff [expr {$bottom / $rows * 1e15}]
    lappend figures unit_beside_mim_ff $beside
    lappend figures offset_ratio [expr {$offset_ff / $unit_ff}]

    # floating plates against each other and against their own row
    # junctions on the plate are not in the netlist, so the total is a little low and both figures a little high
    set mim [expr {[dict get $log cmim_unit_ff] * 1e-15}]
    set floating [list $offset_plate {*}[dict values [dict get $units row]]]
    set worst_plate 0.0
    set row_to_plate 0.0
    dict for {row plate} [dict get $units row] {
        set total [expr {[node_total $pairs $plate ""] + $mim}]
        set neighbours 0.0
        foreach other $floating {
            if {$other ne $plate} {
                set neighbours [expr {$neighbours + [coupling $pairs $plate $other]}]
            }
        }
        set worst_plate [expr {max($worst_plate, $neighbours / $total)}]
        set row_to_plate [expr {$row_to_plate + [coupling $pairs ROW$row $plate] / $total}]
    }
    lappend figures row_plate_coupling_lsb $worst_plate row_to_plate_lsb $row_to_plate

    # switching nets against both lines
    set nets {}
    foreach bit {0 1 2 3 4} { lappend nets SEL$bit }
    for {set row 0} {$row < $rows} {incr row} { lappend nets ROW$row RRST$row WWL$row }
    lappend nets OFFSET_ROW OFFSET_RRST WBL WBLB
    set difference [dict create]
    foreach net $nets {
        set to_line [expr {[coupling $pairs $net CL] * 1e15}]
        set to_replica [expr {[coupling $pairs $net RL] * 1e15}]
        dict set difference $net [expr {abs($to_line - $to_replica)}]
        set name [string tolower $net]
        lappend figures ${name}_cl_ff $to_line ${name}_rl_ff $to_replica
    }
    set inner [lrepeat 5 0.0]
    set inner_line [lrepeat 5 0.0]
    set inner_replica [lrepeat 5 0.0]
    dict for {node bit} [dict get $units dac] {
        set to_line [expr {[coupling $pairs $node CL] * 1e15}]
        set to_replica [expr {[coupling $pairs $node RL] * 1e15}]
        lset inner $bit [expr {[lindex $inner $bit] + abs($to_line - $to_replica)}]
        lset inner_line $bit [expr {[lindex $inner_line $bit] + $to_line}]
        lset inner_replica $bit [expr {[lindex $inner_replica $bit] + $to_replica}]
    }
    foreach bit {0 1 2 3 4} {
        lappend figures selb${bit}_cl_ff [lindex $inner_line $bit] selb${bit}_rl_ff [lindex $inner_replica $bit]
    }

    # rows all move, the dac moves with its trial code
    set rows_fc 0.0
    for {set row 0} {$row < $rows} {incr row} {
        set rows_fc [expr {$rows_fc + [dict get $difference ROW$row] * $vref + [dict get $difference RRST$row] * $vdd}]
    }
    set rows_fc [expr {$rows_fc + [dict get $difference OFFSET_ROW] * $vref + [dict get $difference OFFSET_RRST] * $vdd}]
    set worst 0.0
    for {set code 0} {$code <= $largest_code} {incr code} {
        set dac_fc 0.0
        foreach bit {0 1 2 3 4} {
            if {$code & (1 << $bit)} {
                set dac_fc [expr {$dac_fc + ([dict get $difference SEL$bit] + [lindex $inner $bit]) * $vdd}]
            }
        }
        set worst [expr {max($worst, $dac_fc)}]
    }
    # one LSB is the charge of the lone unit at the corner's reference. The coupling beside
    # the MIM is left out of it, so the sum reads a little high.
    set unit_charge [expr {[dict get $log cmim_unit_ff] * $vref}]
    lappend figures unit_charge_fc $unit_charge
    lappend figures coupling_sum_lsb [expr {($rows_fc + $worst) / $unit_charge}]

    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {array_caps::main $argv} message]} {
        puts stderr "array_caps: $message"
        exit 1
    }
}
