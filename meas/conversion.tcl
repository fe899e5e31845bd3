source [file join [file dirname [file normalize [info script]]] margin.tcl]

namespace eval conversion {
    variable usage "usage: tclsh conversion.tcl --wave FILE --levels FILE --vdd VOLTS --vref VOLTS"
    variable folder [file dirname [file normalize [info script]]]
}

# runs one measurement in its own tclsh and returns its figures
proc conversion::measure {name arguments} {
    variable folder
    set script [file join $folder $name.tcl]
    if {[catch {exec [info nameofexecutable] $script {*}$arguments 2>@ stderr} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "$name failed with status [lindex $code 2]"
        }
        error "$name could not run: $output"
    }
    set lines {}
    foreach line [split $output \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^\w+ = \S+$} $line]} {
            error "$name printed a line that is not a figure: $line"
        }
        lappend lines $line
    }
    if {[llength $lines] == 0} {
        error "$name printed no figure"
    }
    return $lines
}

proc conversion::main {arguments} {
    variable usage
    set options [margin::options $arguments $usage]
    set shared [list --wave [dict get $options wave] --levels [dict get $options levels] \
        --vdd [dict get $options vdd]]

    # both run before anything is printed, so a failure leaves no figure behind
    set figures [measure code_error $shared]
    lappend figures {*}[measure margin [concat $shared [list --vref [dict get $options vref]]]]
    puts [join $figures \n]
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {conversion::main $argv} message]} {
        puts stderr "conversion: $message"
        exit 1
    }
}
