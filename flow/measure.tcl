proc require_env {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "measure.tcl: $name is not set"
  }
  return $::env($name)
}

proc finite {value what} {
  if {![string is double -strict $value] || abs($value) > 1e20} {
    error "measure.tcl: $what has no finite value ($value)"
  }
  return $value
}

set step     [require_env MEASURE_STEP]
set odb      [require_env MEASURE_ODB]
set sdc      [require_env MEASURE_SDC]
set report   [require_env MEASURE_REPORT]
set figures  {}

# LOAD
if {$step ne "layout"} {
  read_liberty [require_env MEASURE_LIBERTY]
}
read_db $odb

# LAYOUT CHECKS
if {$step eq "layout"} {
  set drc_file [file rootname $report].drc
  drt::check_drc -output_file $drc_file
  set block [ord::get_db_block]
  set category [$block findMarkerCategory DRC]
  set drc_count [expr {$category eq "NULL" ? 0 : [$category getMarkerCount]}]
  set antenna_count [check_antennas]
  set unrouted 0
  foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
  }
  lappend figures drc_violations $drc_count antenna_violations $antenna_count unrouted_nets $unrouted
}

# PARASITICS
if {$step ne "layout"} {
  set spef [file rootname $report].spef
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file [require_env MEASURE_RC_RULES]
  write_spef $spef
  read_spef $spef
  set ::env(TIMING_CORNER) [dict get {slow slow fast fast power typical} $step]
  read_sdc $sdc
  set_propagated_clock [all_clocks]
}

# TIMING
if {$step in {slow fast}} {
  set sta_recovery_removal_checks_enabled 1
  set registers [llength [all_registers]]
  set clocked 0
  foreach clock [all_clocks] {
    incr clocked [llength [all_registers -clock $clock]]
  }
  if {$clocked != $registers} {
    error "measure.tcl: $clocked of $registers registers are clocked"
  }
  check_setup -verbose
  report_checks -path_delay max -fields {fanout cap slew} -digits 3 -group_path_count 3
  report_checks -path_delay min -fields {fanout cap slew} -digits 3 -group_path_count 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  lappend figures \
    setup_slack_ns [finite [expr {[sta::worst_slack_cmd max] * 1e9}] "setup slack"] \
    hold_slack_ns [finite [expr {[sta::worst_slack_cmd min] * 1e9}] "hold slack"] \
    slew_violations [sta::max_slew_violation_count] \
    capacitance_violations [sta::max_capacitance_violation_count] \
    fanout_violations [sta::max_fanout_violation_count]
}

# POWER
# The activity is that of the logic bench locked at N = 16 (a VCD of RTL names). read_vcd can only
# match the ports on the flat netlist, so every net that kept its RTL name gets the same activity
# on its driver as well. Every other net takes the activity that OpenSTA propagates from those.
if {$step eq "power"} {
  source [file join [file dirname [info script]] figures.tcl]
  set vcd [require_env MEASURE_VCD]
  set scope [require_env MEASURE_VCD_SCOPE]
  set activity [read_vcd_activity $vcd $scope]

  sta::redirect_string_begin
  read_vcd -scope $scope $vcd
  set message [sta::redirect_string_end]
  puts $message
  if {![regexp {Annotated ([0-9]+) pin activities} $message -> port_pins]} {
    error "measure.tcl: read_vcd gave no annotation count"
  }

  set nets {}
  foreach net [get_nets *] {
    dict set nets [get_full_name $net] $net
  }
  set named_nets 0
  dict for {name values} [dict get $activity bits] {
    if {![dict exists $nets $name]} continue
    set drivers {}
    foreach pin [get_pins -quiet -of_objects [dict get $nets $name]] {
      if {[get_property $pin direction] eq "output"} {
        lappend drivers $pin
      }
    }
    if {[llength $drivers] != 1} continue
    lassign $values density duty
    # set_power_activity takes transitions per ns
    set_power_activity -pins $drivers -density [expr {$density * 1e-9}] -duty $duty
    incr named_nets
  }

  report_activity_annotation
  report_power
  lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
  lappend figures power_mw [finite [expr {$total * 1e3}] "total power"] \
    vcd_port_pins $port_pins vcd_named_nets $named_nets \
    vcd_window_us [format %.3f [expr {([dict get $activity end] - [dict get $activity start]) * 1e6}]]
}

# REPORT
set channel [open $report w]
foreach {name value} $figures {
  puts $channel "$name = $value"
}
close $channel
