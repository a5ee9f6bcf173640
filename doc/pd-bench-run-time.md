# pd bench run time

A mismatch sample of the pd bench runs the alignment and the eight search runs, 6.8 ns each with
one fb edge. A nominal run adds the power run and the two slot runs of about 200 ns (550 and
1550 MHz), which take more than half of it. In the search runs the 5 ps step sets almost every
time point (1440 points a run). In the slot runs the 50 ps step sets most points at 550 MHz (6345
points) and the edges set them at 1550 MHz (9423 points), at tt.

## Change

The slot runs now end once the logic has read the decision of fb edge 8, 19.5 + 8N DCO periods
(was 19.5 + 9N). With an odd N, fb edges 0 to 7 fall in the eight slots of dsp_ck and edge 8 in
the slot of edge 0, so edges 1 to 8 give every slot its setup and hold, and edge 9 only repeated
the slot and the skew sign of edge 1. Nine edges are judged, which is what block_post.py asks for.
The slot runs lost 9 to 10 % of their points (tt: 6345 to 5756 at 550 MHz, 9423 to 8445 at
1550 MHz).

## Attempts not kept

| change | result |
|---|---|
| search step 20 ps | a tt sample 36.7 s to 17.0 s; offset_signed_ps of tt sample 2 -2.304 to -0.820 ps |
| search step 10 ps | a tt sample 36.7 s to 23.7 s; offset_signed_ps of ff sample 2 -4.109 to -5.117 ps |
| slot step 100 ps | toggle_setup_ps_f550 295.9 to 326.6 ps, toggle_setup_ps_f1550 302.0 to 281.1 ps (tt) |

At ff sample 2 a search step of 2.5 ps gave -4.116 ps, within 0.01 ps of the 5 ps step, so the
1.0 ps of the 10 ps step is solver error and not the scatter of the figure. The search keeps 5 ps
and the slot runs keep 50 ps. Times of the search attempts are ngspice alone on a copy of the run's
deck (tt sample 1).

## Before and after

pd bench, schematic, `signoff sim signoff/annlock.toml pd --corner C --samples 2 -j 1`, the previous
deck in one copy of the tree and the present one in another, run at the same time. These slot
figures were read while the present deck still had the 10 ps search step, which the slot runs do
not depend on.

| figure | tt | ss | ff |
|---|---|---|---|
| toggle_setup_ps_f550 | 295.9, 295.9 | 378.9, 378.9 | 243.1, 243.1 |
| toggle_hold_ps_f550 | 1522.8, 1522.8 | 1456.9, 1456.9 | 1586.5, 1586.5 |
| toggle_setup_ps_f1550 | 302.0, 302.0 | 375.3, 375.3 | 234.6, 234.6 |
| toggle_hold_ps_f1550 | 357.9, 357.9 | 285.5, 285.5 | 411.6, 411.6 |
| decisions_wrong, toggles_missed | 0, 0 | 0, 0 | 0, 0 |

Each cell gives the previous deck first. power_uw and the input capacitances were the same to the
last digit printed. A run of the present deck at tt with two samples gave the offsets of the
previous deck exactly (offset_signed_ps -1.841, and -2.138 and -2.304 for the samples). It took
132.9 s of CPU for the nominal run and both samples, against 135.3 s for the previous deck run
beside it, so under that load the expected saving of about 7 s a nominal run is hardly seen.

The nominal runs stay over the 0.75 minutes a run of the budget, and the samples stay under it
(31 to 37 s at tt). The 33 runs of a CI pass take about 21 CPU minutes against 25.
