# CORNER
# The flow loads both corners at once and uses the slow corner's values. The
# fast corner meets the slow filter period with room to spare, and is timed at
# its own period after the route.
set timing_corner slow
if {[info exists ::env(TIMING_CORNER)]} {
  set timing_corner $::env(TIMING_CORNER)
}
set dsp_period [dict get {slow 7.0 fast 5.0 typical 10.0} $timing_corner]
set ref_period 20.0
set detector_delay [dict get {slow {1.0 0.5} fast {0.5 0.25} typical {0.5 0.25}} $timing_corner]

# CLOCKS
create_clock -name ref_ck -period $ref_period [get_ports ref_ck]
create_clock -name dsp_ck -period $dsp_period [get_ports dsp_ck]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The clocks are unrelated. -allow_paths keeps the crossings below timed,
# because plain asynchronous groups would drop their maximum delays.
set_clock_groups -asynchronous -allow_paths -group ref_ck -group dsp_ck

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {ref_ck dsp_ck}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# DETECTOR
# pd retimes bb_d and bb_t on the falling edge of dsp_ck as it arrives at this
# block, ahead of the clock tree. The delays therefore count from the edge at
# the pin, and the tree's latency stays in both checks.
set detector_inputs [get_ports {bb_d bb_t}]
set_input_delay -clock dsp_ck -clock_fall -max [lindex $detector_delay 0] $detector_inputs
set_input_delay -clock dsp_ck -clock_fall -min [lindex $detector_delay 1] $detector_inputs

# REGISTER PORT
set register_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock ref_ck -max 6.0 $register_inputs
set_input_delay -clock ref_ck -min 0.5 $register_inputs
set_output_delay -clock ref_ck -max 6.0 [get_ports {rdata[*]}]
set_output_delay -clock ref_ck -min 0.0 [get_ports {rdata[*]}]

# ANALOG OUTPUTS
set code_outputs [get_ports {coarse[*] fine_t[*] fine_b[*]}]
set_output_delay -clock dsp_ck -max [expr {0.3 * $dsp_period}] $code_outputs
set_output_delay -clock dsp_ck -min 0.0 $code_outputs
set control_outputs [get_ports {div_p[*] div_ext align bias_en lock}]
set_output_delay -clock ref_ck -max 6.0 $control_outputs
set_output_delay -clock ref_ck -min 0.0 $control_outputs

# RESET
# rst_n only reaches the two reset synchronisers, whose first stage absorbs a
# release near a clock edge. Bound the wire so both domains see it together.
set_max_delay -ignore_clock_latency $dsp_period -from [get_ports rst_n]

# dsp_hold, a ref_ck flop, resets the dsp_ck domain through its synchroniser in
# the same way, and its assertion passes on to every flop of that domain.
set_max_delay -ignore_clock_latency $dsp_period -from [get_cells {dsp_hold*}] -to [get_clocks dsp_ck]
set_false_path -hold -from [get_cells {dsp_hold*}] -to [get_clocks dsp_ck]

# LOCK falls with ref_missing from the dsp_ck domain while the reference is
# absent, so that path has no ref_ck timing.
set_false_path -from [get_clocks dsp_ck] -to [get_ports lock]

# CROSSINGS
# The settings and status words are held from their toggle until the
# acknowledge returns, two synchroniser delays later. Bound each crossing to one
# filter period, so every bit settles before the toggle is sampled, and drop
# hold between the unrelated clocks.
set config_capture [get_clocks dsp_ck]
set status_capture [get_clocks ref_ck]
set_max_delay -ignore_clock_latency $dsp_period -from [get_cells {config_hold*}] -to $config_capture
set_false_path -hold -from [get_cells {config_hold*}] -to $config_capture
set_max_delay -ignore_clock_latency $dsp_period -from [get_cells {status_hold*}] -to $status_capture
set_false_path -hold -from [get_cells {status_hold*}] -to $status_capture

# Toggles into the first stage of each two-flop synchroniser, same bound.
set dsp_sync_stages [get_cells {config_request_sync.stage* align_done_sync.stage* status_ack_sync.stage*
  bias_ready_sync.stage* align_pin_sync.stage* window_sync.stage* window_done_sync.stage*}]
set ref_sync_stages [get_cells {config_ack_sync.stage* align_request_sync.stage* status_request_sync.stage*
  alive_sync.stage* lock_sync.stage* window_restart_sync.stage*}]
set_max_delay -ignore_clock_latency $dsp_period -from [get_clocks ref_ck] -to $dsp_sync_stages
set_false_path -hold -from [get_clocks ref_ck] -to $dsp_sync_stages
set_max_delay -ignore_clock_latency $dsp_period -from [get_clocks dsp_ck] -to $ref_sync_stages
set_false_path -hold -from [get_clocks dsp_ck] -to $ref_sync_stages
