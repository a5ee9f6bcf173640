# Model bench

benches/model_bench.py is bench `model`. It measures the oscillator core, the detector path and the
dividers on transistors at the corner, turns those measurements into the per-reference-cycle loop of
model/budget.py, and runs that loop for random jitter, jitter-transfer peaking and the drift ramp.
Cold start runs in the ngspice behavioural loop. Every figure the bench prints is a model estimate
and says so on the line above it.

## Runs

| run | contents | gives |
|---|---|---|
| `osc_sweep`, `osc_bands*` | bias, arrays and ring with their next stages on ck_dco, codes stepped in one transient as in the loop bench | osc.va fits at the codes that give N = 12, 16 and 18 (fine step, coarse step, preset), the code-step lag from the step of fine 0 to 63 |
| `kicks` | the same core at the N = 16 codes, 24 charge kicks of 10 fC on ring node n1, one every 8 periods, 50 time steps a period | impulse sensitivity, the cycle's bias points, vr, out_buf's edge |
| `stage_noise` | one ring stage, input, output and vr held at each of 16 bias points of the cycle | noise current of the stage over the cycle (.noise) |
| `array_noise` | bias and both arrays at the N = 16 codes, vr held at its running level | noise current into vr, vbp included (.noise), and the current of one fine code |
| `latency` | osc.va at the N = 12 codes driving ref_buf, pd, div_fb (free-running, align low) and div8 on transistors with the kit buffers, and beside them the path from dsp_ck to a code pin (kit clock buffer, the logic's clock-to-output delay of d_cosim, bridge, kit buffer), six reference cycles | least latency from a feedback edge to a code pin, the edges of ref_buf, pd and div_fb |
| `edge_ref_buf`, `edge_pd`, `edge_div_fb`, `edge_out_buf` | each block alone, its switching nodes held at the levels of one edge of the latency or kick run (.noise) | the time-error density of each block's timed edge |
| budget | model/budget.py, 2^16 reference cycles after 2^12 of warm-up, seed 1 | `rj_ps`, `peaking_db`, the drift excursions |
| `cold0` to `cold2` | behavioural loop from power-up in auto mode (osc.va over the whole coarse range, behavioural dividers and detector, the RTL in d_cosim), stopped when LOCK rises | `lock_us` |

The lag is fitted on the N = 16 band with the loop bench's fit, and every band takes it. Where the
step from fine 0 to 63 gives no first-order lag to fit, the model runs without one and the bench
prints NO LAG on its own line.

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

budget.py steps the loop one reference cycle at a time and places each code change inside its
cycle:

- The detector takes the sign of the feedback time error less the reference's.
- A decision loads the filter a latency later: I moves by Ki e and the code becomes floor(I) + Kp e,
  an integer, held between 0 and 63.
- The oscillator follows a code step by the fitted share at once and by the rest through the fitted
  first-order lag.
- The free-running oscillator's time error and the reference's are noise records synthesized from
  the densities above with fixed seeds. Every record is shifted to start at zero time error.
  Without that, the loop starts as far off as the random walk of the record's first sample, up to
  tens of nanoseconds, and its pull-in lands in the figures.

The latency is taken decision by decision. t toggles a fixed number of DCO periods after fb, and
the falling edge of dsp_ck that captures it comes every 8 periods. A decision therefore waits (a + n N) mod 8 periods more than the least latency, where
the alignment a of div_fb against div8 is set by where align releases div_fb and differs from run
to run. The latency run times each feedback edge to its toggle of t, the falling edge of dsp_ck
that captures it and the rising edge that loads the filter, and takes the wait out. What is left
is the least latency as DCO periods plus a fixed delay from dsp_ck to the code pin, so it can be
scaled to N = 16 and 18. The bench runs every distinct alignment for peaking and the slowest one
for jitter and the drift ramp.

## Figures

| figure | meaning |
|---|---|
| `rj_ps` | rms of the output time error from 10 kHz to 25 MHz, N = 16, every source on, worst of the ideal code's fraction at .00, .25, .50 and .75 and the fitted one |
| `rj_<source>_ps` | the same with that source alone (quantization is in every run): ring thermal, ring flicker, bias and arrays, reference, ref_buf, pd, div_fb, out_buf |
| `quantization_noiseless_ps` | the same with no noise: the limit cycle and dither, never random jitter |
| `detector_rms_ps` | rms of the detector input with every source on |
| `peaking_n<N>_db`, `peaking_db` | largest transfer gain over the gain at 100 kHz, worst alignment, and the worst N |
| `transfer_low_n<N>_db` | transfer gain at 100 kHz |
| `drift_first_<carry>_<side>_pp_ps`, `drift_learned_<carry>_<side>_pp_ps` | detector phase error, peak to peak, from 64 cycles before a coarse step to 2048 after, with the step error on the plus or minus side |
| `drift_lost_<carry>_<side>` | decisions outside a gear hold with the sum of e over 64 above 48 |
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
(4, 2^-4), (2, 2^-5) and (1, 2^-7) with the loss test held, as the RTL does.

The carry steps are typed in from a recorded run of the carry bench (osc_carry, 20 mismatch
samples a corner, given in the Oscillator design note under Carries):

| step, Ic | tt | ss | ff |
|---|---|---|---|
| 63 to 64, mean and sigma | 0.951, 0.040 | 0.962, 0.037 | 0.942, 0.043 |
| 127 to 128, mean and sigma | 0.922, 0.092 | 0.933, 0.084 | 0.911, 0.098 |

## Cold start

Each start case runs the behavioural loop from power-up with the logic in auto mode, BIAS_WAIT at
its reset value of 75 reference cycles, the acquisition pair Kp = 32 and Ki = 1 and the tracking pair
Kp = 1 and Ki = 2^-7. osc.va takes the band fit with a coarse curvature fitted to the coarse sweep,
so that the band search sees the oscillator's whole range. ngspice stops the run when LOCK rises,
so a case costs its own lock time. A case without LOCK by 30 us prints `COLD START FAILED` and no
`lock_us`, and the row then fails as not measured.

| case | N | reference phase | oscillator offset |
|---|---|---|---|
| `cold0` | 16 | 0 | none |
| `cold1` | 16 | 10 ns | +3 MHz |
| `cold2` | 12 | 5 ns | -3 MHz |

## Results

Bench model (`signoff sim signoff/annlock.toml model --corner CORNER`), every block a schematic with
junction areas and estimated wire loads, model estimates throughout. The release columns are the
bench before the edge noise and the run-time changes, the others this bench, both on the same
netlists and loop.py in scratch copies (loop.py before its wires between blocks). The cold starts of
this bench run the same decks as the release's, so they give the same lock times.

| figure | ss, release | ss | ff, release | ff |
|---|---|---|---|---|
| `rj_ps` (row jitter, judged at ss) | 6.130 ps | 6.149 ps | 5.392 ps | 5.481 ps |
| `detector_rms_ps` | 5.86 ps | 6.01 ps | 5.29 ps | 5.41 ps |
| `rj_ring_thermal_ps`, `rj_ring_flicker_ps` | 3.529, 2.609 ps | 3.497, 2.619 ps | 4.800, 4.640 ps | 4.838, 4.631 ps |
| `rj_bias_arrays_ps`, `rj_reference_ps` | 4.592, 2.866 ps | 4.588, 2.866 ps | 5.198, 4.880 ps | 5.200, 4.880 ps |
| `rj_ref_buf_ps`, `rj_pd_ps` | none | 2.961, 2.771 ps | none | 4.874, 4.905 ps |
| `rj_div_fb_ps`, `rj_out_buf_ps` | none | 2.783, 2.741 ps | none | 4.900, 4.897 ps |
| `quantization_noiseless_ps` | 2.741 ps | 2.741 ps | 4.897 ps | 4.897 ps |
| `transfer_low_n12_db`, `_n16_`, `_n18_` | 0.07, 0.08, 0.04 dB | 0.16, -0.12, 0.19 dB | 0.01, 0.24, 0.05 dB | -0.06, 0.03, 0.07 dB |
| `peaking_n12_db`, `_n16_`, `_n18_` | 2.604, 0.442, 0.287 dB | 2.551, 0.732, 0.234 dB | 5.996, 3.780, 1.988 dB | 5.802, 3.904, 1.817 dB |
| `peaking_db` (row peaking) | 2.604 dB | 2.551 dB | 5.996 dB | 5.802 dB |
| `drift_first_` and `drift_learned_63_64_plus_pp_ps` | 59.4, 45.7 ps | 56.7, 39.4 ps | 94.2, 32.2 ps | 109.7, 37.4 ps |
| the same, `63_64_minus` | 68.9, 42.3 ps | 71.6, 39.8 ps | 100.2, 36.1 ps | 114.1, 31.3 ps |
| the same, `127_128_plus` | 58.4, 51.1 ps | 60.3, 61.4 ps | 120.7, 31.9 ps | 109.5, 31.8 ps |
| the same, `127_128_minus` | 190.3, 54.9 ps | 141.0, 57.3 ps | 188.1, 32.4 ps | 174.5, 39.1 ps |
| `drift_lost_` 63_64 plus, minus, 127_128 plus, minus | 1270, 1010, 856, 862 | 1213, 995, 1159, 840 | 102, 147, 95, 131 | 116, 145, 103, 143 |
| `lock_us` (row cold_start) | 14.62 us | 14.62 us | 16.57 us | 16.57 us (17.85 us with the 2 ps bound) |
| least latency | 6.22 periods + 0.458 ns | the same | 6.15 periods + 0.391 ns | the same |
| lag of the fine 0 to 63 step | 4 % with 14.4 ns | the same | 8 % with 5.8 ns | the same |
| wall time of the run | 22.0 min | 15.1 min | 25.6 min | 20.4 min |

Every figure that the loop gives is a draw from its noise records. The release's ss densities run
with seeds 1 to 4 gave `rj_ps` from 5.70 to 6.13 ps, `peaking_n12_db` from 2.60 to 2.87 dB,
`peaking_n16_db` from 0.44 to 0.70 dB and `peaking_n18_db` from 0.20 to 0.34 dB, and every
change above lies within that spread or the new sources' own share. Every drift ramp still loses
lock, so its excursions are the wander of a loop that does not hold, and they move by tens of ps
from one draw to the next.

The wall times are on the shared machine with 8 to 9 processes on its 8 cores. The two runs of
this bench bounded osc.va's step in the cold starts to 2 ps, which moved lock times at ff and was
then dropped, so their cold starts gave other lock times and took about 1 minute less than the
bench now does (Run time of the model bench). The cold starts now run the release's decks.

## Not done

- The bench runs over its 15-minute budget on the shared machine, 16.7 min at ss and about 21 min
  at ff (Run time of the model bench).
- The edge noise of ref_buf, pd, div_fb and out_buf is a first-order estimate from held nodes
  (Random-jitter budget). It has not been checked against a transient with seeded noise sources.
- div8 and the logic's own timing are not in the figure. Neither times a decision: div8 only
  chooses the dsp_ck edge that captures it.
- The osc.va of the cold start is smooth over the coarse code, so a non-monotonic coarse step
  would not show in `lock_us`.
