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

Figures are from the clean-clone CI run of this release (commit a191359, SIGNOFF OPEN with
peaking alone failing), on the schematics with junction areas and estimated wire loads, since no
block is drawn yet. The model rows are model estimates. Each names the bench and the corner or
temperature where it is worst. Rows marked pending stand in signoff/pending with their reason.

| row | limit | figure | run | status |
|---|---|---|---|---|
| lock_typical | 50 ps pp max | 5.83 ps | loop, settling run, tt | met |
| lock_corners | 50 ps pp max | 10.51 ps | loop, settling run, ff (tt 5.83, ss 9.48) | met |
| model_agreement | 20 % max | 7.01 % | loop, phase recovered over ten cycles, ff (tt 4.70, ss 2.38) | met |
| power_analog | 22 mW max | 10.19 mW | loop, transistor run, tt | met |
| goal power_mw | 22 mW max | 18.38 mW | power_analog plus power_logic | met |
| jitter | 15 ps rms max | 6.13 ps | model, ss | met |
| jitter_stretch | 12 ps rms max | 6.13 ps | model, ss | met |
| peaking | 1 dB max | 6.00 dB | model, N = 12, ff (tt 4.84, ss 2.60) | pending |
| cold_start | 25 us max | 16.63 us | model, slowest of three starts, tt (ss 14.62, ff 16.57) | met |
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
| bias_settle (own) | 1.5 us max | 0.614 us | bias, ss | met |
| pd_toggle_margin (own) | 150 ps min | 235 ps | pd, ff | met |
| div_fb_count, div_fb_align (own) | 0 max | 0, 0 | div_fb, tt, ss, ff | met |
| div8_count (own) | 0 max | 0 | div8, every corner at -40 and 125 °C | met |
| pd_decisions (own) | 0 max | 0 | pd, tt, ss, ff | met |
| ref_skew, ref_edge (own) | 5 ps, 60 ps max | 1.72 ps, 48.0 ps | ref_buf, ff and ss | met |
| out_edge (own) | 150 ps max | 101.0 ps | out_buf, ss, 900 MHz | met |

The fault stale_candidates (logic) was caught in that run. The fault bias_bypass_gate came after
it: with its patch applied, bench model at ss gives rj_ps of 35.5 ps, so row jitter fails
(`signoff sim`, scratch copy of this release).

doc/osc_tuning.png shows the tuning curves and every band's fine span at tt, -40 and 125 °C
(bench osc_range, schematic), doc/lock_transient.png the 100 ps reference step at tt in the
transistor run and in the settling run (bench loop), and doc/phase_noise.png the oscillator's
phase noise by source and the closed loop's output at ss (bench model, an estimate from simulated
sensitivities and device noise).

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
| phase_pp_ps, last 32 cycles | 5.83 ps | 9.48 ps | 10.51 ps | settling run |
| settle_ns, within 20 ps | 361 ns | 481 ns | 261 ns | settling run |
| recovered_ps over ten cycles, transistors against model | 40.3 against 42.2 ps | 30.0 against 29.3 ps | 60.3 against 56.0 ps | both runs |
| agree_pct | 4.70 % | 2.38 % | 7.01 % | both runs |
| count errors, sign errors | 0, 0 | 0, 0 | 0, 0 | transistor run |
| analog_mw | 10.19 mW | 8.83 mW | 11.91 mW | transistor run, 1 pF load included |
| latency_ns, feedback edge to fine-array input | 9.49 ns | 17.09 ns | 15.68 ns | transistor run, N = 16 |
| held mean, detector flip point | 9.11, 8.25 ps | 10.25, 10.31 ps | 9.13, 8.79 ps | transistor run |

All from the clean-clone CI run of this release.

The loop holds where its detector flips, 8 to 13 ps late, while the detector bench reads the same
detector within 2 ps of zero. The difference is not traced yet (doc/loop-held-offset.md).

## Model

benches/model_bench.py fits osc.va at the corner and runs the model: the random-jitter budget
(impulse sensitivity from charge kicks and .noise of the ring stage, the bias and arrays and the
reference, through model/budget.py over 2^16 reference cycles), jitter transfer at N = 12, 16 and
18, a drift ramp across the major carries, and three cold starts in auto mode from power-up to
LOCK (see the notes Model bench and Random-jitter budget). Every figure is a model estimate.

| figure | tt | ss | ff |
|---|---|---|---|
| rj_ps, 10 kHz to 25 MHz, 800 MHz | 5.01 ps | 6.13 ps | 5.39 ps |
| of it the noiseless limit cycle (never random jitter) | 2.87 ps | 2.74 ps | 4.90 ps |
| detector-input rms | 4.91 ps | 5.86 ps | 5.29 ps |
| peaking_db at N = 12, 16, 18 | 4.84, 1.97, 0.56 dB | 2.60, 0.44, 0.29 dB | 6.00, 3.78, 1.99 dB |
| lock_us, slowest of three cold starts | 16.63 us | 14.62 us | 16.57 us |

All from the clean-clone CI run of this release (bench model).

Random jitter was in the nanoseconds until the bias was filtered: the flicker noise of the bias
core, mirrored 60 times into vbp, moved the whole ring current (see Bias noise on vbp sets the
oscillator's phase noise, and Bias: core noise on vbp). Peaking at N = 12 is above 1 dB at every corner. With the bias quiet the
detector-input jitter is about 5 ps, half the plan's, so the bang-bang gain at 600 MHz is about
twice the plan's (see Jitter-transfer peaking at N = 12).

## Run time

The clean-clone CI run of commit a191359 on this machine (8 cores, empty HOME, `bash .ci/run`)
took 43 min 43 s wall and 276 CPU minutes (16160 s user, 418 s system), against the plan's
budget of 45 minutes and 320 CPU minutes. It ran nothing but the model fault's scratch run beside
it for its first 20 minutes. The fault bias_bypass_gate was added after that run. signoff runs the
faults after every row, so it adds one model run at ss, about 17 CPU minutes and as much wall time,
and the next CI run is expected near an hour wall.

Wall time of each bench's runs in that CI run, read from its run folders, with the machine full,
so the figures are upper bounds:

| bench | runs in CI | a run | all runs |
|---|---|---|---|
| loop (two-run form) | 3 | 28.7 min at tt, 38.6 at ff | 100 min |
| model | 3 | 20.9 to 24.7 min | 68 min |
| osc_fine | 36 | 0.9 to 1.9 min | 46 min |
| pd | 30 samples and 3 nominal | 0.5 to 2.1 min | 24 min |
| osc_range | 6 | 2.4 to 4.2 min | 19 min |
| flow | 1 | 13.5 min on 2 cores | 13.5 min |
| bias | 3 | 1.4 to 2.8 min | 6 min |
| div_fb | 3 | 0.8 to 2.7 min | 4.5 min |
| osc_carry | 60 samples | 0.1 min or less | 3.2 min |
| div8 | 6 | 0.4 to 0.7 min | 3.1 min |
| ref_buf, out_buf, logic | 3, 3, 1 | 0.4 min or less | 1.5 min |

ngspice CPU inside the loop bench at ff, the slowest: oscillator runs 8.7 min, transistor run
20.5 min, settling run 6.4 min.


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
