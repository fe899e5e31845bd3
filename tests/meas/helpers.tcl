package require tcltest

namespace eval meas_test {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable cases [file join $root tests cases meas]
}

# empty.wave is made here, empty, in the system's temporary folder, because a committed view that
# signoff's [[rebuilt]] entries compare may not be empty; every other case is under tests/cases/meas
proc meas_test::case {name} {
    variable cases
    if {$name eq "empty.wave"} {
        set handle [file tempfile path empty.wave]
        close $handle
        return $path
    }
    file join $cases $name
}

proc meas_test::script {name} {
    variable root
    file join $root meas $name.tcl
}

# runs a measurement in its own tclsh and returns status, stdout and stderr
proc meas_test::run {name args} {
    set errors [file tempfile error_path]
    close $errors
    set status 0
    if {[catch {exec [info nameofexecutable] [script $name] {*}$args 2> $error_path} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        } else {
            file delete $error_path
            return -options $options $output
        }
    }
    set channel [open $error_path r]
    set stderr [read $channel]
    close $channel
    file delete $error_path
    dict create status $status stdout $output stderr $stderr
}

proc meas_test::figures {result} {
    if {[dict get $result status] != 0} {
        error "measurement failed: [dict get $result stderr]"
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

proc meas_test::pick {figures args} {
    set values {}
    foreach name $args {
        lappend values [dict get $figures $name]
    }
    return $values
}

# status, stdout and the first line of stderr of a run that is expected to fail
proc meas_test::failure {result} {
    list [dict get $result status] [dict get $result stdout] \
        [lindex [split [dict get $result stderr] \n] 0]
}

proc meas_test::close_to {expected actual {tolerance 1e-6}} {
    expr {abs($expected - $actual) <= $tolerance}
}
