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

Two runs of this branch show it on transistors alone. At ss the transistor run recovered
16.10 ps with the step after an early decision (lead 8) and 14.92 ps after a late one (lead 9),
7.6 % apart, with every other setting the same.

Part of the difference at ss had also been put down to the fine step of osc.va, taken as the
average from fine 0 to 63. Read statically around the preset (the preset less and plus 8 codes) the step is within
2 % of that average at every corner and N, so the array itself is linear enough there.

## Fix

- The settling run takes its step after a decision equal to the transistor run's last decision
  before its step. The control script stops a quarter period before each candidate edge, reads
  the detector's latch and sets the step source only when the decision matches. It tries only
  edges that meet dsp_ck at the transistor run's phase, six at most, and fails if none matches.
- The filter clock of the settling run meets fb at the transistor run's phases at every N
  (Settling run's filter clock at N = 12 and 18).
- osc.va takes its fine step from the preset less and plus 8 codes, and the step from fine 0 to
  63 gives only the lag. The model bench's bands take it the same way.

With the step matched, the figure moves by 3.4 points at ss between a step after the eighth and
the ninth decision (0.97 and 4.36 %), and by 2.6 points at tt when the settling run's step is
held back to edge 15 (5.04 and 7.64 %), so the decision before the step no longer sets it.

## What is left: the fine step under the sigma-delta's dither

The figure still moves with the sign of the step at tt (5.04 % at +100 ps, 14.15 % at -100 ps)
and reads 17.67 % at ff, each with the settling run slower than the transistors. The loop does
not hold static codes: the sigma-delta toggles the pins between neighbouring codes at every
dsp_ck edge, and under that dither the ring moves by a different amount a code. We read the
step three ways (bench loop, two-run form, the local and settling runs rerun against transistor
runs of this branch outside CI, with the code of the commits that read the dithered and rendered
steps):

| corner, N | static, fine 0 to 63 | static, preset -8 to +8 | toggling at 50 % around the preset | ideal code less and plus Kp, rendered by the logic's sigma-delta |
|---|---|---|---|---|
| tt, 16 | 0.1053 MHz | 0.1050 MHz | 0.1197 MHz | 0.1156 MHz |
| ss, 16 | 0.0793 MHz | 0.0796 MHz | 0.0660 MHz | 0.0907 and 0.0865 MHz |
| ff, 16 | 0.1367 MHz | 0.1362 MHz | 0.1607 MHz | 0.1607 MHz |
| tt, 12 | 0.1232 MHz | 0.1252 MHz | 0.1232 MHz | 0.1217 MHz |
| tt, 18 | 0.0991 MHz | 0.0972 MHz | | 0.0762 MHz |

With the rendered step in osc.va, agree_pct read 4.38 and 6.19 % at tt (+100 and -100 ps),
0.50 % at ff and 0.83 % at N = 12, but 15.81 and 15.07 % at ss (eighth and ninth decision) with
the settling run now faster than the transistors, and at N = 18 the settling run found no
decision like the transistor run's at the lead's phase of dsp_ck in six tries, four cycles apart.
The 50 % dither gave 7.46, 1.12, 6.09 and 0.41 % at tt (+100, -100), ff and N = 12, and 15.11
and 14.38 % at ss.

Scratch runs at tt around fine 32, outside the repository, gave a dithered step of 0.114 MHz
with 300 ns of each 50 % dither, and static steps from 31 to 32 and from 32 to 33 of 0.117 and
0.101 MHz (the mean of two runs that held the codes in opposite orders, to cancel drift). Each
dither ran 8 to 14 kHz below the mean of its two static codes, and the dither between 31 and 32
was still falling by about 7 kHz over its 300 ns. The two ss
readings of the rendered targets came from holds of 80 and 160 ns, and that slow settling also
limits each reading to about 5 %.

No reading fits every corner, so the bench keeps the static step, which the transistors follow at
ss and at N = 12 and 18. The ring's response to the dither, a cost per toggle that depends on
which bits toggle and how often, is not modelled, and osc.va would need it, fitted from dithers
of several densities, before agree_pct reads the model at tt and ff as well as at ss.

The settling run's search for a matching decision tries one edge in four at N = 18. A limit
cycle of four decisions can make all six tries see the same decision, as the run with the
rendered step did, and the bench then fails rather than take the step at another phase.
