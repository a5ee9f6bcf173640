# annlock

annlock is a bang-bang digital PLL for SKY130, delivered as hard IP. It multiplies a 50 MHz
reference by an integer N of 12 to 18 and drives a PHY clock spine (1 pF) at 600 to 900 MHz,
800 MHz nominal at N = 16, from 1.8 V (1.71 to 1.89 V) over -40 to 125 °C. The loop filter runs at
DCO/8 and looks ahead: on every filter cycle it forms the next oscillator code for both detector
decisions and selects one when the decision arrives, so the code moves one filter cycle after the
detector resolves. In the final gear the proportional step is 1/4 to 7/8 of a fine code, chosen
from the band the loop is on so that the loop gain is the same at every corner and N, and a
first-order sigma-delta at DCO/8 renders the fractional code into the fine array (see Jitter-transfer
peaking at N = 12). The specification's step of one fine code was sized for 10 ps of jitter at the
detector; with the 5 to 8 ps that the blocks give, one code peaked by up to 5.7 dB at N = 12. One
code remains available in manual mode (GAIN).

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

- CI 53b15b0: the clean-clone CI run of commit 53b15b0 (`bash .ci/run` with an empty HOME). Every
  row below comes from it but the loop at ff. There the loop bench stopped at its lag fit, which
  then refused the fine step's overshoot of -0.058 (see Model bench at ss -40 C and ff 125 C
  1.71 V), so that run ended in SIGNOFF FAIL with lock_corners and model_agreement unmeasured at ff.
- Loop ff 9c204d6: bench loop at ff on commit 9c204d6, which takes the overshoot as a lag of
  negative share (`signoff sim signoff/annlock.toml loop --corner ff` in a clean clone, outside
  CI). The block benches, the model and the loop at tt and ss do not read that fit's sign and are
  the same on that commit.

Rows marked pending stand in signoff/pending with their reason.

| row | limit | figure | run | status |
|---|---|---|---|---|
| lock_typical | 50 ps pp max | 6.18 ps | loop, settling run, tt | met |
| lock_corners | 50 ps pp max | 6.27 ps | loop, settling run, ff, loop ff 9c204d6 (tt 6.18, ss 4.18) | met |
| model_agreement | 20 % max | 16.25 % | loop, phase recovered over ten cycles, ff, loop ff 9c204d6 (tt 5.04, ss 0.97) | met |
| power_analog | 22 mW max | 10.21 mW | loop, transistor run, tt | met |
| goal power_mw | 22 mW max | 20.54 mW | power_analog plus power_logic (flow) | met |
| jitter | 15 ps rms max | 8.20 ps | model, ss | met |
| jitter_stretch | 12 ps rms max | 8.20 ps | model, ss | met |
| peaking | 1 dB max | 0.18 dB | model, worst of N = 12, 16 and 18, tt (ss 0.16, ff 0.17) | met |
| cold_start | 25 us max | 19.13 us | model, slowest of three starts with the corner's delays and detector noise, ff (tt 18.59, ss 17.20) | met |
| osc_low | 600 MHz max | 483.4 MHz | osc_range, ff, -40 °C | met |
| osc_high | 900 MHz min | 1036.6 MHz | osc_range, ss, 125 °C | met |
| fine_span | 1.5 coarse steps min | 1.817 | osc_range, ff, -40 °C | met |
| fine_step | 0.25 MHz max | 0.139 MHz | osc_fine, ff, -40 °C | met |
| fine_step_mismatch | 0.25 MHz max, 10 samples | 0.145 MHz | osc_fine, ff sample 5 | met |
| fine_monotonic | 0 MHz min, 10 samples | 0.077 MHz | osc_fine, ss sample 9 | met |
| detector_offset | 20 ps max, 10 samples | 5.92 ps | pd, ss sample 8 | met |
| duty_cycle | 45 to 55 % | 48.2 to 49.6 % | out_buf, ff and ss | met |
| logic_bench, logic_cases, logic_reset | 0 failed, 6 cases min, 0 unknown | 0, 47, 0 | logic (Icarus) | met |
| slack_slow, slack_fast | 0 ns min | 0.117 ns, 0.141 ns | flow (routed, 5 % derate) | met |
| route_clean | 0 max | 0 | flow | met |
| power_logic | 22 mW max | 10.33 mW | flow (OpenSTA, tt, activity of the logic bench in lock) | met |
| ripple_jitter (stretch) | 20 ps pp max | none | osc_ripple | pending: no bench yet |
| osc_vr_top (own) | 1.31 V max | 0.947 V | osc_range, ss, -40 °C | met |
| osc_span_check (own) | 0.05 coarse steps max | 0.021 | osc_range, ss, 125 °C | met |
| carry_128_sigma (own) | 0.10 Ic max, 20 samples | 0.077 Ic | osc_carry, ff | met |
| bias_settle (own) | 1.5 us max | 0.614 us | bias, ss | met |
| bias_start_settle (own) | 1.5 us max | 0.614 us | bias_start, ss | met |
| carry_phase_hit (own) | 10 ps max | 17.93 ps | osc_carry_hit, ss (tt 10.35, ff 16.07) | pending |
| pd_toggle_margin (own) | 150 ps min | 235 ps | pd, ff | met |
| div_fb_count, div_fb_align (own) | 0 max | 0, 0 | div_fb, tt, ss, ff | met |
| div_fb_top_count, div_fb_top_align (own) | 0 max | 0, 0 | div_fb_top at 1600 MHz, ff at -40 and 125 °C | met |
| div8_count (own) | 0 max | 0 | div8, every corner at -40 and 125 °C | met |
| pd_decisions (own) | 0 max | 0 | pd, tt, ss, ff | met |
| ref_skew, ref_edge (own) | 5 ps, 60 ps max | 1.72 ps, 48.0 ps | ref_buf, ff and ss | met |
| out_edge (own) | 150 ps max, 20 to 80 % of the supply | 101.0 ps | out_buf, ss, 900 MHz | met |

Both faults were caught in CI 53b15b0: with stale_candidates the logic bench fails 14 of its 47
cases, and with bias_bypass_gate bench model at ss gives rj_ps 61.67 ps against the row's 15.

doc/osc_tuning.png shows the tuning curves and every band's fine span at tt, -40 and 125 °C
(bench osc_range, schematic), doc/lock_transient.png the 100 ps reference step at tt in the
transistor run and in the settling run with the filter's target and the fine pins (bench loop, CI
f424137), and doc/phase_noise.png the oscillator's phase noise by source and the closed loop's
output at ss (bench model, CI f424137, an estimate from simulated sensitivities and device
noise).

## Closed loop

benches/loop.py runs the specification's two runs in place of a closed loop on transistors, which
would take about an hour of CPU a corner (see the note Closed-loop bench):

1. The transistor run: every analog block on transistors, kit buffers at the logic pins and the
   product RTL in d_cosim, in preset mode from a settled operating point. The registers are written
   with a setup reference whose period follows N (10 ns at N = 12, 7.5 ns at 16), so that the
   filter-clock watchdog's 16 silent cycles cover 1.5 times the first toggle of dsp_ck. The control
   script places the reference on the first aligned feedback edge, the loop tracks for 8 cycles, takes
   the 100 ps step and runs 10 more. It passes only with N oscillator cycles in every feedback
   period, moves of the filter's held target both ways before the step, and every move after the
   step of the right sign. The fine pins dither by one code at DCO/8 under the sigma-delta, so the
   gate reads the target through a probe of the co-simulation shell.
2. The settling run: osc.va and behavioural dividers with the divider timing that the transistor
   run measured, ref_buf and pd on transistors, the same logic. Its div_fb and div8 are one
   machine, so every feedback edge meets dsp_ck at the transistor run's phases at every N. It takes
   the step after a decision equal to the transistor run's last decision before its step, on an
   edge at the same phase of dsp_ck, settles within 64 cycles and holds 32 more, and gives the lock
   figures.

The model is pinned to the ideal code that the transistor run tracked before the step, osc.va
takes its fine step from a short run at the preset less and plus 8 codes (the step from fine 0 to
63 gives only its lag), and agree_pct compares the phase recovered over the ten cycles after it.
`--step-ps`, `--lead` and `--divide` of benches/loop.py give the step, the cycles before it and
N. `make whole CORNER=...` runs the whole loop on transistors.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| phase_pp_ps, last 32 cycles | 6.18 ps | 4.18 ps | 6.27 ps | settling run |
| settle_ns, within 20 ps | 821 ns | 781 ns | 781 ns | settling run |
| recovered_ps over ten cycles, transistors against model | 15.98 against 15.17 ps | 16.10 against 16.26 ps | 18.36 against 15.38 ps | both runs |
| agree_pct | 5.04 % | 0.97 % | 16.25 % | both runs |
| count errors, sign errors | 0, 0 | 0, 0 | 0, 0 | transistor run |
| analog_mw | 10.21 mW | 8.86 mW | 11.93 mW | transistor run, 1 pF load included |
| latency_ns, feedback edge to fine-array input | 15.66 ns | 13.26 ns | 16.85 ns | transistor run, N = 16 |
| held mean, detector flip point | 1.44, 0.91 ps | 0.42, 0.03 ps | 3.63, 3.56 ps | transistor run |

tt and ss from CI 53b15b0, ff from loop ff 9c204d6, where the final gear ran at Kp = 5/8, 3/4 and 1/2 (coarse 97, 149 and 60).

With Kp below one code the loop recovers the 100 ps step at its slew, about 1.5 to 2 ps a cycle, so
the ten cycles recover only 14 to 19 ps. The decision before the step holds the code 2 Kp apart for
most of the first cycle, about 9 % of that at ss, and the release before drew it independently in
each run (3.80 % at tt with +100 ps, 18.79 % with -100 ps). Both runs now take the step after the
same decision at the same phase of dsp_ck (see Agreement read from the dither at the step). Runs of
this release outside CI (bench loop, two-run form, schematic, `signoff sim` with the options in a
scratch configuration, three at once; N = 12 and 18 with the settling run rerun by `--settle-only`
against the full run's transistor run):

| run | agree_pct | recovered_ps, transistors against model | phase_pp_ps | settle_ns |
|---|---|---|---|---|
| tt, +100 ps, lead 8 | 5.04 % | 15.98 against 15.17 ps | 6.18 ps | 821 ns |
| ss, +100 ps, lead 8 | 0.97 % | 16.10 against 16.26 ps | 4.18 ps | 781 ns |
| ss, +100 ps, step one decision later (lead 9) | 4.36 % | 14.92 against 15.57 ps | 4.54 ps | 781 ns |
| tt, -100 ps | 14.15 % | 16.38 against 14.06 ps | 4.37 ps | 921 ns |
| ff, +100 ps | 17.67 % | 18.36 against 15.12 ps | 5.81 ps | 801 ns |
| tt, N = 12 | 2.23 % | 16.35 against 16.72 ps | 5.73 ps | 821 ns |
| tt, N = 18 | 2.67 % | 14.30 against 14.68 ps | 4.57 ps | 881 ns |

Every run passed its gate, and N = 12 and 18 now run through to it (see Loop bench stalls before
align at N = 12, and Settling run's filter clock at N = 12 and 18). With the decision matched
the figure moves by 3.4 points with the step's placement at ss, but by 9 points with its sign at tt,
and reads 17.67 % at ff against the limit of 20. The rest is the ring's response to the
sigma-delta's dither: around the preset, toggling by one code at DCO/8 moves the ring by 14 % more
than the static step at tt, 17 % less at ss and 18 % more at ff, and osc.va has no such term. That
stays open and listed (agreement-dither in signoff/pending).

The loop used to hold 8 to 13 ps late while the detector bench read the same detector within 2 ps
of zero. The loop decks had no wire on fb, where the detector is centred for 7 fF, and a 40 ps fb
edge moved its flip point. With the wires the block benches assume between the blocks, the loop
now holds within 3 ps of zero (see Held phase error of about 10 ps). The sign of every move after
the step is judged from the run's own flip point.

The whole loop on transistors (`make whole CORNER=ss`, the release before, scratch copy) passed its gate
with all 95 moves after the step of the right sign. It settled in 961 ns against the settling
run's 841 ns and held 5.10 ps peak to peak against 4.80, with a held mean of +1.65 ps against
+6.14. The transistors recover the step about 13 % more slowly than the model, which takes its fine
step as the average from fine 0 to 63, and that is what agree_pct reads at ss (see Closed-loop
bench).

## Model

benches/model_bench.py fits osc.va at the corner and runs the model: the random-jitter budget
(impulse sensitivity from charge kicks, .noise of the ring stage, the bias and arrays, the edge
noise of ref_buf, pd, div_fb and out_buf, and the reference, through model/budget.py over 2^16
reference cycles), jitter transfer at N = 12, 16 and
18, a drift ramp across the major carries, and three cold starts in auto mode from power-up to
LOCK (see the notes Model bench and Random-jitter budget). The cold starts take the delays of
div_fb, div8, the toggle, the decision, the retiming and the code path from the same run's latency
run on transistors, a behavioural copy of which must give the same least latency, and every
reference edge is moved by budget.py's detector noise for the start's seed (see Cold start from
the corner's own blocks). Every figure is a model estimate.

| figure | tt | ss | ff |
|---|---|---|---|
| rj_ps, 10 kHz to 25 MHz, 800 MHz | 6.16 ps | 8.20 ps | 5.77 ps |
| of it the noiseless limit cycle (never random jitter) | 1.27 ps | 1.51 ps | 1.57 ps |
| detector-input rms | 6.00 ps | 8.01 ps | 5.58 ps |
| Kp at N = 12, 16, 18 (fine codes) | 3/8, 5/8, 3/4 | 1/2, 3/4, 7/8 | 1/4, 1/2, 1/2 |
| peaking_db at N = 12, 16, 18 | 0.18, 0.13, 0.12 dB | 0.13, 0.16, 0.16 dB | 0.04, 0.17, 0.17 dB |
| cold starts: N = 16; N = 16, +3 MHz; N = 12, -3 MHz | 16.40, 16.36, 18.59 us | 16.54, 17.20, 16.81 us | 16.24, 16.28, 19.13 us |
| lock_us, slowest of three cold starts | 18.59 us | 17.20 us | 19.13 us |

All from CI 53b15b0. The release before read rj_ps 5.94, 7.86 and 5.82 ps and lock_us 15.11, 19.37
and 19.13 us, with osc.va's fine step the average from fine 0 to 63 and cold starts with fixed
delays and no noise. The fine step is now read around the preset, and the cold starts carry the
corner's delays and noise and the sequencer's two bridge gears (see Hand-over to the final gear at
kp8 = 2, and Bridge swing at kp8 = 2 under noise).

`make cold-starts`, 21 starts a corner over N = 12, 16 and 18, reference phases, oscillator offsets
from -15 to +15 MHz and noise seeds, outside CI:

| corner | locked | median | slowest | run |
|---|---|---|---|---|
| tt | 21 of 21 | 16.67 us | 18.96 us (N = 16, -10 MHz) | commit 806b40b (doc/cold-starts-tt.md) |
| ss | 21 of 21 | 17.73 us | 20.66 us (N = 12, -15 MHz) | commit 278d2a6 (doc/cold-starts-ss.md) |
| ff | 21 of 21 | 16.57 us | 20.42 us (N = 12, +10 MHz) | commit 3f9a5d4 (doc/cold-starts-ff.md) |

The ss and ff sweeps ran on the sequencer of this release with osc.va's fine step from fine 0 to 63.
On the sequencer with one bridge gear they missed LOCK in 2 and 1 of 21 starts: under the detector
noise the final gear held the sum of e near 40 to 50 while it followed the oscillator's wander, so
the lock test of the plan (within 16 at the close) never qualified, and at kp8 = 2 the bridge swung
I for up to 12 us. The lock test now restarts when the sum leaves 56 and must close within 48 (see
Lock test held off by the noise). The model bench at ss and -40 C and at ff, 125 C and 1.71 V,
outside CI on the design of commit 806b40b, gave rj_ps 9.12 and 5.25 ps, peaking 0.26 and 0.27 dB
and lock_us 16.77 and 18.53 us (see Model bench at ss -40 C and ff 125 C 1.71 V).

At ss, each source alone gives ring thermal 2.63, ring flicker 1.59, bias and arrays 6.14,
reference 1.65, ref_buf 1.74, pd 1.60, div_fb 1.61 and out_buf 1.51 ps rms, each with the
noiseless limit cycle in it. The edge noise of ref_buf, pd, div_fb and out_buf comes from .noise
with each block's switching nodes held at their crossings, a first-order estimate that has not
been checked against a transient with seeded noise sources (see Random-jitter budget).

Random jitter was in the nanoseconds until the bias was filtered: the flicker noise of the bias
core, mirrored 60 times into vbp, moved the whole ring current (see Bias noise on vbp sets the
oscillator's phase noise, and Bias: core noise on vbp). With the bias quiet the detector-input
jitter is 5 to 8 ps, under the plan's 10 ps, and the fine step is 100 ppm of the output at ss and
N = 16 but 255 ppm at ff and N = 12, so with one fine code of proportional step the loop gain spread
over about five times and peaked by up to 5.7 dB at N = 12. The relative fine step at the operating
point follows the coarse code closely (about 21440 ppm / (c + 64) at every corner), so the logic
takes kp8 from the coarse code, Kp = kp8/8 and Ki = Kp/128, and renders the fractional code through
a first-order sigma-delta at DCO/8 (see Jitter-transfer peaking at N = 12). The slip test moved
to blocks of 512 decisions with a count error summed since lock, because the 64-decision test fired
in steady state at the lower gain (see Slip test with Kp below one code).

## Run time

The clean-clone CI run of commit 53b15b0 on this machine (8 cores, empty HOME, `bash .ci/run`,
started 04:45 UTC) took 47 min 14 s wall and 244 CPU minutes (user and system of the run), against
the budget of 45 minutes and 240 CPU minutes. It is over both and listed (bench-run-budgets in
signoff/pending). It did not run alone: a `make cold-starts` run of three ngspice processes ran
beside its first 24 minutes, a model bench at a crossing beside its first few, and a loop run at ff
beside its last 10. The rows took 37.7 min and the faults 9.2 min after them. The loop at ff
stopped after 6 min at its lag fit, so a full run would have taken more.

| bench | runs | a run, wall, in CI 53b15b0 (file times) | budget a run |
|---|---|---|---|
| loop (two-run form) | 3 | 33.5 min at tt, 29.9 at ss (ff stopped at 5.7) | 28 min |
| model (three processes at most) | 3 | 19.2 min at tt, 17.9 at ss, 22.0 at ff | 15 min |
| osc_fine | 36 | 0.8 to 2.6 min | 1.5 min |
| osc_range | 6 | 2.1 to 3.1 min | 2 min |
| pd | 33 | 0.4 to 1.7 min | 0.75 min |
| flow (four cores) | 1 | 13.6 min | 20 min |
| bias, div_fb | 3 each | 0.8 to 1.6 min, 0.6 to 1.7 min | 1 min |
| faults | 2 | 9.2 min together (bench model at ss with bias_bypass_gate, logic bench with stale_candidates) | short benches |

The release before, CI 2bff8e6, took 39 min 19 s and 234 CPU minutes with nothing beside it. This
release adds a short oscillator run around the preset to each loop and model bench (170 to 250 s
of ngspice CPU in the model bench, 44 to 84 s in the loop bench), a behavioural copy of the
latency run, and the setup period that follows N (about 50 ns more of transistor run at N = 16).
The model bench's cold starts now wait for its latency and noise runs. The loop bench's transistor
run took 18.7 to 25.6 min wall in runs of this release with two other loop runs beside it.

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
| `make whole CORNER=ss` | the whole loop on transistors at one corner (benches/loop.toml: 8 cycles before the step, 64 settling and 32 held on transistors; about 70 CPU minutes at ss) |
| `make cold-starts CORNER=ss` | 21 cold starts at one corner over N = 12, 16 and 18, reference phase, oscillator offset of up to 15 MHz and noise seed, three at a time, and their note doc/cold-starts-CORNER.md (about 20 min) |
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
