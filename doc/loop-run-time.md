# Run time of the transistor loop

## What was seen

The whole loop on transistors holds about 1000 devices: the nine blocks, 32 kit buffers at the
logic outputs and four kit clock buffers at its inputs. The first version of the bench took about
5.7 CPU seconds a simulated nanosecond at reltol 1e-4 with device bypass on. A profile of 60 ns of
the frozen run at tt showed 11730 accepted and 4521 rejected time points, an average step of 5 ps
against the 25 ps allowed: the step is set by the truncation error of the many fast edges
(detector, dividers, out_buf), not by the limit. Against that run (421 s), KLU saved 13 %, bypass
off cost 17 % and reltol 1e-3 saved 48 %. The two-run form then took about 40 minutes a corner in
CI, against a budget of 28.

The frozen run and the ten cycles were then made one transistor run, which stops when the first
aligned feedback edge has come, places the reference and goes on (Closed-loop bench, Placing the
reference). The reference runs at 200 MHz until the edge that releases align, the loop decks use
KLU except the settling run (Settling run stalls under KLU), and osc.va bounds the
settling run's time step near each edge of ck_dco to 2 ps. The logic no longer detours through a
band search before preset mode (Stale mode after enable).

## Profile

That release took 29.0 min wall and 28.6 min CPU at tt and 31.9 min wall at ff, each with two
other loop benches beside it (bench loop, two-run form, scratch copies of the release, ngspice
CPU at tt and wall at ff from the run folder):

| run | simulated | tt, CPU | ff, wall |
|---|---|---|---|
| oscillator sweep | 130 ns | 87 s | 92 s |
| first band run | 218 ns | 143 s | 194 s |
| second band run | 218 ns | 186 s | 199 s |
| transistor run | 607 ns | 943 s | 1013 s |
| settling run | 1.84 us | 365 s | 414 s |

The transistor run is two thirds of the bench. Its first 120 ns at tt, rerun with `rusage`, spent
24 s expanding the netlist and 218 s in the transient: 9135 accepted and 3736 rejected time
points, 5.4 Newton iterations for each accepted point, 165 s of it loading the devices, 22 s
factoring and 6 s solving. Over the whole run the step averages 13.3 ps in every 20 ns window,
before the phase is set as after it, and only 9 % of the steps reach the 25 ps limit. The ring
and its next stages switch in every period, so no span of the run lets a coarser limit act, and
the limit is already the 50 steps a period that frequency needs.

The truncation tolerance that sets the step is not the one the options give. ngspice cuts trtol
from 7 to 1 in any deck that holds an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices"
in the log), and the placed runs hold the logic's bridges and d_cosim, so .options trtol of 3, 10
or 14, and itl4 of 30, left exactly the same 9135 accepted and 3736 rejected points and 49825
iterations. The control variable xtrtol sets it instead. With `set xtrtol=7`, the same 120 ns took
5010 accepted and 331 rejected points and 24552 iterations, half the work (116 s). Saving only the
written vectors in place of every node changed nothing (228 s against 218 s).

We did not adopt xtrtol 7. A whole bench at tt with it (transistor run 516 s wall against 1166 s)
left the feedback edges with several ps of numerical noise: the phase error over the ten cycles
after the step moved by 0.9 to 9.6 ps from one cycle to the next with one code move in the span,
where the same run at trtol 1 moved by 5.3 to 6.0 ps. It also moved the divider delays by 4 to
5 ps and the detector's flip point by 2.2 ps. Those are the scale of the dither that the bench
judges, so a looser tolerance would need its own check of the timing before it is used.

The CPU time of one deck moved by up to 30 % from run to run with the load that other jobs put on
the machine (160 to 228 s for the same 120 ns and the same work).

The setup before the phase is set is 184 ns of the 607: the logic raises align 133 ns after
reset with the reference at 200 MHz, align falls 10 ns later, and the first aligned feedback edge
and one more period come before the tracking reference starts. The shell's register writes and the
logic's own handshakes set that span. A faster setup reference does not shorten it: with the
reference at 400 MHz the logic never raised align (Icarus, shell alone).

The second band run was needed at every corner. A straight line between the four swept coarse
codes lands one to three codes high, because the frequency bends down with the code (coarse 98
for 97 at tt, 151 for 149 at ss, 62 for 60 at ff), and the first band then finds no fine code
in 8 to 55.

## Changes

- The coarse code comes from a cubic through the four swept points (`coarse_for`). It lands within
  0.3 of a code of the band that holds the target at every corner (96.93 for 97 at tt, 149.35 for
  149 at ss, 60.35 for 60 at ff), so one band run serves.
- The settling run holds 32 cycles after 32 for settling, where it had 40. The slowest settling
  seen, at ss, took 24 cycles.
- The transistor run tracks 8 cycles before the step, where it had 12. With the wires between
  the blocks (Held phase error of about 10 ps) the loop starts at its flip point, and the code
  moved both ways within the first 8 cycles at tt, ss and ff.
- Every run's wall time is printed beside its CPU time.

## Where it stands

The changes cut the simulated time of a bench by a fifth at every corner: one band run of 218 ns
in place of two, a transistor run of 527 ns in place of 607 and a settling run of 1.60 us in place
of 1.84. The wires cost little: the first 120 ns of the transistor run at tt, run side by side
with and without them, took 9398 against 9135 accepted points and 222 against 205 s. Scaled run by
run to the load under which the release's own figures were taken, with the transistor run 3 %
dearer a ns, the bench would take about 24 min at tt, 19 min at ss and 26 min at ff.

That was not shown on the machine as it was. Each corner ran alone in its own scratch copy of this
release (`signoff sim signoff/annlock.toml loop --corner CORNER`), with five to seven other ngspice
runs of other work beside it, and every ngspice run was 10 to 55 % slower per simulated ns than in
the release's runs (the oscillator sweep, the same deck in both, took 136 s against 87 s at tt):

| run | tt, CPU | ss, CPU | ff, CPU | release before, tt, ss, ff |
|---|---|---|---|---|
| oscillator sweep | 136 s | 73 s | 111 s | 87, 67, 92 s |
| band runs | 141 s | 130 s | 182 s | 329, 233, 393 s (two each) |
| transistor run | 1159 s | 880 s | 1345 s | 943, 789, 1013 s |
| settling run | 280 s | 298 s | 327 s | 365, 295, 414 s |
| the whole bench, wall | 28.8 min | 23.2 min | 33.0 min | 29.0, 23.2, 31.9 min |
| the whole bench, CPU | 28.5 min | 22.9 min | 32.6 min | 28.6, 22.9, 31.5 min |

The release's figures are ngspice CPU at tt and ss and wall at ff, from runs of three loop benches
at once. As measured, the 28 minutes a run is met at ss and missed at tt by 0.8 min and at ff by
5 min. It is met at every corner only on the scaled estimate. What is left to gain is in the
transistor run, whose step is set by trtol 1, and a faster tolerance needs the check above.

## Fractional Kp

With Kp below one code the step takes 36 to 47 cycles to settle, so the settling run now holds 64
settling cycles before its 32 held ones (2.24 us simulated at tt in place of 1.60). The
transistor run is unchanged at 527 ns. Both runs also write the 16 bits of the target probe, which
doubles the settling run's waveform file to 129 to 140 MB.

Bench loop, two-run form, the three corners at once in scratch copies of the working tree with the
fractional-Kp RTL (`signoff sim signoff/annlock.toml loop --corner CORNER`), with three model
benches and the flow running beside them:

| run | tt, CPU | ss, CPU | ff, CPU |
|---|---|---|---|
| oscillator sweep | 74 s | 67 s | 119 s |
| band run | 152 s | 124 s | 161 s |
| transistor run | 959 s (966 s wall) | 807 s (813 s wall) | 1045 s (1052 s wall) |
| settling run | 426 s | 422 s | 477 s |
| the whole bench, wall | 27.2 min | 24.0 min | 30.4 min |
| the whole bench, CPU | 27.0 min | 23.8 min | 30.1 min |

The first runs of the same bench, with two or three loop benches at once, took 19.3, 16.8 and
26.7 min wall at tt, ss and ff, with the settling run at 351, 294 and 483 s. Against the release's
runs (settling run 366, 358 and 364 s for 1.60 us) the longer settling run costs about one to two
minutes a corner. Its transistor run took 1531, 1272 and 1751 s of CPU for the same 527 ns, so the
load on the machine, not the change, sets most of the difference between the two releases.

## Runs side by side

The settling run needs from the transistor run only what comes before the step: the placement,
the ideal code of the lead cycles, the divider delays and dsp_ck phases, and the decision before
the step. The transistor deck therefore writes its waveforms and placement when it stops to set
the step (`transistor_placed_lead.dat` and `.place`), the bench starts the settling run from them,
and the last ten cycles on transistors run beside it. The settling run's divider delays now come
from the lead cycles alone, so they can differ from a median over the whole run by a fraction of a
ps. The filter clock's phases are still compared over the whole transistor run. The fine step
around the preset (osc_local) is read beside the transistor run too, since only the settling run
uses it.

Bench loop at tt, two-run form, on main after this change (`signoff sim signoff/annlock.toml loop
--corner tt`, two helpers' runs beside it, load 5 on 8 cores) took 18.1 min wall and 23.6 min CPU,
where the bench of CI 53b15b0 took 33.5 min wall in CI and 24 to 27 min in runs alone. The
transistor run wrote its lead cycles after 550 s of its 820 s, and the settling run (345 s) ended
about 80 s after it. Figures of that run against CI 53b15b0 at tt: agree_pct 4.97 (5.04) %,
phase_pp_ps 5.30 (6.18), latency_ns 15.66 (15.66), analog_mw 10.207 (10.21).

The same bench at ss and ff, in scratch clones of that commit run side by side with two helpers'
runs (load 6 to 8 on 8 cores), took 17.9 and 24.0 min wall. At ss the settling run ended 70 s
after the transistor run. At ff the transistor run (1164 s wall under that load) outlasted the
settling run, which started 740 s into it. Figures against CI 53b15b0 (ss) and the run of 9c204d6
outside CI (ff): ss agree_pct 3.19 (0.97) %, phase_pp_ps 4.67 (4.18); ff agree_pct 16.41 (16.25) %,
phase_pp_ps 5.54 (6.27), analog_mw 11.933 (11.93).
