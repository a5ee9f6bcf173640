set root [pwd]
if {![file isfile [file join $root rtl annlock_logic.sv]]} {
  puts stderr "run.tcl: run from the project root"
  exit 2
}
source [file join $root flow figures.tcl]

proc fail {message} {
  puts stderr "run.tcl: $message"
  exit 1
}

proc require_env {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
  return $::env($name)
}

# Runs a command with its output in a log, and fails with the log's tail.
proc run_logged {log args} {
  if {[catch {exec {*}$args >& $log} message]} {
    set tail ""
    if {[file isfile $log]} {
      set channel [open $log r]
      set tail [join [lrange [split [read $channel] \n] end-20 end] \n]
      close $channel
    }
    fail "[lindex $args 0] failed, see $log\n$tail\n$message"
  }
}

# ENVIRONMENT
# abc can hang with TERM unset and a long TMPDIR.
set ::env(TMPDIR) /tmp
if {![info exists ::env(TERM)] || $::env(TERM) in {"" dumb}} {
  set ::env(TERM) xterm
}
unset -nocomplain ::env(TIMING_CORNER)
set flow_home [require_env FLOW_HOME]
set pdk_root  [require_env PDK_ROOT]
set liberty   [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib]
set rc_rules  [file join $pdk_root sky130A libs.tech openlane]
set sdc       [file join $root flow constraint.sdc]

set build   [file join $root build flow]
set measure [file join $build measure]
file delete -force $build
file mkdir $measure
set started [clock seconds]

# ACTIVITY
# The power step reads the switching activity of the logic bench's lock case at N = 16, over 4 us
# from the rise of LOCK. The bench runs first, so a failed case stops the flow before it starts.
set activity       [file join $build activity]
set activity_case  lock_n16
set activity_mhz   800.0
set vcd            [file join $activity $activity_case.vcd]
file mkdir $activity
set sources [lsort [glob -directory [file join $root rtl] *.sv]]
run_logged [file join $activity compile.log] \
  timeout 300 iverilog -g2012 -o [file join $activity logic.vvp] {*}$sources [file join $root tb logic_tb.sv]
run_logged [file join $activity bench.log] \
  timeout 600 vvp -n [file join $activity logic.vvp] +seed=1 +only=$activity_case +dump=$vcd +dump_ns=4000
if {[catch {
  read_case [file join $activity bench.log] $activity_case
  set window [read_figures [file join $activity bench.log] \
    {dump_start_us dump_end_us dump_state dump_lock dco_period_ns dsp_period_ns}]
} message]} {
  fail $message
}
# LOCKED is state 5
if {[dict get $window dump_state] != 5 || [dict get $window dump_lock] != 1} {
  fail "$activity_case left LOCKED within its dump window"
}
# The loop must hold 800 MHz within the lock case's own 0.4 MHz over the window.
foreach {name divide} {dco_period_ns 1 dsp_period_ns 8} {
  set mhz [expr {1e3 * $divide / [dict get $window $name]}]
  if {abs($mhz - $activity_mhz) > 0.4} {
    fail [format "%s of the dump window is %.3f MHz, not %.1f MHz" $name $mhz $activity_mhz]
  }
}

# FLOW
# The flow's lvs target fails with the kit as installed and is never run.
# Beside the simulations of a whole sign-off run make took over 30 min on two
# cores. Four cores give the same layout (20 min alone); 55 min keeps it inside
# the bench's 60.
run_logged [file join $build make.log] \
  timeout 3300 make -C $build -f [file join $flow_home Makefile] \
  DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$build \
  NUM_CORES=4 OR_SEED=1 finish

set odb [file join $build results sky130hd annlock_logic base 6_final.odb]
if {![file isfile $odb]} {
  fail "$odb missing after the flow"
}

# MEASUREMENTS
set steps {
  slow   sky130_fd_sc_hd__ss_100C_1v60.lib rules.openrcx.sky130A.max.calibre
  fast   sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre
  power  sky130_fd_sc_hd__tt_025C_1v80.lib rules.openrcx.sky130A.nom.calibre
  layout {} {}
}
set ::env(MEASURE_ODB)      $odb
set ::env(MEASURE_SDC)      $sdc
set ::env(MEASURE_VCD)       $vcd
set ::env(MEASURE_VCD_SCOPE) logic_tb/dut
foreach {step library rules} $steps {
  set ::env(MEASURE_STEP)     $step
  set ::env(MEASURE_REPORT)   [file join $measure $step.txt]
  set ::env(MEASURE_LIBERTY)  [expr {$library eq "" ? "" : [file join $liberty $library]}]
  set ::env(MEASURE_RC_RULES) [expr {$rules eq "" ? "" : [file join $rc_rules $rules]}]
  file delete $::env(MEASURE_REPORT)
  run_logged [file join $measure $step.log] \
    timeout 600 openroad -no_init -exit -threads 2 [file join $root flow measure.tcl]
}

# FIGURES
set timing_names {setup_slack_ns hold_slack_ns slew_violations capacitance_violations fanout_violations}
if {[catch {
  set slow   [read_figures [file join $measure slow.txt] $timing_names]
  set fast   [read_figures [file join $measure fast.txt] $timing_names]
  set power  [read_figures [file join $measure power.txt] {power_mw vcd_port_pins vcd_named_nets vcd_window_us}]
  set layout [read_figures [file join $measure layout.txt] {drc_violations antenna_violations unrouted_nets}]
} message]} {
  fail $message
}

# An activity that annotates nothing would leave the figure at OpenSTA's own default.
if {[dict get $power vcd_port_pins] == 0 || [dict get $power vcd_named_nets] == 0} {
  fail "the VCD annotated [dict get $power vcd_port_pins] ports and [dict get $power vcd_named_nets] named nets"
}
set bench_window [expr {[dict get $window dump_end_us] - [dict get $window dump_start_us]}]
if {abs([dict get $power vcd_window_us] - $bench_window) > 0.01} {
  fail "the power step read a window of [dict get $power vcd_window_us] us, the bench dumped $bench_window us"
}

set violations 0
foreach name {drc_violations antenna_violations unrouted_nets} {
  incr violations [dict get $layout $name]
}
foreach corner [list $slow $fast] {
  foreach name {slew_violations capacitance_violations fanout_violations} {
    incr violations [dict get $corner $name]
  }
}
set slack_slow [expr {min([dict get $slow setup_slack_ns], [dict get $slow hold_slack_ns])}]
set slack_fast [expr {min([dict get $fast setup_slack_ns], [dict get $fast hold_slack_ns])}]

puts stderr "run.tcl: [expr {[clock seconds] - $started}] s, reports in $measure"
puts stderr [format "run.tcl: activity of %s from %.3f to %.3f us, DCO %.6f ns, dsp_ck %.6f ns, %d port pins and %d named nets annotated" \
  $activity_case [dict get $window dump_start_us] [dict get $window dump_end_us] \
  [dict get $window dco_period_ns] [dict get $window dsp_period_ns] \
  [dict get $power vcd_port_pins] [dict get $power vcd_named_nets]]
puts [format "slack_slow_ns = %.3f" $slack_slow]
puts [format "slack_fast_ns = %.3f" $slack_fast]
puts [format "violations = %d" $violations]
puts [format "logic_mw = %.3f" [dict get $power power_mw]]
