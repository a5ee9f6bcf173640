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

The other part was the fine step of osc.va, taken as the average from fine 0 to 63. Read
statically around the preset (the preset less and plus 8 codes) the step is within 2 % of that
average at every corner and N, so the array itself is linear enough. The loop does not hold
static codes, though: the sigma-delta toggles the pins between neighbouring codes at every dsp_ck
edge, and under that dither the ring moves by a different amount a code. We read the two means
with the pins toggling at the filter clock between the preset less 1 and the preset, and between
the preset and the preset plus 1 (local run, 120 ns each, runs of this branch outside CI):

| corner, N | preset | static step, fine 0 to 63 | static step, preset -8 to +8 | dithered step |
|---|---|---|---|---|
| tt, 16 | (97, 32) | 0.1053 MHz | 0.1050 MHz | 0.1197 MHz (+14 %) |
| ss, 16 | (149, 43) | 0.0793 MHz | 0.0796 MHz | 0.0660 MHz (-17 %) |
| ff, 16 | (60, 34) | 0.1367 MHz | 0.1362 MHz | 0.1607 MHz (+18 %) |
| tt, 12 | (44, 10) | 0.1232 MHz | 0.1252 MHz | 0.1232 MHz (-2 %) |

A scratch run at tt with longer holds (300 ns of each dither, static fine 32 before and after
to check for drift, outside the repository) gave the same: the dithered step was 0.114 MHz, the
static steps from 31 to 32 and from 32 to 33 were 0.117 and 0.101 MHz, and each dither ran 8 to
14 kHz below the mean of its two static codes. The transistors' slews after the +100 and
-100 ps steps at tt put the step about 11 % above the static one, and the whole loop at ss ran
about 13 % slower than a model with the static step, both in line with the dithered figures.

## Fix

- The settling run takes its step after a decision equal to the transistor run's last decision
  before its step. The control script stops a quarter period before each candidate edge, reads
  the detector's latch and sets the step source only when the decision matches. It tries only
  edges that meet dsp_ck at the transistor run's phase, six at most, and fails if none matches.
- The filter clock of the settling run meets fb at the transistor run's phases at every N
  (Settling run's filter clock at N = 12 and 18).
- osc.va takes its fine step from the two dithers around the preset, and the step from fine 0
  to 63 gives only the lag. The model bench's bands take it the same way.
