# annlock

annlock is a bang-bang digital PLL for SKY130, delivered as hard IP. It multiplies a 50 MHz
reference by an integer N of 12 to 18 and drives a PHY clock spine (1 pF) at 600 to 900 MHz,
800 MHz nominal at N = 16, from 1.8 V (1.71 to 1.89 V) over -40 to 125 °C. The loop filter runs at
DCO/8 and looks ahead: on every filter cycle it forms the next oscillator code for both detector
decisions and selects one when the decision arrives, so the code moves one filter cycle after the
detector resolves. The proportional step is one fine code.

Every analog block is a hand-written SPICE subcircuit on the kit's devices. The logic is
SystemVerilog: the look-ahead filter, a sequencer that calibrates the band from power-up (band
search against the reference, acquisition gears, lock detection, drift tracking across coarse
bands), both clock watchdogs and a register port. The closed loop runs in ngspice with the logic
in co-simulation.

```
REF_IN -> ref_buf --ref, ref_b--> pd (SAFF, SR latch, toggle, retiming) --bb_d, bb_t--> logic
             |                     ^ fb, ck_dco, dsp_ck                                      |
             +--ref_ck---------------------------------------------------------------------> |
bias --vbp--> osc_coarse (8 b) --+                                                           |
              osc_fine (6 b) ----+--vr--> osc_ring (3 stages + restorer) --ck_dco--+         |
                   ^ coarse[7:0], fine_t[14:0], fine_b[1:0] <--------------------- | ------- |
                                                  div_fb (4 x 2/3, retimed) <------+--fb--> pd
                                                  div8 (TSPC) <--------------------+--dsp_ck-->
                                                  out_buf (tapered) <--------------+--> CLK_OUT (1 pF)
                            div_fb p[3:0], ext, align <-- logic --> LOCK, register port
```

## Results

Figures are on the schematics with junction areas and estimated wire loads, since no block is
drawn yet. The model rows are model estimates. Each names the bench and the corner or temperature
where it is worst, and the run that made it:

- CI a191359: the clean-clone CI run of commit a191359, whose oscillator arrays and oscillator
  benches are those of this release.
- CI e0b5b25: the clean-clone CI run of commit e0b5b25, which held array drivers that this release
  does not keep (see Run time). Its benches of the detector, dividers, bias, buffers, logic and
  flow do not hold the arrays, and their figures stand for this release.
- release: `signoff sim` of this release (commit 1271f47) in a scratch copy, for the benches whose
  code or netlists changed since CI a191359 and that hold the arrays.

Rows that name no run are from CI a191359, and CI e0b5b25 gave the same figures for those of them
that do not hold the arrays. Rows marked pending stand in signoff/pending with their reason.

| row | limit | figure | run | status |
|---|---|---|---|---|
| lock_typical | 50 ps pp max | 13.14 ps | loop, settling run, tt, release | met |
| lock_corners | 50 ps pp max | 19.48 ps | loop, settling run, ff (tt 13.14, ss 7.91), release | met |
| model_agreement | 20 % max | 10.83 % | loop, phase recovered over ten cycles, ff (tt 5.52, ss 0.92), release | met |
| power_analog | 22 mW max | 10.21 mW | loop, transistor run, tt, release | met |
| goal power_mw | 22 mW max | 18.41 mW | power_analog plus power_logic | met |
| jitter | 15 ps rms max | 6.30 ps | model, ss, release | met |
| jitter_stretch | 12 ps rms max | 6.30 ps | model, ss, release | met |
| peaking | 1 dB max | 5.75 dB | model, N = 12, ff (tt 5.60, ss 2.71), release | pending |
| cold_start | 25 us max | 18.07 us | model, slowest of three starts, ss (tt 16.63, ff 15.00), release | met |
| osc_low | 600 MHz max | 483.4 MHz | osc_range, ff, -40 °C | met |
| osc_high | 900 MHz min | 1036.6 MHz | osc_range, ss, 125 °C | met |
| fine_span | 1.5 coarse steps min | 1.817 | osc_range, ff, -40 °C | met |
| fine_step | 0.25 MHz max | 0.140 MHz | osc_fine, ff, -40 °C | met |
| fine_step_mismatch | 0.25 MHz max, 10 samples | 0.145 MHz | osc_fine, ff sample 5 | met |
| fine_monotonic | 0 MHz min, 10 samples | 0.077 MHz | osc_fine, ss sample 9 | met |
| detector_offset | 20 ps max, 10 samples | 5.92 ps | pd, ss sample 8 | met |
| duty_cycle | 45 to 55 % | 48.2 to 49.6 % | out_buf, ff and ss | met |
| logic_bench, logic_cases, logic_reset | 0 failed, 6 cases min, 0 unknown | 0, 31, 0 | logic (Icarus) | met |
| slack_slow, slack_fast | 0 ns min | 0.205 ns, 0.146 ns | flow (routed, 5 % derate) | met |
| route_clean | 0 max | 0 | flow | met |
| power_logic | 22 mW max | 8.20 mW | flow (OpenSTA, tt, activity of the logic bench in lock) | met |
| ripple_jitter (stretch) | 20 ps pp max | none | osc_ripple | pending: no bench yet |
| osc_vr_top (own) | 1.31 V max | 0.947 V | osc_range, ss, -40 °C | met |
| osc_span_check (own) | 0.05 coarse steps max | 0.021 | osc_range, ss, 125 °C | met |
| carry_128_sigma (own) | 0.10 Ic max, 20 samples | 0.077 Ic | osc_carry, ff | met |
| bias_settle (own) | 1.5 us max | 0.613 us | bias, ss, CI e0b5b25 | met |
| bias_start_settle (own) | 1.5 us max | 0.615 us | bias_start, ss, CI e0b5b25 | met |
| carry_phase_hit (own) | 10 ps max | 17.93 ps | osc_carry_hit, ss (tt 10.35, ff 16.07), release | pending |
| pd_toggle_margin (own) | 150 ps min | 235 ps | pd, ff | met |
| div_fb_count, div_fb_align (own) | 0 max | 0, 0 | div_fb, tt, ss, ff, CI e0b5b25 | met |
| div_fb_top_count, div_fb_top_align (own) | 0 max | 0, 0 | div_fb_top at 1600 MHz, ff at -40 and 125 °C, CI e0b5b25 | met |
| div8_count (own) | 0 max | 0 | div8, every corner at -40 and 125 °C | met |
| pd_decisions (own) | 0 max | 0 | pd, tt, ss, ff | met |
| ref_skew, ref_edge (own) | 5 ps, 60 ps max | 1.72 ps, 48.0 ps | ref_buf, ff and ss | met |
| out_edge (own) | 150 ps max | 101.0 ps | out_buf, ss, 900 MHz | met |

The fault stale_candidates (logic) was caught in CI a191359. With the patch of the fault
bias_bypass_gate applied, bench model at ss gives rj_ps of 35.6 ps on this release's model code, so
row jitter fails (`signoff sim`, scratch copy).

doc/osc_tuning.png shows the tuning curves and every band's fine span at tt, -40 and 125 °C
(bench osc_range, schematic), doc/lock_transient.png the 100 ps reference step at tt in the
transistor run and in the settling run (bench loop, release), and doc/phase_noise.png the
oscillator's phase noise by source and the closed loop's output at ss (bench model, release, an
estimate from simulated sensitivities and device noise).

## Closed loop

benches/loop.py runs the specification's two runs in place of a closed loop on transistors, which
would take about an hour of CPU a corner (see the note Closed-loop bench):

1. The transistor run: every analog block on transistors, kit buffers at the logic pins and the
   product RTL in d_cosim, in preset mode from a settled operating point. The control script
   places the reference on the first aligned feedback edge, the loop tracks for 8 cycles, takes
   the 100 ps step and runs 10 more. It passes only with N oscillator cycles in every feedback
   period, code moves both ways before the step, and every move after the step of the right
   sign.
2. The settling run: osc.va and behavioural dividers with the divider timing that the transistor
   run measured, ref_buf and pd on transistors, the same logic. It takes the same step, settles
   and holds 32 cycles, and gives the lock figures.

The model is pinned to the ideal code that the transistor run tracked before the step, and
agree_pct compares the phase recovered over the ten cycles after it. `make whole CORNER=...` runs
the whole loop on transistors.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| phase_pp_ps, last 32 cycles | 13.14 ps | 7.91 ps | 19.48 ps | settling run |
| settle_ns, within 20 ps | 321 ns | 481 ns | 281 ns | settling run |
| recovered_ps over ten cycles, transistors against model | 44.9 against 47.4 ps | 27.8 against 28.1 ps | 49.3 against 54.7 ps | both runs |
| agree_pct | 5.52 % | 0.92 % | 10.83 % | both runs |
| count errors, sign errors | 0, 0 | 0, 0 | 0, 0 | transistor run |
| analog_mw | 10.21 mW | 8.85 mW | 11.94 mW | transistor run, 1 pF load included |
| latency_ns, feedback edge to fine-array input | 9.50 ns | 17.11 ns | 15.69 ns | transistor run, N = 16 |
| held mean, detector flip point | 0.98, 0.96 ps | 2.66, -0.27 ps | 7.82, 2.83 ps | transistor run |

All from `signoff sim signoff/annlock.toml loop` runs of this release in a scratch copy, the three
corners at once. agree_pct moves by several percent with where the loop's dither stands when the
step comes: an earlier run at ff read 16.1 % (see Closed-loop bench).

The loop used to hold 8 to 13 ps late while the detector bench read the same detector within 2 ps
of zero. The loop decks had no wire on fb, where the detector is centred for 7 fF, and a 40 ps fb
edge moved its flip point. With the wires the block benches assume between the blocks, the loop
now holds within 3 ps of zero (see Held phase error of about 10 ps). The sign of every move after
the step is judged from the run's own flip point. The whole loop on transistors at ss settled in
501 ns against the model's 481 ns and held 10.10 ps peak to peak, on the decks before the wires,
and has not been repeated on them.

## Model

benches/model_bench.py fits osc.va at the corner and runs the model: the random-jitter budget
(impulse sensitivity from charge kicks, .noise of the ring stage, the bias and arrays, the edge
noise of ref_buf, pd, div_fb and out_buf, and the reference, through model/budget.py over 2^16
reference cycles), jitter transfer at N = 12, 16 and
18, a drift ramp across the major carries, and three cold starts in auto mode from power-up to
LOCK (see the notes Model bench and Random-jitter budget). Every figure is a model estimate.

| figure | tt | ss | ff |
|---|---|---|---|
| rj_ps, 10 kHz to 25 MHz, 800 MHz | 5.00 ps | 6.30 ps | 5.41 ps |
| of it the noiseless limit cycle (never random jitter) | 3.63 ps | 2.75 ps | 4.63 ps |
| detector-input rms | 5.10 ps | 6.14 ps | 5.38 ps |
| peaking_db at N = 12, 16, 18 | 5.60, 2.11, 0.82 dB | 2.71, 0.54, 0.07 dB | 5.75, 4.14, 1.84 dB |
| lock_us, slowest of three cold starts | 16.63 us | 18.07 us | 15.00 us |

All from `signoff sim signoff/annlock.toml model` runs of this release in scratch copies (the tt
run on the same model code less one unused argument).

At ss, each source alone gives ring thermal 3.71, ring flicker 2.77, bias and arrays 4.86,
reference 2.83, ref_buf 3.01, pd 2.75, div_fb 2.76 and out_buf 2.75 ps rms, each with the
noiseless limit cycle in it. The edge noise of ref_buf, pd, div_fb and out_buf comes from .noise
with each block's switching nodes held at their crossings, a first-order estimate that has not
been checked against a transient with seeded noise sources (see Random-jitter budget).

Random jitter was in the nanoseconds until the bias was filtered: the flicker noise of the bias
core, mirrored 60 times into vbp, moved the whole ring current (see Bias noise on vbp sets the
oscillator's phase noise, and Bias: core noise on vbp). Peaking at N = 12 is above 1 dB at every
corner. With the bias quiet the detector-input jitter is 5 to 6 ps, half the plan's, and the fine
step is 100 ppm of the output at ss and N = 16 but 255 ppm at ff and N = 12, so the loop gain
spreads over about five times. In the model no single Kp meets peaking at ff and N = 12 and random
jitter at ss together (Kp = 1/2 gives 2.85 dB and 12.36 ps, Kp = 1/4 1.44 dB and 34.07 ps). The
fix is a proportional gain below one fine code normalised to the measured fine step, with the code
loaded earlier at N = 12 and 13 (see Jitter-transfer peaking at N = 12).

## Run time

The clean-clone CI run of commit a191359 on this machine (8 cores, empty HOME, `bash .ci/run`)
took 43 min 43 s wall and 276 CPU minutes, and the landing run of the release after it took 52 min
(3142 s), against the plan's budget of 45 minutes and 320 CPU minutes, because signoff runs the
model fault (bench model at ss) after every row.

The clean-clone CI run of commit e0b5b25 (started 09:56 UTC) held array drivers with 483 devices
in the oscillator core, against 214 before. Its loop bench at ss had not finished after 100
minutes and signoff stopped it, so rows lock_corners and model_agreement had no value at ss and
that tree does not sign off. Its loop runs at tt and ff passed, with transistor runs of 1474 and
1757 s wall. This release keeps the earlier drivers (see Oscillator: phase hit of the 127 to 128
carry), and no whole CI run was made of it. Its benches that changed since CI a191359 and hold the
arrays (loop at tt, ss and ff, model at ss and ff, osc_carry_hit at every corner) were run with
`signoff sim` in scratch copies, beside the end of that CI run.

| bench | a run, single | run |
|---|---|---|
| loop (two-run form) | 37.3 min at tt, 32.5 at ss, 42.5 at ff | release, three corners at once beside the model runs |
| model | 16.7 min at ss, 17.8 at tt, about 21 at ff | model bench runs of this release's code, 5 to 8 other simulations beside them |
| osc_carry_hit | 1.1 min for three corners on three cores | release |
| bias, div_fb at ff | 118 s, 101 s | bench runs, loaded machine |

The per-bench wall times of CI a191359 stand for the benches that did not change: osc_fine 0.9
to 1.9 min a run (36 runs), pd 0.5 to 2.1 min (33), osc_range 2.4 to 4.2 min (6), flow 13.5 min on
2 cores, div8 0.4 to 0.7 min (6), osc_carry 0.1 min or less (60 samples), ref_buf, out_buf and
logic 0.4 min or less. The new benches add bias_start (3 runs, under a minute each),
div_fb_top (2 runs, about 0.5 min) and osc_carry_hit (3 runs, under a minute each).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (see
`signoff help`), and is judged by it. It runs every bench at the typical, slow and fast corners (and at -40 and 125 °C
where a row moves with temperature), with fixed-seed mismatch samples where matching matters, and
holds each figure to the specification's locked limits in signoff/annlock.limits.toml. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss stands in
signoff/pending, which also lists every part of the specification not built yet.

## Running

| command | what it does |
|---|---|
| `make` | builds the model and the logic |
| `make whole CORNER=tt` | the whole loop on transistors at one corner (benches/loop.toml: the step, 32 settling and 32 held cycles on transistors; about an hour of CPU) |
| `make phase-noise` | one model run at ss, and its plot copied to doc/phase_noise.png |
| `make test` | CI's test: builds from source, runs the tests of the measurement code, prints signoff/pending and runs `signoff run` on every configuration in signoff/ |
| `signoff sim signoff/annlock.toml BENCH --corner tt` | one bench at one corner while designing |
| `python3 benches/plot_tuning.py doc/osc_tuning.png "-40 C=RUN_FOLDER" "125 C=RUN_FOLDER"` | draws the tuning curves from osc_range run folders |
| `tclsh flow/run.tcl` | the logic through the stock OpenROAD flow, timed at slow and fast, with power from the logic bench's activity in lock |

.ci/run installs what the checks use and calls `make test`.

The machine must have signoff, ngspice 45, OpenVAF, Icarus Verilog 13, Yosys with read_slang,
OpenROAD with OpenROAD-flow-scripts ($FLOW_HOME) and the SKY130 kit under $PDK_ROOT. Python
packages are in requirements.txt.

## Repository

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits with sizing reasons beside the devices |
| benches/ | ngspice decks for the blocks with their post scripts, loop.py for the closed loop, model_bench.py for the model, measure.py for waveform measurements |
| model/ | osc.va (behavioural oscillator), the co-simulation wrapper of the logic, budget.py (the loop per reference cycle for jitter, peaking and the drift ramp) |
| rtl/, tb/ | the logic and its self-checking benches |
| flow/ | OpenROAD-flow-scripts settings, constraints and the flow script |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, cases/ with their inputs, and faults/ with the planted test bugs |
| doc/ | design review, engineering notes and one note per design failure |
