# Settling run's filter clock at N = 12 and 18

## What was seen

At N = 12 the settling run of the previous release launched its decisions at other phases of
dsp_ck than the transistor run. Counted in ck_dco rises from the edge that launches fb to the
next rising edge of dsp_ck, the settling run gave 1 and 5 on alternate fb edges and the transistor
run 3 and 7. With the phases matched by hand in a scratch copy, agree_pct moved from 8.28 to
27.18 % at tt, so the figure had been reading the phase and not the model.

## Cause

div8 runs free on the die and in the transistor run, and div_fb restarts at align. Where N is not
a multiple of 8, fb meets dsp_ck at a phase that steps by N mod 8 from one fb edge to the next,
and the whole sequence is fixed by where align falls against div8. The phase sets the loop's
latency: at N = 12 a decision launched at phase 3 waits four ck_dco periods (6.7 ns) less for its
dsp_ck edge than one launched at phase 7.

The settling run took dsp_ck from the feedback counter only at N = 16, where the phase is the
same on every edge. At other N it ran a separate divide-by-8 from time zero, so its phases were
whatever the start gave. Its feedback counter also ran free through align.

## Fix

The settling run's dividers are one machine of look-up tables and flip-flops
(`settling_dividers`). As on the die, align holds the feedback counter and dsp_ck runs on. The
counter leaves the hold on the ck_dco edge that makes its first fb edge meet dsp_ck at the
transistor run's phase for its first aligned fb edge, and every later edge then follows N as on
transistors. The bench compares the two runs' phases from the first aligned fb edge and fails if
any differs.

The step must also meet dsp_ck at the same phase. The settling run takes its step only at edges
that lie a whole number of phase cycles after the transistor run's step edge: every edge at
N = 16, every second at N = 12 and every fourth at N = 18 (Closed-loop bench, Agreement).
