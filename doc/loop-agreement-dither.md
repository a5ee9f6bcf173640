# Agreement read from the dither at the step

## What was seen

With the fractional final gear, agree_pct moved far more with the details of the step than with
the model. Runs of the previous release at tt read 3.80 % with CI's +100 ps step, 18.79 % with
a -100 ps step, 12.26 % with +300 ps and 13.7 % with the reference at 40 % duty, and CI read
17.66 % at ss, where an earlier run of the same logic had read 0.36 %. The limit is 20 %.

## Cause

After the step the loop slews at about Kp times the fine step a cycle (1.49 ps at ss, with
Kp = 3/4), so the ten cycles that agree_pct reads recover only 13 to 19 ps of the 100 ps step.
The filter loads each decision about 0.85 of a reference cycle after its fb edge, and the target
is I + e Kp, so the decision before the step holds the code 2 Kp apart for most of the first
cycle after it. At ss that is about 2.5 ps at the first sample and 9 % of the recovered phase.
The two runs drew that decision independently, so agree_pct read it as a model error in either
direction.

The same run of this branch shows it on transistors alone. At ss the transistor run recovered
16.10 ps with the step after an early decision (lead 8) and 14.92 ps after a late one (lead 9),
7.6 % apart, with every other setting the same.

Part of the difference at ss had been put down to the fine step of osc.va, taken as the average
from fine 0 to 63, against a local step near the preset that the slews seemed to show 12 to 13 %
away from it. A static reading around the preset does not bear that out. The preset
less and plus 8 codes give a step within 0.2 to 1.9 % of the average at tt, ss, and N = 12 and
18.

## Fix

- The settling run takes its step after a decision equal to the transistor run's last decision
  before its step. The control script stops a quarter period before each candidate edge, reads
  the detector's latch and sets the step source only when the decision matches. It tries only
  edges that meet dsp_ck at the transistor run's phase, six at most, and fails if none matches.
- The filter clock of the settling run meets fb at the transistor run's phases at every N
  (Settling run's filter clock at N = 12 and 18).
- osc.va takes its fine step from the preset less and plus 8 codes, and the step from fine 0 to
  63 gives only the lag. The model bench's bands take it the same way.
