# Oscillator: phase hit of the 127 to 128 carry

A drift step from coarse 127 to 128 switches every coarse bit at once. Bits 0 to 6 steer their
127 Ic out of vr, bit 7 steers its 128 Ic in, and the fine code drops by R_c in the same edge of
the code register, so the frequency hardly moves. Any time during which the current leaving vr and
the current arriving do not match, and any charge that the gate lines couple into vr, shows up as
a phase step of ck_dco. The loop sees that step at the detector like a reference phase step.

## Status in this release

This release keeps the earlier drivers (three inverters a bit, with gdump one inverter ahead of
gon, and equal on and dump switches). With them the row reads 10.35, 17.93 and 16.07 ps at tt, ss
and ff and is listed.

The driver and switches described below meet the row in the bench's own runs, on both arrays
(6.02, 6.68 and 6.32 ps) and on the coarse array alone with the earlier fine array (6.46, 6.74 and
6.51 ps, bench osc_carry_hit, schematic). Neither is in this release, because the loop bench's
transistor run at ss becomes far slower with either. The core grows from 214 to 483 devices with
both drivers and to 279 with the coarse driver alone.

| loop bench, transistor run (transistor_placed), ngspice CPU | ss | ff |
|---|---|---|
| earlier drivers, clean-clone CI run of the release | 905 s | 1377 s |
| earlier drivers, scratch copy, same session as the next row | 771 s | |
| coarse driver alone, scratch copy | over 5600 s, stopped by the bench's 100 min limit | 1204 s |
| drivers on both arrays, clean-clone CI run of that tree | over 3000 s, still running | |

Most of the cost is in the operating point. At ss the operating point that starts the transistor
run is found by dynamic gmin stepping with the earlier drivers. With the coarse
driver gmin and source stepping both fail (also with the driver's cross-coupled pair removed), and
ngspice falls back to its transient operating point, which by default runs 10 us of the whole
loop before the run itself starts. With that fallback cut to 2 ns (`optran 1 1 1 100p 2n 0`), the
same deck up to the rise of align took 230 s of CPU against 242 s with the earlier drivers. At ff
source stepping finds the operating point with the coarse driver. The run with drivers on both
arrays was not repeated, so whether it met the same fallback is not known.

The loop bench also refuses a run whose operating point needed more than the gmin steps that
source stepping recovers, so on the coarse driver it fails at ss whatever the run time. In a
scratch copy of the loop bench with the fallback cut to 2 ns (a trial, not a change to the bench)
the whole transistor run at ss took about 1015 s of CPU against 771 s with the earlier drivers in
the same session, 32 % more, with the same placement timing (align falling at 143.5 ns in both),
and the bench stopped on the source stepping warning. To bring the driver in, its operating point at
ss must converge by gmin or source stepping, and the rest of the added run time has to be found.

At ff the loop bench on the coarse driver passed (scratch copy, transistor run and settling run):
phase_pp_ps 5.50 ps, agree_pct 1.53 % and settle_ns 801 ns, with no count or sign error in the ten
cycles after the step, against 5.29 ps, 6.61 % and 781 ns for the release in its CI run.

## Testbench

benches/osc_carry_hit.sp runs the oscillator core on transistors as the other oscillator benches
do: bias, both arrays, the ring, kit buffers at every code pin, and ck_dco loaded by out_buf into
1 pF, div8, and the clock input inverters of div_fb and pd. No loop is closed.

1. Two operating points, at (127, 56) and (128, 24), give the coarse step and the current of 32
   fine codes. R_c is the coarse step in fine codes, rounded to whole codes as the logic applies
   it. The ring is stopped at these points, as in the carry bench, and the devices are nominal, so
   R_c is the value that the logic learns on average at that carry depth.
2. One transient starts free running at (127, 56). At 45 ns every pin that changes moves in the
   same 30 ps edge to (128, 56 - R_c), and at 80 ns back to (127, 56), at another phase of the
   ring. The step up is the drift step after I has stayed above 55, the step down the one that
   follows when I reaches the other threshold.

benches/osc_post.py hit reads the rising edges of ck_dco. For each step the change instant is the
midpoint of the mid-rail crossings of bit 7's and bit 0's on-switch gates (gon7, gon0). The
edges from 20 ns to 1 ns before it are fitted with a line, and the edges from 20 to 35 ns after it
with another, which gives the frequency after the step. The ideal edges keep the phase of the
first line up to the change and advance at the frequency of the second from there. Each edge
gets its time error against them, positive when late.

| figure | meaning |
|---|---|
| hit_up_peak_ps, hit_down_peak_ps | error of largest magnitude within 20 ns of the step |
| hit_up_settled_ps, hit_down_settled_ps | mean error 20 to 35 ns after the step |
| hit_ps | largest magnitude over both steps and every edge up to 35 ns (row carry_phase_hit) |
| skew_on_*_ps, skew_dump_*_ps | gon7 less gon0, gdump7 less gdump0, at mid-rail |
| step_*_mhz | frequency after the step less before it, left by the rounding of R_c |
| fit_residual_*_ps | rms distance of the edges before the step from their line |

The edges lie within 0.03 to 0.08 ps rms of their lines at 12.5 ps steps. With 25 ps steps the
residual grew to 0.5 ps and the hit at ff read 2 ps high, and reltol 1e-4 at 25 ps cost three
times the run time.

## Bar

A drift step at a learned carry depth must hold the detector phase error within 50 ps peak to
peak. The loop's own limit cycle already takes up to 10.5 ps of it (row lock_corners at ff), and
the rounding of R_c leaves up to half a fine code of frequency error until the integrator takes it
up. We hold the phase that the code change itself costs to a fifth of the 50 ps, 10 ps, in the
own row carry_phase_hit at tt, ss and ff.

## Drivers and switches

Every coarse bit has its own driver, osc_coarse_driver, and both of its lines leave an output stage
at the same depth:

- An input inverter (NMOS/PMOS 2/5 um) feeds a true path, an inverter (2/5 um), and a complement path, an
  always-on transmission gate (2/4 um) of about the same delay.
- A weak cross-coupled pair (0.5/1 um) between the two paths holds them complementary.
- Two equal output stages (10/26 um) drive gon and gdump, so the two lines of a bit cross near
  mid-rail, for a rising and for a falling code bit alike.

Both lines of every bit carry 172.8 um of switch gate, the switches plus gate-only dummies on vr,
so every bit has the same driver and the same load. A 4 Ic unit has an on switch of 5.4 um and a
dump switch of 2.1 um (bits 0 and 1 in proportion). The narrow dump switch keeps the branch node of
a dumped branch close to its level when the branch feeds vr (see Cause).

The fine branches keep their earlier drivers, which drive the dump switch from the code pin and
the on switch through one inverter, so the fine switches move two stages ahead of the coarse
switches of the same code edge. A fine driver of the same stages (osc_fine_driver, drawn at
L = 0.2 um) lowers the hit by only 0.06 to 0.44 ps (Attempts).

The driver draws no static current. In osc_range at tt (band nearest 800 MHz, -40 and 125 C) the
coarse array's supply, drivers included, read 2.1431 and 2.4550 mA against 2.1436 and 2.4538 mA
with the previous drivers, so the drivers add at most 2.2 uW there. They draw current only when a
code changes.

## Results

Coarse driver with dump switches of 2.1 um a unit and the earlier fine array, schematic with
junction areas and estimated wire loads,
`signoff sim signoff/annlock.toml osc_carry_hit --corner tt,ss,ff -j 2` in a scratch copy of the
tree (wall 134 s, CPU 190 s for the three corners, machine load 3 to 8 on 8 cores). The figures
of the previous driver and of the drivers on both arrays are from earlier runs of the same bench
(Attempts). The previous files read 10.347, 17.931 and 16.072 ps when rerun in the session of the
run with drivers on both arrays.

| figure | tt | ss | ff |
|---|---|---|---|
| R_c, fine codes (DC carry, before rounding) | 31 (30.94) | 30 (29.94) | 32 (31.80) |
| frequency at (127, 56), MHz | 902.58 | 745.23 | 1088.2 |
| step up: peak, settled, ps | -3.01, -2.62 | -3.36, -2.31 | 6.51, 5.68 |
| step down: peak, settled, ps | -6.46, -5.61 | -6.74, -0.24 | 5.78, 5.49 |
| hit_ps (row carry_phase_hit, 10 max) | 6.46 | 6.74 | 6.51 |
| hit_ps, drivers on both arrays | 6.02 | 6.68 | 6.32 |
| hit_ps, previous driver | 10.35 | 17.93 | 16.07 |
| skew_on, up and down, ps | -17.9, 24.6 | -11.9, 16.9 | -20.4, 26.3 |
| skew_dump, up and down, ps | -47.3, 52.5 | -30.5, 34.7 | -34.6, 38.6 |
| frequency step left by R_c, up and down, MHz | 0.024, 0.001 | 0.055, -0.004 | 0.007, 0.015 |
| ngspice analysis time, s | 51.1 | 53.6 | 77.9 |

The coarse driver meets the row at every corner with 3.3 ps to spare at ss. The mid-rail skews of bit 7
against bit 0 no longer tell the sign of the hit. They compare a rising with a falling line, and
what sets the hit is the charge that reaches vr (see Cause). The run takes about as long as on the
previous files (tt analysis 51.1 s here against 53.9 s in an earlier session), where the drivers
on both arrays made it about 1.6 times longer.

The other oscillator benches meet their rows on this design (scratch copy, schematic):

| bench and command | rows | figures |
|---|---|---|
| osc_range, `--corner tt,ss,ff -j 2`, -40 and 125 C | osc_low, osc_high, fine_span, osc_vr_top, osc_span_check | 483.3 MHz (ff, -40 C), 1038.0 MHz (ss, 125 C), 1.816 (ff, -40 C), 0.948 V (ss, -40 C), 0.023 (ss, 125 C) |
| osc_fine, `--corner tt,ss,ff -j 2`, nominal and 10 samples a corner | fine_step, fine_step_mismatch, fine_monotonic | 0.139 MHz (ff, -40 C), 0.148 MHz (ff sample 1), 0.077 MHz (ss sample 9) |
| osc_carry, `--corner tt,ss,ff -j 2`, 20 samples | carry_128_sigma | 0.073, 0.067 and 0.077 Ic at tt, ss and ff |

osc_range read a coarse-bit skew of 0.86 to 1.22 ps at the step to (255, 63). The runs took
11.4 min wall and 21.3 CPU min (osc_range), 25.5 min and 49.9 CPU min (osc_fine) and 1.9 min and
3.7 CPU min (osc_carry), beside other runs at a machine load of 5 to 8.

## Cause

Three effects set the phase that a carry costs.

- The previous driver made gdump with its second inverter and gon with its third, so gdump always
  moved one inverter before gon. At ff the step up read, at mid-rail and from gdump0 falling: gdump7
  rising at -16 ps, gon7 falling at +27 ps and gon0 rising at +59 ps, and vr missed about 1 mA for
  some 30 ps.
- A branch node (db) sits higher when its current goes to vr than when it is dumped, by 0.09 V at
  tt, 0.09 V at ss and 0.12 V at ff with equal 4 um switches. A branch turning on lifts its node by
  that step with its own current before any of it reaches vr, and a branch turning off sends most
  of that charge to vss. Every step, up or down, loses the node charge of the bits that turn on.
  The Oscillator arrays: branch node level and the carry phase hit note has the levels and the
  reason.
- The gate-only dummies sit on vr. Their channels form and vanish at the low end of the swing, so
  when the two lines of a bit do not cross together the dummies move charge through vr at the
  switching instant. That is the likely source of the dip of vr (about 30 mV at tt) seen on the
  first edge with the previous driver, and of the early first edges in the attempt with fast-rising
  output stages below.

The driver above removes the first and shrinks the third, and the narrow dump switch takes out most
of the second. The peak still departs from the settled loss by up to 6.5 ps (ss, step down). The
width of the dump switch is the knob that is left. Narrowing it moves the settled loss of both steps
earlier, by 1.6 to 1.8 ps at ff and 2.1 to 2.8 ps at tt and ss for 0.1 um a unit (runs at 2.2 and
2.1 um below), and 2.1 um balances the three corners.

## Attempts

Attempts made on the present bench with both steps, hit_ps in ps (tt, ss, ff), each with
`signoff sim signoff/annlock.toml osc_carry_hit --corner tt,ss,ff -j 2` in a scratch copy:

| driver and switches | tt | ss | ff |
|---|---|---|---|
| previous driver, switches 4/4 um a unit | 10.35 | 17.93 | 16.07 |
| new driver with output stages 5/32 um (gon and gdump rise fast and fall slow), switches 5.4/2.4 um | 7.24 | 13.19 | 11.07 |
| new driver with output stages 10/26 um, switches 5.4/2.25 um, previous fine branches | 4.20 | 5.03 | 9.01 |
| the same with the fine drivers | 3.77 | 4.96 | 8.72 |
| the same, dump switch 2.2 um | 4.51 | 5.50 | 7.95 |
| the same, dump switch 2.1 um | 6.02 | 6.68 | 6.32 |
| new coarse driver, switches 5.4/2.1 um, previous fine branches (the driver above, not in this release) | 6.46 | 6.74 | 6.51 |

With the fast-rising output stages the two lines of a bit pass mid-rail 35 to 45 ps apart (held-vr
deck below, ff), and the first edges after the step up run 9 to 13 ps ahead of the settled loss at
tt and ss.

The scratch deck of the branch node note (vr held at 0.80 to 0.815 V, charge lost per step in ps
of ck_dco time, step up and step down, not a bench of the project) gave:

| driver and switches | tt | ss | ff |
|---|---|---|---|
| previous driver, 4/4 um | 0.4, -1.4 | 6.5, 6.9 | 18.2, 16.7 |
| new driver, output stages 8/20 um, 4/4 um | | 53.6, 54.5 | 45.9, 44.2 |
| the same, dump switch 2 um | | 9.3, 10.6 | 16.8, 16.1 |
| output stages 4/24 um, on 4 um, dump 2 um | 5.2, 4.7 | 9.5, 10.8 | 16.5, 16.0 |
| the same, dump 1.5 um | -18.5, -18.5 | -20.8, -19.3 | -2.7, -2.7 |
| the same, dump 1 um | | -79.4, -77.2 | -41.8, -40.9 |

The crossing level of the output stages hardly moves the lost charge (rows 3 and 4), the dump
width moves it strongly and more at ss than at ff, and no dump width nulls all three corners with
4 um on switches. Widening the on switch to 5.4 um lowers the branch node most at ff, where its drop
is largest (0.30 V against 0.17 V at ss), and brings the corners somewhat closer together.

Attempts with the previous driver, before this design, each for one step up at 50 ns (settled loss
and peak in ps, bench osc_carry_hit in a scratch copy, 12.5 ps steps, and 25 ps steps for the dummy
run):

| attempt | tt | ss | ff | other effect |
|---|---|---|---|---|
| previous driver, stage-2 NMOS (xnb) 8 um | 1.0 / 5.5 | 2.5 / 9.0 | 12.1 / 13.8 | |
| xnb 6 um (slower gdump fall) | -4.4 / -4.4 | -5.2 / -5.1 | 8.5 / 11.3 | gate skew -45 to -54 ps |
| xnb 5 um | -8.6 / -8.6 | -11.2 / -11.1 | 5.8 / 9.5 | gate skew -55 to -71 ps |
| xnb 4 um | -14.8 / -14.8 | -19.9 / -19.7 | 0.4 / 6.0 | gate skew -71 to -97 ps |
| xnb 3 um | | | -9.5 / -9.4 | gate skew -102 ps |
| dummies on vdd, 0.9 pF added on vr | | | 8.3 / 10.9 | gate skew -83 ps, osc_range coarse skew 28.5 and 49.5 ps at ff |

Two drivers with gon and gdump in parallel paths of equal depth, built around the kit buffer, were
run on the present bench with both steps (hit_ps at tt, ss and ff):

| driver | tt | ss | ff |
|---|---|---|---|
| kit buffer into an inverter and a transmission gate, each into an 8/16 um inverter | 91.3 | 105.9 | 96.9 |
| the same behind a 1.5/3 um input inverter | 14.0 | 29.0 | 20.4 |

Halving every dump switch with the previous driver (the gdump dummies made up to 64 um a line) sent
the steps far apart and opposite ways: up -82.4, -111.5 and -54.4 ps, down +51.2, +70.3 and
+47.9 ps settled at tt, ss and ff. With that driver the gdump lines moved a stage ahead and the
order of the switches dominated. With the previous driver, holding the fine code (R_c forced to 1)
moved the settled loss by up to 8 ps (ss, step down), and removing the dummies moved bit 7 late
both ways (gate skew +35 to +125 ps).
