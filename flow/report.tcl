# one openroad session on the final design: routing check, timing at one corner, or power
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set mode $::env(FLOW_MODE)

proc figure {name value} {
  puts "$name = $value"
}

# a slack the timer reports as unbounded means that nothing was timed
proc worst {kind} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $kind]]
  if {abs($slack) > 1e6} {
    error "no $kind path was timed"
  }
  return [format %.4f $slack]
}

if {$mode eq "drc"} {
  read_db $results/6_final.odb
  drt::check_drc -output_file $reports/final_drc.rpt
  set count ""
  foreach category [[ord::get_db_block] getMarkerCategories] {
    if {[$category getName] eq "DRC"} {
      set count [$category getMarkerCount]
    }
  }
  if {$count eq ""} {
    error "check_drc left no DRC markers"
  }
  figure violations $count
  exit
}

set corner $::env(FLOW_CORNER)
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

if {$mode eq "timing"} {
  check_setup -verbose > $reports/check_setup_$corner.rpt
  report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap input} \
    > $reports/setup_$corner.rpt
  report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap input} \
    > $reports/hold_$corner.rpt
  report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators \
    > $reports/electrical_$corner.rpt
  figure setup_slack_ns [worst max]
  figure hold_slack_ns [worst min]
  exit
}

# activity: dec toggles in 0.3 of the cycles, rst_n stays high and speed low (500 kS/s)
# given as density per ns, because -activity divides by a clock period that reads 0 before the first timing update
set period [get_property [get_clocks clk] period]
set dec_density [expr {0.3 / $period}]
set_power_activity -input_ports dec -density $dec_density -duty 0.5
set_power_activity -input_ports rst_n -density 0 -duty 1
set_power_activity -input_ports speed -density 0 -duty 0
report_power > $reports/power_$corner.rpt
report_power -instances [get_cells *] > $reports/power_cells_$corner.rpt

set seen [lindex [get_property [get_pins -of_objects [get_nets dec] -filter direction==input] activity] 0]
if {abs($seen * 1e-9 - $dec_density) > 1e-3 * $dec_density} {
  error "activity on dec reads $seen per second, not $dec_density per ns"
}

set total [lindex [sta::design_power [sta::cmd_scene]] 3]
figure power_uw [format %.3f [expr {$total * 1e6}]]
exit
