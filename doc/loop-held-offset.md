# Held phase error of about 10 ps

## What was seen

The whole loop on transistors held about 10 ps above zero (bench loop, `make`, tt, release
before), where the fully behavioural loop held near zero. The same holds in the placed transistor
run and in the settling run, whose detector and reference buffer are on transistors (bench loop,
tt, schematic, two-run form):

| run | mean error in lock | detector flip point |
|---|---|---|
| transistor run, tt | +8.7 ps (12 cycles before the step) | +8.5 ps |
| settling run, tt | +14.0 ps (32 held cycles) | +13.1 ps |
| transistor run, ff | +9.1 ps | +8.8 ps |
| settling run, ff | +11.1 ps | +10.9 ps |

The flip point is the phase error (fb minus ref at the detector pins, both at vdd/2) at which
the latch output q turns from early to late over the tracking cycles of the run
(`pd_flip_ps`, `model_pd_flip_ps`).

## Cause

The loop holds where its detector flips, and in the loop the detector flips about 10 ps after the
two pins cross mid-rail. The held error is therefore the detector's offset as it works in the
loop, and neither a delay between the measured nodes and the detector nor an asymmetry of the
loop's dither: the mean error and the flip point agree within 1 ps in every run above.

The offset is present with fb and dsp_ck from behavioural dividers and ck_dco from osc.va, so it
does not come from div_fb's output stage or the ring. The detector bench reads the same detector
at tt as -1.84 ps (`offset_signed_ps`, bench pd, tt, nominal, this release), so 7 to 11 ps of the
in-loop offset come from how the loop drives pd, and what exactly has not been found. The loop's
fb edge is faster than the bench's (40.6 ps from 20 to 80 % on transistors against about 97 ps),
which by the note on pd offset against the fb edge and temperature should lower the offset, not
raise it. The next step is the detector bench with the loop's fb edge and with fb, ck_dco and
dsp_ck at the phases that the transistor run shows (`fb_delay_ps`, `dsp_delay_ps`, phase 5).

## Fix

None yet. A static detector offset moves the locked phase but not the loop's dynamics, so the lock
and agreement rows are not affected. The bench prints the flip point and the held mean of both
runs at every corner (`pd_flip_ps`, `lock_mean_ps`, `model_pd_flip_ps`, `model_lock_mean_ps`), so
the offset in the loop is tracked beside the detector bench's own figure.
