# Flow time-out beside the simulations

## What was seen

The landing sign-off run of commit 7567046 (clean clone, `bash .ci/run`) ended with exit 2 after
4625 s. It printed no figure of bench flow, so slack_slow, slack_fast, route_clean and power_logic
had no value and the goal power_mw failed as unmeasured. The part of its output that we have does
not hold the flow's own message.

## Cause

flow/run.tcl limited the stock flow's make to 1800 s. On the logic of that commit make takes about
26 min alone on two cores (signoff sim, scratch copy, 27.6 min for the whole bench), most of it in
the route: 18.7 min, of which 9.5 min is the first detailed route and about 6 min the two reroutes
after antenna diodes are placed. In a whole sign-off run the flow starts some 30 min in, beside the
three loop runs, and a slower share of the machine takes make past 30 min. The bench's own limit is
60 min and was not reached. This is the only limit in the script that a slower run of a good flow
meets, so we take it as the cause.

## Fix

- make now has 3300 s, inside the bench's 60 min.
- The flow runs on four cores. With the same RTL and router seed it gives the same four figures as
  on two (slack_slow_ns 0.125, slack_fast_ns 0.147, violations 0, logic_mw 10.168) in 20.0 min wall
  against 27.6, for 55.6 CPU minutes against 48.4 (signoff sim signoff/annlock.toml flow, scratch
  copy).

In the clean-clone CI run of commit 2bff8e6 the flow started 20 min in and took 12.6 min, with the
same figures.
