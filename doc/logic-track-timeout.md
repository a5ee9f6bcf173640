# TRACK time-out shared with the drift gears

## Seen

Two logic bench cases put a first drift step at an unlearned depth into TRACK, before lock had
qualified. In both the loop is locked in auto mode at coarse 191 with the band given, and the high
test of drift tracking is forced just after TRACK is entered, so the step to 192 (depth 6, a carry
error of 10 fine codes) comes from a settled phase.

- track_step_late_gears holds the final gear's test off until 480 decisions after the step, as a
  slow final gear would. The gears ended 481 decisions after the step, TRACK expired at decision
  512 before two windows could qualify, and after a second band search LOCK came 25.13 us after
  the step.
- track_step_slipping draws the decisions 90 % up from the step on, so GEAR_8 never ends. The
  sequencer was still in TRACK, in GEAR_8, after 1100 decisions, with no time-out to come.

Both runs were the logic bench with the unchanged sequencer and the new cases (python3
tb/logic_bench.py on a scratch copy, seed 1).

## Cause

TRACK expired when decision_count reached 512 with no drift step settling. A step in TRACK cleared
decision_count, the same counter that the step's gears and the release of an unsettled step after
1024 decisions read. A first step runs GEAR_8, GEAR_4, GEAR_2 and the final gear, 64 decisions or
more each, and lock then needs two or three qualifying windows. Gears that ended between about 448
and 512 decisions left the expiry to fire before lock could. Gears still running at 512 let the
count pass 512 while the step settled, so the equality never held again and TRACK never expired.

## Fix

TRACK has a counter of its own (track_count), cleared outside TRACK, at every gear change and at
every drift step, and counting decisions up to 512. TRACK expires when it reaches 512, so the final
gear always has 512 decisions to qualify lock after the gears end, and a gear that does not end in
512 decisions expires TRACK like a loop that does not lock. decision_count keeps its other uses.

With the fix, track_step_late_gears locked 11.29 us after the step with no second search, and
track_step_slipping left TRACK for the band search 513 decisions after the step and relocked
(python3 tb/logic_bench.py, seed 1).
