# Oscillator benches: settling, solver noise and run time

The oscillator rows are read by three benches on the schematic of the core, its bias and the kit
buffers at every code input. Each deck writes its measured tables with wrdata, and a post script
(benches/osc_post.py) turns them into figures with the tested functions of benches/measure.py, so
no worst or sign is picked in the decks' control language.

| bench | transients | DC points | figures |
|---|---|---|---|
| osc_fine | 3 codes at fine 32 to place 800 MHz, then 4 neighbouring codes around it | 4 band codes at fine 32, every fine code at the band | fine_step_mhz, fine_step_min_mhz, fine_gain_mhz_per_ua |
| osc_range | both ends and a grid of 7 codes at fine 0, then (c, 0), (c + 1, 0) and (c, 63) at the band nearest 800 MHz | (c, 63) and (c + 1, 0) of every band from 3 below 600 MHz to 2 above 900 MHz | f_low_mhz, f_high_mhz, vr_top_v, fine_span_coarse, fine_span_800_difference |
| osc_carry | none | codes 0, 63, 64, 127, 128 and 255 | carry_64_ic, carry_128_ic, coarse_unit_ua |
| osc_carry_hit | 116 ns with steps between (127, 56) and (128, 56 - R_c) at 45 and 80 ns | (127, 56) and (128, 24) for R_c | hit_ps and its parts (Oscillator: phase hit of the 127 to 128 carry) |

## Fine steps from DC currents

The ring's frequency is a function of the total current into vr. Over the 63 fine codes (under 1 %
of the frequency) that function is linear, so the fine array's current steps, scaled by a measured
gain, are the frequency steps.

- The placement run holds codes 48, 112 and 176 at fine 32 and counts 3 periods of each. 800 MHz is
  placed on the parabola through the three readings.
- The band run holds four codes, two below the estimate and one above, and counts 8 periods of
  each after 8 to settle. The first code waits 30 ns more for vbp to settle from the operating
  point, which is solved with the ring stopped. When 800 MHz is not between the first and last
  code, a second run is placed from their slope (at most three runs, then the bench fails).
- The band is the code nearest 800 MHz. vr is forced to its average there through rforce (1 TOhm
  in the transients, 1 mOhm at DC), and operating points give the arrays' currents into vr at the
  four band codes and at all 64 fine codes of the band. Each array has its own supply and ground,
  so its current into vr is its supply current less its ground current.
- The gain is the least-squares slope of the four band frequencies on their total currents. It
  comes from coarse codes, not from the fine codes it is applied to, and the fine span row checks
  it against a transient (below).

The short placement counts read low after each jump of 64 codes, while vbp still recovers, which
puts the estimate up to three codes high (ss mismatch samples). The band run therefore reaches two
codes below it, and every run of the rows found its band in the first band run.

## Fine span from DC currents

osc_range measures both ends of the range and a grid at fine 0 in one transient. It counts every
whole period in the last part of each hold, which lasts 2.8 periods of a low bound of the tuning
curve (250 + 2.5 c MHz) after 2.5 ns to settle, so no hold depends on an expected frequency.

Operating points at (c, 63) and (c + 1, 0) of every band give both arrays' currents into vr, with
vr forced to the grid's vr for the band. The ratio of the fine range to the coarse step in current
is the ratio in frequency, because the frequency follows the total current and is linear within
1 % over a band and its neighbour. A transient at the band nearest 800 MHz reads the same ratio from
frequencies, with 16 periods counted at reltol 2e-4 after 30 ns for (c, 0) from the operating point,
20 ns for (c + 1, 0) and 40 ns for (c, 63). The row
osc_span_check holds their difference to 0.05 coarse steps at every corner and both temperature
ends, so a gain that is wrong in the DC method cannot pass unseen.

## Load on ck_dco

ck_dco is loaded by out_buf driving the 1 pF spine and by div8, both whole, and by the clock input
inverters of div_fb and pd as drawn in their netlists, each with a capacitor for the gates and wire
behind it (20 fF and 17 fF). The whole div_fb and pd made one run three times slower. Because the
restoring stage isolates the ring from ck_dco, the load moves no frequency: at tt the placement
readings of codes 48, 112 and 176 agree within 0.003 MHz between this load, the four whole blocks
and the 28 fF capacitor of the previous benches (osc_fine, placement run with 8 periods counted).
After div8 and pd were redrawn (pd now has 6 fF behind its clock inverter, where the runs of this
note had 17 fF), osc_fine at tt, 27 C read its four band codes within 0.006 MHz of the run before,
and the largest step moved by 0.04 % (0.11039 against 0.11044 MHz).

The load supply is set to 0 V for the DC points, since the loads draw nothing from vr. The
operating points of osc_fine at tt, 27 C took 17.6 s with it on and 4.5 s with it off.

## Comparison with the previous bench

We ran the previous osc_fine deck (attempt 5 below, ck_dco loaded by 28 fF) and the new one on
the same mismatch draws (osc_fine, schematic, `signoff sim` with fixed seeds).

| run | previous: band (MHz at fine 32), gain (MHz/uA), largest and least step (MHz) | new: the same | largest step, change |
|---|---|---|---|
| tt, 27 C | 97 (799.907), 0.4757, 0.11040, 0.10330 | 97 (799.960), 0.4758, 0.11044, 0.10333 | +0.03 % |
| ss sample 1, 125 C | 145 (800.557), 0.3910, 0.08983, 0.07845 | 145 (798.771), 0.3908, 0.08978, 0.07840 | -0.06 % |
| ss sample 2, 125 C | 146 (800.136), 0.3922, 0.09048, 0.07824 | 147 (800.864), 0.3911, 0.09023, 0.07802 | -0.28 % |

The previous gain came from 32 periods at fine 0 and fine 63 of the band, the new one from four
neighbouring coarse codes, and they agree within 0.3 %. The current steps are the same in both, so
the steps move with the gain alone. The band readings differ by up to 1.8 MHz, because the previous
band search read its codes before vbp had settled (osc_fine picked its band from unsettled
readings, a note of its own). At ss sample 2 that moved the band by one code.

The DC and transient fine spans of osc_range at the band nearest 800 MHz (row osc_span_check):

| run | DC | transient | difference |
|---|---|---|---|
| tt, -40 C | 1.8653 | 1.8646 | 0.0006 |
| tt, 125 C | 1.9291 | 1.9217 | 0.0073 |
| ss, -40 C | 2.0772 | 2.0587 | 0.0184 |
| ss, 125 C | 1.9800 | 1.9643 | 0.0156 |
| ff, -40 C | 1.8171 | 1.8141 | 0.0030 |
| ff, 125 C | 1.8796 | 1.8743 | 0.0053 |

The transient took three tries. With the codes in the order (c, 0), (c, 63), (c + 1, 0) and 20 ns
to settle, (c + 1, 0) was read 0.06 MHz fast just after the whole fine array switched off, and the
difference reached 0.049 at ss, 125 C. With (c + 1, 0) before (c, 63), 40 ns to settle and
reltol 1e-3 it reached 0.036 at ff, -40 C. At reltol 2e-4 the largest difference is 0.018 (ss,
-40 C). The same corner gave 0.002 in a run made before div8 was redrawn in its netlist, so the
transient still scatters by about 0.02 between runs that differ only in the load on ck_dco, well
inside the row's 0.05.

## Earlier attempts

Reading each fine code from a transient failed at the slow corner, and the DC method replaced it.

| attempt | method | reltol | ss 125 C | ff -40 C | other |
|---|---|---|---|---|---|
| 1 | 12.5 periods a code, 8 counted | 1e-3 | -0.010 | -0.051 | |
| 2 | 14 whole periods a code, 8 counted | 1e-3 | -0.016 | -0.004 | |
| 3 | 14 whole periods a code, 8 counted | 1e-4 | 0.055 | 0.124 | |
| 4 | 9 whole periods a code, 4 counted | 1e-4 | 0.046 | 0.121 | CI run: ss sample 3 -0.002, ss -40 C -0.014 |
| 5 | DC currents of 64 codes, gain from 32 periods at fine 0 and 63 | 1e-4 | 0.077 | 0.137 | ss sample 3 0.074, ss -40 C 0.089 |

The table gives the least fine step (fine_step_min_mhz, MHz, schematic). A transient reads a code
from a few periods, so the reading keeps the decay of the last code change on vbp (about 0.1 mV for
a change from fine 0 to 63, with a time constant near 20 ns) and the solver's timing error (about
1 ps an edge at reltol 1e-3, 0.1 MHz over 8 periods). At ss sample 3 the fourth attempt read 0.099,
-0.002 and 0.116 MHz from fine 43 to 46, where the currents give 0.082, 0.075 and 0.074 MHz, so the
negative step was a reading error and not a non-monotonic step.

The fifth attempt still spent most of a run in its band search (8 grid codes and 3 band codes at a
fixed 12.5 ps step) and in a third transient of 225 ns at reltol 1e-4 for the gain. CI ran it 36
times for 234 CPU minutes (5 to 9 minutes a run on a loaded machine).

## Run time

The figures of this section were taken before the cuts of the next one. CPU time of each run is
ngspice's analysis time. The runs were made two at a time, with other
work on the machine (load average near 10 on 8 cores), so they are what CI sees rather than a quiet
machine. The osc_fine and osc_carry runs come from
`signoff sim signoff/annlock.toml osc_range osc_fine osc_carry -j 2`, which took 25.2 minutes wall
and 44.8 CPU minutes in all, an earlier osc_range included. The osc_range runs come from
`signoff sim signoff/annlock.toml osc_range -j 2`, 6.1 minutes wall. The osc_carry_hit runs are
one `signoff sim signoff/annlock.toml osc_carry_hit --corner C` at each corner (user time), made
later with fewer runs beside them.

| bench | runs in CI | tt, s a run | ss, s a run | ff, s a run | CPU minutes | budget |
|---|---|---|---|---|---|---|
| osc_fine | 36 | 42 to 61 | 38 to 72 | 47 to 90 | 37.2 | 54 |
| osc_range | 6 | 94 to 124 | 98 to 100 | 105 to 160 | 11.3 | 12 |
| osc_carry | 60 | 0.3 to 1.3 | 0.4 to 1.0 | 1.3 to 2.0 | 0.9 (about 2.5 with start-up) | part of 25 |
| osc_carry_hit | 3 | 38 | 35 | 45 | 2.0 | part of 25 |

The runs at -40 C are the slowest (the ff corner and its mismatch samples run there), because
every operating point needs gmin stepping there, those of the DC sweeps included: the 68 points of
osc_fine took 19 s at ff, -40 C, against 3 s at ss, 125 C. Going straight to gmin stepping
(option noopiter) saved 3 s of those 19, so it is not used. The previous benches took 234 CPU
minutes for osc_fine and 42 for osc_range in CI.

## Where the time goes and what was cut

We timed the parts of osc_range at tt, -40 C by running its deck alone in ngspice, from a copy of
the run folder of `signoff sim signoff/annlock.toml osc_range --corner tt`, with time stamps between
the parts (previous deck).

| part | accepted time points | CPU s |
|---|---|---|
| range and grid transient, 9 codes in 98 ns at a 12.5 ps step | 7828 | 34 |
| band transient at reltol 2e-4, 3 codes in 216 ns | 12391 | 83 |
| 172 operating points (2 for each of 86 bands) | | 44 |

osc_fine has the same three kinds of work: the placement transient (about 2550 points), the band
transient (about 7000 points before the cut) and 68 operating points. Every operating point at
-40 C goes through gmin stepping and takes 0.22 to 0.26 s at tt (one point repeated in a test deck
of the same circuit). ff runs take about twice as long as tt and ss for the same number of points.

Two holds were longer than the waveforms need. We wrote out ck_dco and vbp during the band
transient of osc_range at ss, 125 C and read the frequency over groups of 4 periods.

- After one coarse code, (c, 0) to (c + 1, 0), the reading is within 0.02 MHz of its final value
  from 6 ns on, and within the 0.013 MHz scatter of 4-period readings from 11 ns.
- After (c + 1, 0) to (c, 63), vbp starts 73 uV above its final value, and the reading is 0.05 MHz
  low at 11 to 21 ns and within 0.03 MHz after 30 ns.
- The first code, after the operating point, is still 0.06 MHz low at 27 to 37 ns.

So we changed two counts, and kept the rest.

- osc_fine counts 8 periods of each band code (was 16), after the same 8 periods to settle. The
  gain is the slope over four codes 11 MHz apart, so readings that move by 0.05 MHz move it by
  under 1 %. Both rows on the steps have at least 0.077 MHz of margin, and a tenth of that is 10 %
  of a step.
- osc_range waits 20 ns at (c + 1, 0) (was 40). (c, 63) keeps 40 ns and the first code 30 ns.
- osc_range keeps 16 periods counted. With 8, a reading error of 0.005 MHz a code would give about
  0.005 coarse steps of span error, more than a tenth of the margin of osc_span_check at ss, 125 C.
- The range transient keeps its 12.5 ps step, 50 steps a cycle of the top code.

## Before and after

Each pair was run at about the same time, previous decks in one copy of the tree and present decks in
another, with `signoff sim signoff/annlock.toml BENCH --corner C -j 1` (osc_fine with
`--samples 2`), while other simulations loaded the machine (load average 6 to 10 on 8 cores). Under
that load the same run scatters by a third or more (osc_fine at tt, -40 C took 78 s in one sitting
and 47 s in another), so the time points are the firmer figure.

osc_fine (schematic):

| run | band transient points | CPU s | gain, MHz/uA | largest step, MHz | least step, MHz |
|---|---|---|---|---|---|
| tt, -40 C | 7291, 5444 | 47.4, 40.1 | 0.53964, 0.53854 | 0.11122, 0.11100 | 0.10888, 0.10865 |
| tt, 125 C | 7030, 5238 | 32.4, 27.6 | 0.40254, 0.40330 | 0.10469, 0.10489 | 0.09338, 0.09355 |
| tt sample 1 | 7135, 5321 | 34.9, 28.4 | 0.47751, 0.47823 | 0.11285, 0.11302 | 0.10432, 0.10447 |
| tt sample 2 | 7165, 5337 | 33.1, 27.1 | 0.47547, 0.47541 | 0.11354, 0.11353 | 0.10389, 0.10388 |
| ss, -40 C | 7158, 5333 | 40.0, 34.2 | 0.52255, 0.52279 | 0.09099, 0.09103 | 0.08922, 0.08926 |
| ss, 125 C | 6947, 5180 | 30.9, 25.2 | 0.39219, 0.39189 | 0.08692, 0.08685 | 0.07722, 0.07716 |
| ss sample 1 | 6938, 5174 | 30.6, 25.9 | 0.39202, 0.39501 | 0.08819, 0.08887 | 0.07759, 0.07818 |
| ss sample 2 | 6958, 5188 | 30.5, 25.3 | 0.39212, 0.39077 | 0.08913, 0.08882 | 0.07764, 0.07737 |
| ff, -40 C | 7469, 5566 | 78.1, 91.6 | 0.55480, 0.55359 | 0.13966, 0.13935 | 0.13650, 0.13620 |
| ff, 125 C | 7054, 5274 | 61.9, 48.3 | 0.40449, 0.40596 | 0.12833, 0.12880 | 0.11498, 0.11540 |
| ff sample 1 | 7408, 5538 | 81.7, 76.1 | 0.55358, 0.55583 | 0.14227, 0.14285 | 0.13602, 0.13657 |
| ff sample 2 | 7471, 5567 | 69.4, 61.4 | 0.55405, 0.55276 | 0.14389, 0.14356 | 0.13711, 0.13679 |

Each cell gives the previous deck first. Every run kept its band code, and the band frequencies
moved by 0.06 MHz at most. The gain moved by -0.35 to +0.76 %, and every step with it, which is the
scatter between 8-period and 16-period readings and well inside a tenth of either row's margin.

osc_range (schematic), band transient points and the transient fine span. f_low_mhz, f_high_mhz,
vr_top_v, coarse_skew_ps, fine_span_coarse, fine_span_800_dc and the band codes were the same in
both decks.

| run | band transient points | CPU s | fine_span_800_transient | fine_span_800_difference |
|---|---|---|---|---|
| tt, -40 C | 12305, 10907 | 200.4, 152.4 | 1.86055, 1.86090 | 0.0047, 0.0044 |
| tt, 125 C | 11204, 9936 | 156.0, 146.0 | 1.92036, 1.91777 | 0.0087, 0.0113 |
| ss, -40 C | 11295, 10015 | 153.7, 113.7 | 2.07690, 2.07599 | 0.0003, 0.0012 |
| ss, 125 C | 10120, 8971 | 85.7, 70.0 | 1.95943, 1.95957 | 0.0205, 0.0204 |
| ff, -40 C | 13370, 11841 | 115.5, 106.9 | 1.81197, 1.81092 | 0.0051, 0.0062 |
| ff, 125 C | 11860, 10508 | 79.5, 69.6 | 1.86956, 1.87667 | 0.0100, 0.0029 |

The previous tt, -40 C run was made earlier than its pair, with a third simulation beside it for
its first 86 s. The differences
moved by 0.007 at most, inside the 0.02 by which the transient scatters between runs.

## Against the budget

With the times above, the 36 runs of osc_fine take about 25 CPU minutes (budget 54) and the 6 runs
of osc_range about 11 (budget 12). osc_fine stays near or under its 1.5 minutes a run. Its ff runs
at -40 C, where the mismatch samples also run, come closest at 61 to 92 s. osc_range stays over its
2 minutes a run at tt (146 and 152 s under load). Its band transient cannot lose much more without
moving the span check, and its operating points cost a quarter of the run. The next step is to
solve them as one DC sweep, so that each point can start from the one before.
