# Loop latency depends on the alignment of div_fb and div8

## What was seen

The loop bench measured a latency from the feedback edge to the fine-array input of 9.3 ns at tt
and 14.5 ns at ss at N = 16, and 23.9 ns at N = 12. The oscillator runs at 800 MHz at both corners,
so the 5.2 ns between tt and ss at N = 16 is not a slower circuit. It is four DCO periods.

## Cause

t toggles a fixed number of DCO periods after fb and is captured by the next falling edge of
dsp_ck, which comes every eight DCO periods. div8 runs freely from the first DCO edge, while div_fb
restarts on align, so where fb falls within the dsp_ck cycle (the alignment a, 0 to 7 periods)
changes from one start to the next. A decision n waits (a - n N) mod 8 periods before its capture.
At N = 16 every decision waits the same, at N = 12 the wait alternates between a and a + 4, and at
N = 18 it steps down through four values.

The model bench's latency run (N = 12, osc.va at fixed codes driving the detector, the dividers and
the reference buffer on transistors) gives the least latency, with the wait taken out of every
feedback edge. It was run on the current detector, whose t toggles one DCO period earlier than in
the loop bench's runs above.

| corner | least latency | N = 12 | N = 16 | N = 18 | run |
|---|---|---|---|---|---|
| tt | 6.18 DCO periods + 0.41 ns | 10.7 to 22.4 ns | 8.1 to 16.9 ns | 7.3 to 15.1 ns | model, `latency` |
| ss | 6.22 DCO periods + 0.46 ns | 10.8 to 22.5 ns | 8.2 to 17.0 ns | 7.4 to 15.2 ns | model, `latency` |
| ff | 6.16 DCO periods + 0.39 ns | 10.7 to 22.3 ns | 8.1 to 16.8 ns | 7.2 to 15.0 ns | model, `latency` |

The loop bench's 23.9 ns at N = 12 was the slowest alignment of the earlier detector, and its
9.3 ns at N = 16 the fastest.

## Fix

The model runs every alignment and takes the worst peaking, so the row is judged on the slowest
start. The wait can be cut at its source by restarting div8 with align, so that the alignment is
the same at every start and can be chosen at its least wait. At N = 12 the wait still alternates
between a and a + 4, so the best choice leaves 10.7 and 17.4 ns at tt (0.54 and 0.87 reference
periods). The change belongs to div8 and the logic that drives align.

## Order of the waits

Until the sigma-delta was modelled, budget.py took the wait as (a + n N) mod 8. That is the same
set of rows at N = 12 and 16, but at N = 18 it stepped the wait up by 2 periods a decision where the
circuit steps it down, so the loads did not fall on one grid of dsp_ck edges. The earlier peaking
figures at N = 18 came from those mirrored rows. budget.py now takes (a - n N) mod 8 and refuses a
latency row whose loads miss the grid, and a test checks the order at N = 18.
