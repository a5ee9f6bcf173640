# Logic flow

The loop logic (annlock_logic in rtl/annlock_logic.sv) is taken from RTL to a routed layout by the
kit's stock OpenROAD-flow-scripts on sky130hd. One script drives the flow, times the routed netlist
at the slow and the fast corner, counts layout violations and estimates logic power:

    tclsh flow/run.tcl

It runs from the project root, builds in build/flow/ (emptied first), uses four cores and a fixed
router seed (OR_SEED = 1), and prints four figures on stdout. Before the flow it runs the logic
bench's lock case, whose VCD gives the power step its switching activity (see Power below).

    slack_slow_ns = ...
    slack_fast_ns = ...
    violations = ...
    logic_mw = ...

The script exits non-zero when a flow step or a measurement fails, when a report is missing, or when
a report lacks one of its lines. Nothing is printed as a figure unless it was measured. The flow's
`lvs` target is never run, because it fails with the kit as installed.

| file | contents |
|---|---|
| flow/config.mk | flow settings (design, corners, synthesis, floorplan, repair margins) |
| flow/constraint.sdc | clocks, port delays, crossings, derates |
| flow/run.tcl | runs the flow and the four measurement sessions, prints the figures |
| flow/measure.tcl | one openroad session on 6_final.odb: timing, power or layout checks |
| flow/figures.tcl | reads the `name = number` reports of the sessions, the bench transcript and the VCD's activity |
| tests/test_flow_figures.py | known, missing, garbled and repeated reports, VCDs and transcripts |

## Clocks

| clock | port | slow | fast | power | source |
|---|---|---|---|---|---|
| ref_ck | ref_ck | 20.0 ns | 20.0 ns | 20.0 ns (50 MHz) | reference through ref_buf |
| dsp_ck | dsp_ck | 7.0 ns | 5.0 ns | 10.0 ns (100 MHz) | DCO / 8 from div8 |

During the band search the filter clock reaches f(255, 63) / 8. The dsp_ck periods come from the
plan's oscillator top, about 1050 to 1100 MHz at ss and up to about 1500 MHz at ff, so 7.0 ns and
5.0 ns leave a little room at each corner. They are to be replaced by the measured maximum of the
oscillator bench at each corner once it exists. Power is taken at the nominal 800 MHz, so dsp_ck
runs at 100 MHz there.

The two clocks are unrelated. They are declared as asynchronous groups with `-allow_paths`, so that
the crossings keep the bounds given below (see flow-clock-groups.md). Any other path between the
clocks would be timed as synchronous and show up as a violation. There is none today.

Both clocks carry 0.2 ns of setup and 0.05 ns of hold uncertainty. The clock tree is propagated in
every timing session after the route.

## Constraints

The SDC reads the environment variable TIMING_CORNER (slow, fast or typical) and sets the dsp_ck
period and the detector delays from it. The flow runs without it and so uses the slow values in
both of its corners. The fast corner is timed at its own 5.0 ns after the route, and keeps more
than 1 ns of setup slack there.

| ports | clock | max | min | reason |
|---|---|---|---|---|
| bb_d, bb_t | dsp_ck falling | 1.0 ns slow, 0.5 ns fast | 0.5 ns slow, 0.25 ns fast | pd's retiming flop, clock to q |
| addr, wdata, we | ref_ck | 6.0 ns | 0.5 ns | register host, 30 % of the period |
| rdata | ref_ck | 6.0 ns | 0.0 ns | register host |
| coarse, fine_t, fine_b | dsp_ck | 30 % of the period | 0.0 ns | buffers and arrays settle within the cycle |
| div_p, div_ext, align, bias_en, lock | ref_ck | 6.0 ns | 0.0 ns | div_fb, bias and the LOCK pin |
| rst_n | none | 1 dsp_ck period | | asynchronous, reaches the reset synchronisers only |

pd retimes bb_d and bb_t on the falling edge of the raw dsp_ck, ahead of this block's clock tree.
Their input delays therefore count from the edge at the dsp_ck pin, and the tree latency stays in
both checks. The detector's clock to q is about 0.5 ns at tt and about twice that at ss. The decision
is sampled on the next rising edge, so the path has half a filter period. Hold has the other half,
which closes the race between pd and the tree that the design review raised (R3).

Inputs are driven by sky130_fd_sc_hd__buf_2 (clocks by clkbuf_4) and every output sees 20 fF,
which covers the kit buffer in front of each array bit and its wire.

Derates of 0.95 (early) and 1.05 (late) on cell and net delays are part of the SDC. The flow repairs
against them, and every timing session after the route applies them.

### Crossings

Every crossing is a two-flop synchroniser on a toggle, with the multi-bit words held while their
toggle crosses (see logic.md). Each crossing gets a maximum delay of one dsp_ck period with
`-ignore_clock_latency`, and its hold check is cut. One period of the faster clock keeps the skew
across a held word well inside the two synchroniser cycles before the word is loaded.

| from | to | bound |
|---|---|---|
| config_hold (ref_ck) | dsp_ck registers | 1 dsp_ck period |
| status_hold (dsp_ck) | ref_ck registers | 1 dsp_ck period |
| ref_ck | first stage of config_request_sync, align_done_sync, status_ack_sync, bias_ready_sync, align_pin_sync, window_sync, window_done_sync | 1 dsp_ck period |
| dsp_ck | first stage of config_ack_sync, align_request_sync, status_request_sync, alive_sync, lock_sync, window_restart_sync | 1 dsp_ck period |
| dsp_hold (ref_ck) | dsp_ck registers, through the reset synchroniser's asynchronous clear | 1 dsp_ck period |
| dsp_ck | lock port | false path: ref_missing clears LOCK while the reference is absent |

rst_n has no input delay and only a maximum delay, because it is asynchronous. The release of each
domain's own reset is timed as recovery and removal in its domain.

## Flow settings

- CORNERS = slow fast, with ss_100C_1v60 and ff_n40C_1v95 from the kit's sky130_fd_sc_hd Liberty.
  Repair works on both at once.
- Synthesis uses slang, `SYNTH_ARGS = -noabc` and no adder map, and abc maps against the slow
  Liberty with the 4-input OR and NOR cells excluded (see flow-filter-path.md).
- The core is placed at 35 % utilisation with a placement density of 0.55.
- SETUP_SLACK_MARGIN = 0.4 ns makes repair keep working on the filter path after the clock tree,
  where it would otherwise stop at the flow's own estimate. HOLD_SLACK_MARGIN = 0.15 ns covers the
  gap between the flow's parasitics and the extracted ones at the fast corner.

## Measurements

After the flow, run.tcl starts four openroad sessions on results/.../6_final.odb, each with one
Liberty alone:

| session | Liberty | extraction rules | figures |
|---|---|---|---|
| slow | ss_100C_1v60 | sky130A openrcx max (calibre) | setup and hold slack, slew, capacitance and fanout violations |
| fast | ff_n40C_1v95 | sky130A openrcx min (calibre) | the same |
| power | tt_025C_1v80 | sky130A openrcx nom (calibre) | total power with the bench's activity |
| layout | none | none | detailed-route DRC markers, antenna violations, unrouted nets |

Each timing session extracts the parasitics with OpenRCX, reads the SPEF back, reads the SDC with
its corner and propagates the clocks. It fails when a register is left unclocked. The slack figure
of a corner is the lower of its worst setup and worst hold slack (recovery and removal included).

violations is the sum of the DRC markers that drt::check_drc finds on the final layout, the antenna
violations, the nets left unrouted, and the slew, capacitance and fanout violations at both corners.
An injected fault (three flip-flops moved by 2 um on a copy of the routed design) gave 42 markers,
so the check does see the routing.

### Power

The switching activity is that of a locked loop, taken from the logic's own testbench
(tb/logic_tb.sv) in Icarus. run.tcl compiles the RTL with the testbench into build/flow/activity/
and runs one case:

    vvp -n logic.vvp +seed=1 +only=lock_n16 +dump=lock_n16.vcd +dump_ns=4000

lock_n16 starts from power-up in auto mode at N = 16 and locks at 800 MHz. With +dump the
testbench writes every signal of the DUT to a VCD from the rise of LOCK for dump_ns, then turns
the dump off, and prints the window with the mean DCO and dsp_ck periods over it. The case
itself runs to its end and checks its lock as in the bench. run.tcl fails unless the case passes,
the sequencer is LOCKED with LOCK high at the end of the window, and both periods give 800 MHz
within the case's own 0.4 MHz.

| window | value |
|---|---|
| start, end | 14.430 us, 18.430 us (4 us, 200 reference and 400 filter cycles) |
| DCO period | 1.250001 ns (800.0 MHz) |
| dsp_ck period | 10.000010 ns (100.0 MHz) |
| ref_ck period | 20 ns |

The VCD holds the RTL's names, and the routed netlist is flat, so the activity reaches it in two
ways:

- `read_vcd -scope logic_tb/dut` annotates the ports, the only pins that OpenSTA can match by
  name (74 pins).
- Every net of the routed netlist that kept an RTL name (registers and some named wires, with the
  synchronisers' nets as `instance.name`) gets the same activity and duty on its single driver
  through set_power_activity -pins (835 nets). flow/figures.tcl reads the VCD for this.

Every other net takes the activity that OpenSTA propagates from those. No input is left at the
tool's default activity. The power step fails when the VCD is missing or empty or has no signal
under the scope, and run.tcl fails when either count is zero or when the window read differs from
the one the bench dumped. Note that $dumpoff writes every bit as x, which read_vcd counts as half
a transition on each port (0.125 transitions a microsecond over 4 us). The VCD reader in figures.tcl
ends the window at $dumpoff instead.

The figure is the total of internal, switching and leakage power at tt_025C_1v80 with the nominal
parasitics and the power clocks of the table above.

Intermediate reports stay in build/flow/measure/ (logs with the worst paths, SPEF files, the DRC
marker file), and the bench's transcript and VCD in build/flow/activity/. The flow's own logs are
in build/flow/logs/.

## Results

With the fractional final gear and its fraction sums held a cycle ahead (the logic of this
release), the run in a scratch copy (signoff sim signoff/annlock.toml flow, four cores) gave
slack_slow_ns 0.125, slack_fast_ns 0.147, no violation and logic_mw 10.168 in 20.0 min wall and
55.6 CPU minutes. On two cores the same RTL gave the same four figures in 27.6 min wall and 48.4
CPU minutes, of which the route took 18.7 min (see Flow time-out beside the simulations). The
figures below are from earlier logic.

With the whole sequencer and the bench's activity, the run (signoff sim signoff/annlock.toml flow,
two cores) took 880 s wall and 25.1 CPU minutes, the lock case's simulation included. The worst
setup paths are in the band search at the slow corner and the half-cycle path from bb_t at the fast
corner (logic.md, Synthesis and flow).

| figure | result |
|---|---|
| slack_slow_ns | 0.164 |
| slack_fast_ns | 0.133 |
| violations | 0 |
| logic_mw | 7.887 |

A later change to the configuration crossing moved a few gates, and at a placement density of 0.55
the router then left one li1 violation (flow-route-drc.md). At 0.50 the clean-clone CI run of the
release gives slack_slow_ns 0.205, slack_fast_ns 0.146, no violation and logic_mw 8.197, in
13.5 min wall. The breakdown below is from the run at 0.55.

| power at tt_025C_1v80 | internal | switching | total |
|---|---|---|---|
| sequential | 3.48 mW | 0.08 mW | 3.56 mW |
| combinational | 0.36 mW | 0.47 mW | 0.82 mW |
| clock tree | 2.00 mW | 1.50 mW | 3.51 mW |
| total | 5.84 mW | 2.05 mW | 7.89 mW |

Leakage is 0.02 uW. In lock most of the sequencer holds, so the clocks set the figure. The clock
tree takes 3.51 mW and the internal power of the 920 flip-flops 3.48 mW, against 4.02 mW with the
flat input activity of 0.1 used before, which gave 13.874 mW in all on the same routed design.
With the analog share of 10.19 mW (loop bench, transistor run, tt, CI run) and 8.197 mW of logic
the total is 18.4 mW against the specification's 22 mW. The logic share stays above the plan's budget of 4.0 mW.

The tables below are from the earlier filter-only logic, run with `tclsh flow/run.tcl` on two cores
in 593 s (slack_slow_ns 0.040, slack_fast_ns 0.145, violations 0, logic_mw 2.486).

| check | slow | fast |
|---|---|---|
| worst setup slack | 0.040 ns (filter path) | 1.194 ns (bb_d, bb_t) |
| worst hold slack | 0.242 ns | 0.145 ns |
| filter path, register to register | 0.040 ns | 2.634 ns |
| bb_d, bb_t setup / hold | 0.208 / 3.649 ns | 1.194 / 2.563 ns |
| crossings (max delay) | 5.09 ns | 4.49 ns |
| dsp_ck latency, skew | 0.77 to 0.87 ns, 0.10 ns | 0.30 to 0.34 ns, 0.04 ns |

The routed block has 1179 cells besides 390 tap cells (218 flip-flops, 48 clock buffers and
inverters, 244 buffers from port buffering and repair), 13330 um^2 of cell area and a die of
182 um square. The slow corner is limited by the filter path from the Ki and Kp settings through
both candidate adders to the fine_t flops.

## Open points

- The slow corner closes with 164 ps to spare (hold) and 193 ps of setup. The decoded gains are now
  held in registers of the dsp_ck domain.
- The dsp_ck periods are the plan's estimates until the oscillator bench measures f(255, 63) at
  each corner.
- The power figure covers 4 us of locked tracking at N = 16 only. Band search, acquisition and drift
  steps toggle more of the sequencer and are not in it, and nor are N = 12 or 18.
- Nets that lost their RTL names in synthesis take propagated activity, which is an estimate.
- The flow does not run LVS or KLayout DRC on the GDS. The layout checks are the router's own.
- The slow Liberty (ss_100C_1v60) is at a lower supply and a lower temperature than the
  specification's ss corner (1.71 V, 125 C). No kit library matches it.
