# One li1 violation after the router

## What was seen

After the change that stops the ref_ck side sending configuration words while the dsp_ck side is
held, the stock flow routed the logic with one violation, a piece of li1 below the minimum area
(NS Metal) at a cell pin of net _0681_. Slack stayed positive (0.192 ns slow, 0.134 ns fast), and
row route_clean failed (bench flow, tt).

## Cause

The netlist changed by a few gates, and at a placement density of 0.55 the detailed router's pin
access left the short piece in place. The flow's seed is fixed, so the same netlist gives the same
result every run.

## Fix

We tried two placements, each one whole run of the flow:

| setting | violations | slack slow, fast | logic power |
|---|---|---|---|
| density 0.55, cell padding of one site in detailed placement | 1 | not kept | 7.926 mW |
| density 0.50 | 0 | 0.205 ns, 0.146 ns | 8.197 mW |

The flow now places at a density of 0.50.
