# Corner crossings of the block benches

The three corners of CI pair slow devices with low supply and heat, and fast devices with high
supply and cold. The specification's ranges also allow the crossings below, so we ran the bench
of every block once at each of them, outside CI and on the schematics with junction areas and
estimated wire.

| crossing | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | typical |
| ff_hot_low | ff | 1.71 V | 125 C | typical |
| ss_rc_low | ss | 1.71 V | 125 C | low |
| ff_rc_high | ff | 1.89 V | -40 C | high |

The configuration was a scratch copy of signoff/annlock.toml, kept outside signoff/ so that CI
does not run it, with these four corners in place of tt, ss and ff, the block benches and their
rows (no mismatch samples, no temperature sweep). Each bench ran with
`signoff sim CONFIG BENCH --corner C --samples 0 -j 1`.

## Results

| figure (row, limit) | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| pd offset_ps (detector_offset, 20 max) | 1.85 | 1.49 | 1.61 | 2.17 |
| pd decisions_wrong (pd_decisions, 0 max) | 0 | 0 | 0 | 0 |
| pd toggle_margin_ps (pd_toggle_margin, 150 min) | 235 | 276 | 286 | 235 |
| div8 count_errors (div8_count, 0 max) | 0 | 0 | 0 | 0 |
| div8 duty_min_pct | 47.0 | 48.5 | 47.9 | 48.3 |
| div_fb count_errors, align_error (0 max) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| ref_buf skew_ps (ref_skew, 5 max) | 1.73 | 1.54 | 1.61 | 1.72 |
| ref_buf edge_ps (ref_edge, 60 max) | 47.4 | 41.5 | 48.0 | 33.1 |
| out_buf duty_pct (duty_cycle, 45 to 55) | 46.3 | 49.9 | 49.6 | 48.2 |
| out_buf edge900_ps (out_edge, 150 max) | 102.6 | 87.7 | 101.0 | 66.3 |
| bias settle_en_us (bias_settle, 1.5 max) | 0.497 | 0.523 | 0.612 | 0.288 |
| bias_start settle_supply_us (bias_start_settle, 1.5 max) | 0.538 | 0.525 | 0.612 | 0.318 |
| bias vbp_v | 0.2946 | 0.4927 | 0.4492 | 0.4919 |
| bias bias_power_mw | 1.50 | 1.78 | 2.09 | 1.53 |

| bench, CPU seconds | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| pd | 86.47 | 78.99 | 88.90 | 107.37 |
| div8 | 34.82 | 35.95 | 29.65 | 35.16 |
| div_fb | 57.36 | 54.47 | 50.85 | 160.81 |
| ref_buf | 16.47 | 17.56 | 20.37 | 19.87 |
| out_buf | 1.86 | 1.51 | 1.65 | 1.77 |
| bias | 63.1 | 61.0 | 64.8 | 88.3 |
| bias_start | 33.1 | 32.4 | 35.7 | 53.4 |

Every row was met at every crossing, so no block needed a change and no case was added to CI.

The bias rows come from a later run on the present bias, with the RC filter on the gate of xm5 and
its one-shot bypass, and with the supply ramp in its own bench (bias_start). It ran with
`signoff sim CROSSINGS.toml bias --corner C --samples 0 -j 1` and the same for bias_start, one
crossing at a time, and its CPU times are the user time of each command. The first run, on the
bias before the filter, read settle_en_us of 0.376, 0.428, 0.473 and 0.245 us and the same vbp
within 1 mV, so the present bias settles 0.04 to 0.14 us later at these crossings. ss_rc_low
settles slowest, 0.612 us after en and after the supply ramp alike, 0.9 us inside the limit.

## Notes

- pd, div8, div_fb, ref_buf and out_buf hold no kit resistor or capacitor, so ss_rc_low and
  ff_rc_high give the figures of ss and ff for them. Only the bias and, through vbp, the arrays
  see the passive corner.
- The least toggle margin of pd, 235 ps at ss_cold and ff_rc_high, is the hold at 1550 MHz
  (a DCO period less the setup). At ss and -40 C the oscillator reaches only 1108 MHz, where
  that hold would be about 480 ps.
- The out_buf duty at ss_cold, 46.3 %, is the closest figure to its limit among the crossings.
  It follows the duty of its ck_dco stand-in (45.2 %), which is the kit inverter's at that
  crossing.
- vbp is 0.295 V at ss_cold against 0.45 to 0.50 V at the other crossings, since the array
  devices need more gate drive when cold at ss. The headroom of the arrays at that point is a
  row of the oscillator bench (osc_vr_top at -40 C), not of these runs.
- div_fb and the bias took more than the minute that their CI budget allows at ff and -40 C
  (160 and 154 CPU seconds at ff_rc_high, and 139 and 137 at ff). For div_fb the two
  300 MHz cases take about 60 % of it, and the cause is not known yet. Going to source stepping
  at once for the operating point saved no time and gave another starting state. The Feedback
  divider at the top frequency note has what was done about it since.
- div_fb restarts one cycle late after align at ss and 1550 MHz (N = 12 and 18 gave 13 and 19
  cycles in two runs of an earlier revision of the divider bench, and 13, 16 and 19 at 1600 MHz
  in the present one). That frequency lies above the 1108 MHz that ss reaches, so div_fb's top
  case is 1500 MHz, and ff, which reaches 1530 MHz at -40 C, has its own bench at 1600 MHz
  (div_fb_top). div8 and pd run at 1550 MHz at every corner.
