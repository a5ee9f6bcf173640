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
| `kicks` | the same core at the N = 16 codes, 24 charge kicks of 10 fC on ring node n1, one every 8 periods | impulse sensitivity, the cycle's bias points, vr |
| `stage_noise` | one ring stage, input, output and vr held at each of 16 bias points of the cycle | noise current of the stage over the cycle (.noise) |
| `array_noise` | bias and both arrays at the N = 16 codes, vr held at its running level | noise current into vr, vbp included (.noise), and the current of one fine code |
| `latency` | osc.va at the N = 12 codes driving ref_buf, pd, div_fb (free-running, align low) and div8 on transistors with the kit buffers, and beside them the path from dsp_ck to a code pin (kit clock buffer, the logic's clock-to-output delay of d_cosim, bridge, kit buffer) | least latency from a feedback edge to a code pin |
| budget | model/budget.py, 2^16 reference cycles after 2^12 of warm-up, seed 1 | `rj_ps`, `peaking_db`, the drift excursions |
| `cold0` to `cold2` | behavioural loop from power-up in auto mode (osc.va over the whole coarse range, behavioural dividers and detector, the RTL in d_cosim), stopped when LOCK rises | `lock_us` |

The lag is fitted on the N = 16 band with the loop bench's fit, and every band takes it. Where the
step from fine 0 to 63 gives no first-order lag to fit, the model runs without one and the bench
prints NO LAG on its own line.

The .noise decks use the default sparse solver, since KLU breaks .noise. The transient decks use
the loop decks' settings (trap, KLU, bypass off). The latency run starts from zero node voltages
(uic) and leaves out its first reference cycle, because at ff and -40 C neither gmin nor source
stepping finds its operating point and the run never starts.

## Oscillator noise

The impulse sensitivity comes from the kicks. The rising edges of ck_dco are fitted with a slow
quadratic trend, an offset for each of the eight phases of div8's load on ck_dco, and one step per
kick, leaving out the three periods after each kick while vr recovers. A step of the edges is a
phase shift, and the shift over the charge is the sensitivity in rad/C at the kick's phase in the
cycle. The kicks fall at evenly spread phases because each comes
8 + k/24 periods after the one before.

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
to a floor of -155 dBc/Hz. ref_buf and pd are not in the figure yet (see below).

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
| `rj_<source>_ps` | the same with that source alone (quantization is in every run) |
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
junction areas and estimated wire loads, model estimates throughout.

| figure | tt | ss | ff |
|---|---|---|---|
| `rj_ps` (row jitter, judged at ss) | 2367 ps | 3891 ps | 2695 ps |
| `rj_bias_arrays_ps` | 2383 ps | 2860 ps | 2682 ps |
| `rj_ring_thermal_ps`, `rj_ring_flicker_ps` | 3.0, 2.6 ps | 3.2, 2.2 ps | 4.2, 3.9 ps |
| `quantization_noiseless_ps` | 2.6 ps | 2.4 ps | 4.1 ps |
| `transfer_low_n12_db`, `_n16_`, `_n18_` | -8.5, -19.4, -21.9 dB | -11.9, -22.7, -26.8 dB | -5.3, -12.8, -17.6 dB |
| `peaking_db` (row peaking) | not judged | not judged | not judged |
| `lock_us` (row cold_start) | 14.43 us | 15.26 us | 14.01 us |
| cold-start cases (cold0, cold1, cold2) | 14.43, 13.80, 14.07 us | 15.25, 15.26, 14.25 us | 13.69, 13.72, 14.01 us |
| least latency | 6.18 periods + 0.41 ns | 6.22 periods + 0.46 ns | 6.16 periods + 0.39 ns |
| lag of the fine 0 to 63 step | none fitted | 2.5 % with 50 ns | none fitted |
| wall time, CPU time of the run | 16.2 min, 16.1 min | 16.0 min, 15.6 min | 14.8 min, 14.7 min |

Every drift ramp ran with the bias noise on and lost lock, so its excursions (`drift_*`) are the
wander of a loop that does not hold, not the cost of a coarse step. The three runs above took the
carry bench's limit (sigma 0.10 Ic) for the step error, before the recorded carry run was typed in.

The three runs take 46.4 CPU minutes against the plan's 45 (15 a corner), mostly in the oscillator
runs, whose ck_dco now carries its next stages. The machine was shared with other benches while
they ran.

## Not done

- ref_buf and pd are not in the jitter figure, since no estimate from their device noise has
  been run.
- The dividers' noise is not in the figure.
- The osc.va of the cold start is smooth over the coarse code, so a non-monotonic coarse step
  would not show in `lock_us`.
