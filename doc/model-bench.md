# Model bench

benches/model_bench.py is bench `model`. It measures the oscillator core, the detector path and the
dividers on transistors at the corner, turns those measurements into the per-reference-cycle loop of
model/budget.py, and runs that loop for random jitter, jitter-transfer peaking and the drift ramp.
Cold start runs in the ngspice behavioural loop, with the detector and dividers timed from the
same run's transistors and the detector noise of the budget. Every figure the bench prints is a
model estimate and says so on the line above it.

## Runs

| run | contents | gives |
|---|---|---|
| `osc_sweep`, `osc_bands*` | bias, arrays and ring with their next stages on ck_dco, codes stepped in one transient as in the loop bench | osc.va fits at the codes that give N = 12, 16 and 18 (fine step, coarse step, preset), the code-step lag from the step of fine 0 to 63 |
| `kicks` | the same core at the N = 16 codes, 24 charge kicks of 10 fC on ring node n1, one every 8 periods, 50 time steps a period | impulse sensitivity, the cycle's bias points, vr, out_buf's edge |
| `stage_noise` | one ring stage, input, output and vr held at each of 16 bias points of the cycle | noise current of the stage over the cycle (.noise) |
| `array_noise` | bias and both arrays at the N = 16 codes, vr held at its running level | noise current into vr, vbp included (.noise), and the current of one fine code |
| `latency` | osc.va at the N = 12 codes driving ref_buf, pd, div_fb (free-running, align low) and div8 on transistors with the kit buffers, and beside them the path from dsp_ck to a code pin (kit clock buffer, the logic's clock-to-output delay of d_cosim, bridge, kit buffer), six reference cycles | least latency from a feedback edge to a code pin, the edges of ref_buf, pd and div_fb, the delays of div_fb, div8, the toggle, the decision and the retiming |
| `latency_behavioural` | the same six cycles with the cold start's XSPICE detector and dividers, built from those delays | the same least latency and delays, which must agree with the transistors' |
| `edge_ref_buf`, `edge_pd`, `edge_div_fb`, `edge_out_buf` | each block alone, its switching nodes held at the levels of one edge of the latency or kick run (.noise) | the time-error density of each block's timed edge |
| budget | model/budget.py, 2^16 reference cycles after 2^12 of warm-up, seed 1 | `rj_ps`, `peaking_db`, the drift excursions |
| `cold0` to `cold2` | behavioural loop from power-up in auto mode (osc.va over the whole coarse range, the dividers and detector of `latency_behavioural`, reference edges moved by the budget's detector noise, the RTL in d_cosim), stopped when LOCK rises | `lock_us` |

The lag is fitted on the N = 16 band with the loop bench's fit, and every band takes it. Where the
step from fine 0 to 63 gives no first-order lag to fit, or a lagged share outside -1 to 1, the bench
fails with NO LAG in its message, because a model without the lag would show less peaking than the
circuit.

The .noise decks use the default sparse solver, since KLU breaks .noise. With most nodes of a
dynamic block held, ngspice sometimes finds an edge deck's operating point only by true gmin
stepping or its transient op, and the bench passes over the warnings of the methods that failed
before it. Any other error still fails the run. The transient decks use
the loop decks' settings (trap, KLU, bypass off). The latency run starts from zero node voltages
(uic) and leaves out its first reference cycle, because at ff and -40 C neither gmin nor source
stepping finds its operating point and the run never starts.

## Oscillator noise

The impulse sensitivity comes from the kicks. The rising edges of ck_dco are fitted with a slow
quadratic trend, an offset for each of the eight phases of div8's load on ck_dco, and one step per
kick, leaving out the three periods after each kick while vr recovers. A step of the edges is a
phase shift, and the shift over the charge is the sensitivity in rad/C at the kick's phase in the
cycle. The kicks fall at evenly spread phases because each comes 8 + 1/24 periods after the one
before. The run takes 50 time steps a period, and Run time of the model bench gives the check
against 100.

The noise of the stage that drives n1 is taken from .noise with its input, output and vr held at
16 points of one quiet cycle of the same transient. The output is held by a voltage source, and a
1 ohm current-controlled source reads its current, so the onoise figure is the noise current in
A/rtHz. The level above 300 MHz is taken as white and the rest as flicker. For white noise the
phase density is 3 mean(h^2 S) / w^2 and for flicker 3 mean(h sqrt(S))^2 / w^2, with h the
sensitivity and S the stage's noise at each point. The factor 3 assumes the three stages alike.

Noise current into vr (arrays and bias, vbp included) moves the frequency by the measured gain in
MHz/uA, taken from the current of four fine codes and the fitted fine step. It is kept as one source
because the bias noise reaches vr through vbp low-pass filtered, so its white part is not flat.

The reference is the datasheet's crystal oscillator: -140 dBc/Hz at 10 kHz falling 20 dB a decade
to a floor of -155 dBc/Hz. ref_buf, pd, div_fb and out_buf add the noise of their own edges, each
from .noise with its switching nodes held at one edge of a transient (Random-jitter budget, Edge
noise of ref_buf, pd, div_fb and out_buf).

## Loop per reference cycle

budget.py steps the loop one reference cycle at a time and places every rising edge of dsp_ck
inside its cycle:

- The detector takes the sign of the feedback time error less the reference's.
- A decision loads the filter a latency later, on a dsp_ck edge: I moves by Ki e and the target
  becomes T = I + Kp e, held between 0 and 63 until the next decision.
- At every dsp_ck edge, decision or not, the first-order sigma-delta renders T into the fine code,
  floor(T + acc), and keeps the fraction in acc.
- Each band runs the final gear that the logic decodes in auto mode from the band's coarse code c:
  Kp = kp8 / 8 and Ki = kp8 / 1024 (Jitter-transfer peaking at N = 12 gives the table and its
  reason).
- The oscillator follows a code step by the fitted share at once and by the rest through the fitted
  first-order lag.
- The free-running oscillator's time error and the reference's are noise records synthesized from
  the densities above with fixed seeds. Every record is shifted to start at zero time error.
  Without that, the loop starts as far off as the random walk of the record's first sample, up to
  tens of nanoseconds, and its pull-in lands in the figures.

The latency is taken decision by decision. t toggles a fixed number of DCO periods after fb, and the
falling edge of dsp_ck that captures it comes every 8 periods. A decision therefore waits (a - n N)
mod 8 periods more than the least latency, so every load falls on one grid of dsp_ck edges. The
alignment a of div_fb against div8 is set by where align releases div_fb and differs from run to
run, and budget.py refuses a pattern whose loads are off the grid. The latency run times each
feedback edge to its toggle of t, the falling edge of dsp_ck that captures it and the rising edge
that loads the filter, and takes the wait out. What is left is the least latency as DCO periods plus
a fixed delay from dsp_ck to the code pin, so it can be scaled to N = 16 and 18. The bench runs
every distinct alignment for peaking and the slowest one for jitter and the drift ramp.

## Figures

| figure | meaning |
|---|---|
| `rj_ps` | rms of the output time error from 10 kHz to 25 MHz, N = 16, every source on, worst of the ideal code's fraction at .00, .25, .50 and .75 and the fitted one |
| `rj_<source>_ps` | the same with that source alone (quantization is in every run): ring thermal, ring flicker, bias and arrays, reference, ref_buf, pd, div_fb, out_buf |
| `quantization_noiseless_ps` | the same with no noise: the limit cycle and dither, never random jitter |
| `detector_rms_ps` | rms of the detector input with every source on |
| `peaking_n<N>_db`, `peaking_db` | largest transfer gain over the gain at 100 kHz, worst alignment, and the worst N |
| `transfer_low_n<N>_db` | transfer gain at 100 kHz |
| `kp_n<N>`, `ki_n<N>` | the final gear's Kp and Ki on that band, fine codes |
| `drift_first_<carry>_<side>_pp_ps`, `drift_learned_<carry>_<side>_pp_ps` | detector phase error, peak to peak, from 64 cycles before a coarse step to 2048 after, with the step error on the plus or minus side |
| `drift_lost_<carry>_<side>` | blocks of 512 decisions, outside a gear hold, whose sum of e is above 320 in magnitude (the logic's slip test) |
| `lock_us` | slowest cold start to LOCK |

Jitter transfer uses a tone at each of 16 frequencies from 100 kHz to 20 MHz, with an amplitude of a
tenth of the detector-input rms, added to the reference. Each tone run is compared with a run of
the same noise without it, and the gains of 16 noise records are averaged.
Peaking is only printed where the gain at 100 kHz is within 1 dB of unity at every N. A loop that
does not follow the reference there has collapsed its gain, and its transfer falls everywhere, so a
peaking figure from it would pass for the wrong reason.

The drift ramp moves the ideal code by one fine code every 1024 reference cycles, across a coarse
step whose true size is the carry bench's mean step plus or minus three of its sigmas, in units of
the fitted coarse step. The logic holds R_c at its reset value of 32 fine codes until it learns.
The ramp turns 4096 cycles after the first step and crosses the same carry back, so the second
step uses the R_c learned from the first. The first step gears Kp and Ki through (8, 2^-2),
(4, 2^-4), (2, 2^-5) and the final gear with the loss test held, as the RTL does. The whole-code
gears step by floor(I) + e Kp, with the step limited to the distance to the nearer end of the fine
range, and a coarse step restarts the target at floor(I). The ramp keeps the jitter band's kp8
across the carry.

The carry steps are typed in from a recorded run of the carry bench (osc_carry, 20 mismatch
samples a corner, given in the Oscillator design note under Carries):

| step, Ic | tt | ss | ff |
|---|---|---|---|
| 63 to 64, mean and sigma | 0.951, 0.040 | 0.962, 0.037 | 0.942, 0.043 |
| 127 to 128, mean and sigma | 0.922, 0.092 | 0.933, 0.084 | 0.911, 0.098 |

## Cold start

Each start case runs the behavioural loop from power-up with the logic in auto mode, BIAS_WAIT at
its reset value of 75 reference cycles, the acquisition pair Kp = 32 and Ki = 1, and kp_auto at 1,
so the final gear takes kp8 from the band that the search finds. osc.va takes the band fit with a
coarse curvature fitted to the coarse sweep, so that the band search sees the oscillator's whole
range. ngspice stops the run when LOCK rises, so a case costs its own lock time. A case without LOCK
by 30 us prints `COLD START FAILED` and no `lock_us`, and the row then fails as not measured.

The detector and dividers are XSPICE gates with the delays that the latency run measured at the
corner:

| block | modelled as | delay taken from the latency run |
|---|---|---|
| div_fb | counter of flip-flops and look-up tables on ck_dco, restarted by align | rising edge of ck_dco to fb |
| div8 | divide-by-8 on ck_dco | rising edge of ck_dco to each edge of dsp_ck |
| pd, decision | ref sampled at fb, passed to set or reset and the latch | fb to the rise of set or reset |
| pd, toggle | fb sampled on rising edges of ck_dco, t toggled on the edge where it is first seen | rising edge of ck_dco to each edge of t, and the count of DCO periods from the edge that launches fb |
| pd, retiming | q and t sampled on the falling edge of dsp_ck | falling edge of dsp_ck to each edge of bb_t |
| dsp_ck to the code pins | the logic's clock delayed ahead of d_cosim | rising edge of dsp_ck to the code probe |

q moves only when the decision changes, which it does not in the latency run's six cycles at one
code, so the decision is timed to the latch's input. The run `latency_behavioural` repeats the
latency run with these gates, and the bench fails unless the least latency agrees within 0.02 DCO
periods and 20 ps and every block delay within 5 ps. The code probe of the transistor run follows
dsp_ck through adc_bridge, which moves it by up to a time step, so that delay is a median over
loads that may spread by 40 ps.

The reference reaches the logic and the detector from a d_source table of edge times. A PWL
reference through adc_bridge reaches the digital side at the first time point after its crossing,
up to a time step (33 ps at N = 12) late, which would add a second noise of its own. Every
reference edge is moved by the detector noise that budget.py integrates: the free-running
oscillator's record less the record of the reference, ref_buf, pd and div_fb (div_fb with its
sign), drawn by Sources.records at the budget's full length with the case's seed and cut to the
start's 1502 edges. A late reference is an early feedback edge, so the detector sees what
budget.py's detector sees. The bench prints the rms of each record it applies and what the same
record gives at the detector of budget.py's locked loop on that band. The record is dominated by
the free-running oscillator's slow wander, tens to a thousand ps over the start, which the loop
tracks as it tracks an offset.

A second root module beside the logic (benches/cold_watch.sv) prints the time of any entry to
CAL_FAIL, and the bench logs it.

| case | N | reference phase | oscillator offset | noise seed |
|---|---|---|---|---|
| `cold0` | 16 | 0 | none | 1 |
| `cold1` | 16 | 10 ns | +3 MHz | 2 |
| `cold2` | 12 | 5 ns | -3 MHz | 3 |

`make cold-starts CORNER=...` runs 21 starts of the same deck at one corner (seven at each of N =
12, 16 and 18, offsets from -15 to +15 MHz, seven reference phases, a seed each), three at a time,
and writes their lock times to doc/cold-starts-CORNER.md.

## Results

Bench model (`signoff sim signoff/annlock.toml model --corner CORNER`), every block a schematic with
junction areas and estimated wire loads, model estimates throughout. Each cell gives the run with
the sigma-delta loop and, in parentheses, the release's own run of the bench at that corner. The new
runs were made twice in scratch copies, first with the slip test on 64 decisions and then on blocks
of 512, and every figure but `drift_lost_` came out the same in both.

| figure | tt | ss | ff |
|---|---|---|---|
| `rj_ps` (row jitter, judged at ss) | 5.954 (4.998) ps | 7.942 (6.295) ps | 5.752 (5.407) ps |
| `detector_rms_ps` | 5.81 (5.10) ps | 7.73 (6.14) ps | 5.60 (5.38) ps |
| `rj_ring_thermal_ps`, `rj_ring_flicker_ps` | 2.025, 1.511 (3.982, 3.721) ps | 2.646, 1.439 (3.708, 2.773) ps | 2.115, 1.608 (4.976, 4.664) ps |
| `rj_bias_arrays_ps`, `rj_reference_ps` | 4.905, 1.423 (4.575, 3.777) ps | 5.383, 1.450 (4.863, 2.834) ps | 4.768, 1.643 (4.953, 4.659) ps |
| `rj_ref_buf_ps`, `rj_pd_ps` | 1.597, 1.255 (3.818, 3.701) ps | 1.522, 1.415 (3.008, 2.754) ps | 1.734, 1.638 (4.751, 4.628) ps |
| `rj_div_fb_ps`, `rj_out_buf_ps` | 1.260, 1.231 (3.730, 3.630) ps | 1.419, 1.428 (2.762, 2.745) ps | 1.643, 1.618 (4.629, 4.626) ps |
| `quantization_noiseless_ps` | 1.231 (3.631) ps | 1.427 (2.745) ps | 1.618 (4.626) ps |
| `kp_n12`, `kp_n16`, `kp_n18` (Ki is Kp / 128) | 0.375, 0.625, 0.75 (1, 1, 1) | 0.5, 0.75, 0.875 (1, 1, 1) | 0.25, 0.5, 0.5 (1, 1, 1) |
| `transfer_low_n12_db`, `_n16_`, `_n18_` | 0.17, 0.08, 0.17 (-0.19, -0.10, 0.11) dB | 0.17, 0.12, 0.27 (-0.04, 0.10, 0.26) dB | 0.33, 0.14, 0.26 (0.23, 0.05, -0.12) dB |
| `peaking_n12_db`, `_n16_`, `_n18_` | 0.322, 0.236, 0.124 (5.602, 2.113, 0.816) dB | 0.093, 0.179, 0.117 (2.707, 0.536, 0.072) dB | 0.003, 0.252, 0.000 (5.749, 4.140, 1.836) dB |
| `peaking_db` (row peaking) | 0.322 (5.602) dB | 0.179 (2.707) dB | 0.252 (5.749) dB |
| `drift_first_` and `drift_learned_63_64_plus_pp_ps` | 79.4, 50.6 (75.9, 34.9) ps | 68.4, 77.3 (55.4, 37.3) ps | 97.2, 36.8 (95.2, 35.6) ps |
| the same, `63_64_minus` | 83.5, 72.2 (92.3, 43.0) ps | 76.8, 65.6 (81.5, 61.1) ps | 103.8, 38.0 (110.5, 32.4) ps |
| the same, `127_128_plus` | 87.6, 56.7 (100.5, 39.9) ps | 66.3, 46.8 (60.7, 46.0) ps | 127.8, 55.9 (114.9, 35.6) ps |
| the same, `127_128_minus` | 152.4, 52.9 (137.1, 39.9) ps | 183.3, 80.0 (195.1, 40.8) ps | 175.7, 62.0 (114.9, 35.1) ps |
| `drift_lost_` 63_64 plus, minus, 127_128 plus, minus, blocks of 512 | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 |
| the same with the slip test on 64 decisions, decisions | 2211, 1910, 2798, 2087 (282, 260, 480, 379) | 3052, 2932, 3542, 2855 (1410, 970, 1221, 927) | 3938, 2917, 4093, 3286 (105, 118, 186, 168) |
| `lock_us` (row cold_start) | 18.55 (16.63) us | 17.43 (18.07) us | 16.28 (15.00) us |
| least latency | 6.18 periods + 0.416 ns | 6.22 periods + 0.470 ns | 6.16 periods + 0.384 ns |
| lag of the fine 0 to 63 step | 2 % with 14.4 ns | 11 % with 5.9 ns | 2 % with 50 ns (the fit's bound) |
| wall time, first and second run | 16.8, 16.1 min | 16.4, 14.2 min | 18.8, 18.3 min |

Peaking is met at every corner and N, and random jitter rises by 0.3 to 1.7 ps, most at ss, where the
smaller step tracks less of the bias and array noise (Random-jitter budget). The noiseless run
falls at every corner because the bang-bang limit cycle is now a fraction of a code.

No drift ramp loses lock with the slip test on blocks of 512 decisions. With the earlier test on 64
decisions every ramp lost it thousands of times, and so did a steady loop (Slip test with Kp below
one code). The excursions are draws from one noise record each and move by tens of ps between
draws, so a learned step can show a larger excursion than a first one (63 to 64 plus at ss).

The cold starts of the first run used the logic as it stood when the run was copied, and those of
the second run a later copy of it. Both gave the same lock times. The slowest start is the same case
as in the release at every corner (N = 12 at tt and ss, N = 16 with the 10 ns phase at ff), and it
is 1.9 us slower at tt and 1.3 us at ff, and 0.6 us faster at ss.

The `lock_us` figures above come from the cold-start deck with fixed delays and no noise. With the
corner's own delays and noise, `lock_us` is 18.73 us at ss and 15.60 us at ff, and at tt the N = 12
start misses LOCK, so the row is not measured there (Cold start from the corner's own blocks). The runs at
ss -40 C and ff 125 C 1.71 V are in Model bench at ss -40 C and ff 125 C 1.71 V.

The wall times are on the shared machine with the three corners at once and 5 to 8 other
simulations beside them.

## Not done

- The bench runs over its 15-minute budget on the shared machine, 14.2 to 18.8 min a corner with
  three corners at once (Run time of the model bench).
- The drift ramp moves I by R_c as a fraction of a code and keeps one kp8 across the carry. The
  logic rounds the move to whole codes and decodes kp8 again from the new coarse code.
- The slip test's blocks of 512 decisions run from the start of the model's run. Where the logic
  starts its blocks is not modelled.
- The edge noise of ref_buf, pd, div_fb and out_buf is a first-order estimate from held nodes
  (Random-jitter budget). It has not been checked against a transient with seeded noise sources.
- div8 and the logic's own timing are not in the figure. Neither times a decision: div8 only
  chooses the dsp_ck edge that captures it.
- The osc.va of the cold start is smooth over the coarse code, so a non-monotonic coarse step
  would not show in `lock_us`.
- The cold start's delays are measured at N = 12 and one code. The decision is timed to the latch's
  input with the large overdrive of the latency run, while near lock the sense amplifier resolves
  more slowly. It stays well ahead of the capturing edge either way.
- With the corner's delays and noise, `cold2` (N = 12) misses LOCK at tt because the final gear
  inherits I more than a code off and TRACK expires first (Cold start from the corner's own
  blocks).
