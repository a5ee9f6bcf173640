# Held phase error of about 10 ps

## What was seen

The loop on transistors held its phase 8 to 13 ps late, where the detector bench put the same
detector within 2 ps of zero. The loop holds where its detector flips, so the difference was the
detector's offset as the loop drives it. Release before this note (bench loop, two-run form,
schematic, clean-clone CI run):

| run | held mean | detector flip point |
|---|---|---|
| transistor run, tt | +9.11 ps | +8.25 ps |
| settling run, tt | +13.72 ps | +13.14 ps |
| transistor run, ss | +10.25 ps | +10.31 ps |
| transistor run, ff | +9.13 ps | +8.79 ps |

Both columns are fb minus ref at the detector pins, both at vdd/2, so a positive figure is a late
feedback edge. The flip point is the error at which the latch output q turns from early to late
over the run's tracking cycles (`pd_flip_ps`). The detector bench gives its offset the other way
round, as ref minus fb at the flip (`offset_signed_ps`): -1.84 ps at tt is a flip at fb 1.84 ps
late.

## Cause

The loop deck had no wire between its blocks. fb carried div_fb's own 2 fF and pd's own 1 fF of
wire, where the detector bench carries 7 fF on fb (div_fb's 2 fF and 5 fF of route to pd), and pd
was centred on that load. The lighter fb gave a 40 ps edge (20 to 80 %) in the loop, and pd's
offset follows the fb edge (the note on pd offset against the fb edge and temperature). Its clock
path starts with a stage that switches below mid-rail, and the drag of a slow edge on that stage
is part of the delay that the input paths are matched to. A faster edge shortens the clock path,
so the sense amplifier samples earlier and fb must come later to tie.

The detector bench reproduces the loop's figure once its fb wire is cut to the loop's load. We ran
the bench's offset search with 2 fF in place of 7 fF on fb (bench pd, nominal, scratch copy of this
release, `signoff sim signoff/annlock.toml pd --corner CORNER --samples 0`):

| corner | fb wire | fb edge, 20 to 80 % | flip, fb minus ref | loop's transistor run |
|---|---|---|---|---|
| tt | 7 fF (bench as released) | 62.9 ps | +1.84 ps | |
| tt | 2 fF (loop's load) | 39.4 ps | +9.61 ps | +8.25 ps at a 40.3 ps edge |
| ff | 7 fF (bench as released) | 56.9 ps | +2.17 ps | |
| ff | 2 fF (loop's load) | 34.8 ps | +7.82 ps | +8.79 ps at a 35.0 ps edge |

The fb load alone moves the bench's flip by 7.8 ps at tt and 5.7 ps at ff, with the same fb edge
as the loop's within 1 ps, and leaves 1.4 and 1.0 ps between the bench and the loop. That rest is
within what the bench's single-edge search and the loop's dithering decisions can tell apart, and
was not traced further. Kickback into ref and ref_b, and the activity of ck_dco and dsp_ck near
the decision, were not needed to explain the offset and were not run separately.

The settling run held later still (+13.1 ps at tt). Its fb comes from a bridge with a linear ramp
of the transistor run's 20 to 80 % time, which is faster from 10 to 90 % than the transistor edge,
and pd moves with the whole edge.

## Fix

The flaw was in the loop bench, not in pd: the loop must load each block as the block benches do.
loop.py now puts the wire estimates of the block benches between the blocks (`WIRES`: ck_dco
8 fF, fb 5 fF, dsp_ck 5 fF, bb_d and bb_t 5 fF each), in the transistor run, the whole loop and the
oscillator runs. Note that pd stays centred for 7 fF on fb. A layout whose fb route differs from
5 fF moves the held phase by about 1.5 ps a fF at tt, which the detector's 20 ps row allows, but
the route must be extracted and the offset search run again on it.

With the wires, bench loop at every corner (two-run form, 8 cycles before the step, schematic,
scratch copies of this release):

| run | tt | ss | ff |
|---|---|---|---|
| transistor run, flip point | +0.96 ps | -0.27 ps | +2.83 ps |
| transistor run, mean over the 8 cycles before the step | +0.98 ps | +2.66 ps | +7.82 ps |
| transistor run, fb edge 20 to 80 % | 63.2 ps | 74.7 ps | 57.1 ps |
| settling run, flip point | +4.94 ps | +5.38 ps | +5.17 ps |
| settling run, mean over the 32 held cycles | +7.49 ps | +8.39 ps | +6.37 ps |

The transistor run now flips within 0.9 ps of the detector bench at tt and 0.7 ps at ff, with the
bench's fb edge within 0.3 ps. The mean at ff carries the walk of the first cycles after the
reference is placed (up to +14.3 ps), so the flip point is the figure to compare. The settling run
still flips 3 to 6 ps later than the transistors, because a linear ramp with the transistor edge's
20 to 80 % time is faster from 10 to 90 %.
