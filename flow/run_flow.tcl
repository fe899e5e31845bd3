#!/usr/bin/env tclsh
# sar_control through the stock OpenROAD flow on ihp-sg13g2, in build/flow

set root [file normalize [file join [file dirname [info script]] ..]]
set flow_home $::env(FLOW_HOME)
set work [file join $root build flow]
set results [file join $work results ihp-sg13g2 sar_control base]
set reports [file join $work reports ihp-sg13g2 sar_control base]
set libraries [file join $flow_home platforms ihp-sg13g2 lib]
set sdc [file join $root flow constraint.sdc]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc run {log args} {
  if {[catch {exec {*}$args >& $log} message]} {
    fail "[lindex $args 0] failed, see $log ($message)"
  }
}

# one figure line from a session's log, exactly once
proc read_figure {log name} {
  set handle [open $log]
  set text [read $handle]
  close $handle
  set lines [regexp -all -inline -line "^$name = (-?\[0-9.\]+)$" $text]
  if {[llength $lines] != 2} {
    fail "no single '$name' line in $log"
  }
  return [lindex $lines 1]
}

proc session {log mode args} {
  global results reports
  set environment [list FLOW_MODE=$mode FLOW_RESULTS=$results FLOW_REPORTS=$reports {*}$args]
  run $log env {*}$environment openroad -no_init -no_splash -exit [file join $::root flow report.tcl]
}

file delete -force $work
file mkdir $work
cd $work

# a make above this one must not pass its flags down
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
  unset -nocomplain ::env($name)
}

set start [clock milliseconds]
run [file join $work make.log] make -C $flow_home \
  DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work finish
foreach view {6_final.odb 6_final.spef 6_final.gds} {
  if {![file exists [file join $results $view]]} {
    fail "the flow left no $view"
  }
}

# sign-off corners, each timed alone
session [file join $work drc.log] drc
set violations [read_figure [file join $work drc.log] violations]

foreach corner {slow fast} liberty {sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_stdcell_fast_1p32V_m40C.lib} {
  set log [file join $work timing_$corner.log]
  session $log timing FLOW_CORNER=$corner FLOW_LIBERTY=[file join $libraries $liberty] FLOW_SDC=$sdc
  set setup [read_figure $log setup_slack_ns]
  set hold [read_figure $log hold_slack_ns]
  set slack($corner) [expr {min($setup, $hold)}]
}

# power at the 500 kS/s clock
set log [file join $work power_typ.log]
session $log power FLOW_CORNER=typ FLOW_LIBERTY=[file join $libraries sg13g2_stdcell_typ_1p20V_25C.lib] \
  FLOW_SDC=$sdc LOGIC_CLOCK_NS=250
set power [read_figure $log power_uw]

puts stderr "flow: [expr {([clock milliseconds] - $start) / 1000}] s"
puts "route_violations = $violations"
puts "slack_slow_ns = $slack(slow)"
puts "slack_fast_ns = $slack(fast)"
puts "logic_power_uw = $power"
