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

RESULTS_TABLE

doc/osc_tuning.png shows the tuning curves and every band's fine span at tt, -40 and 125 °C
(bench osc_range, schematic), doc/lock_transient.png the 100 ps reference step at tt in the
transistor run and in the settling run (bench loop), and doc/phase_noise.png the oscillator's
phase noise by source and the closed loop's output at ss (bench model, an estimate from simulated
sensitivities and device noise).

## Closed loop

benches/loop.py runs the specification's two runs in place of a closed loop on transistors, which
would take about two CPU hours a corner (doc/loop-bench.md):

1. The transistor run: every analog block on transistors, kit buffers at the logic pins and the
   product RTL in d_cosim, in preset mode from a settled operating point. The control script
   places the reference on the first aligned feedback edge, the loop tracks for 12 cycles, takes
   the 100 ps step and runs 10 more. It passes only with N oscillator cycles in every feedback
   period, code moves both ways before the step, and every move after the step of the right
   sign.
2. The settling run: osc.va and behavioural dividers with the divider timing that the transistor
   run measured, ref_buf and pd on transistors, the same logic. It takes the same step, settles
   and holds 32 cycles, and gives the lock figures.

The model is pinned to the ideal code that the transistor run tracked before the step, and
agree_pct compares the phase recovered over the ten cycles after it. `make whole CORNER=...` runs
the whole loop on transistors.

LOOP_TABLE

The loop holds where its detector flips, 8 to 13 ps late, while the detector bench reads the same
detector within 2 ps of zero. The difference is not traced yet (doc/loop-held-offset.md).

## Model

benches/model_bench.py fits osc.va at the corner and runs the model: the random-jitter budget
(impulse sensitivity from charge kicks and .noise of the ring stage, the bias and arrays and the
reference, through model/budget.py over 2^16 reference cycles), jitter transfer at N = 12, 16 and
18, a drift ramp across the major carries, and three cold starts in auto mode from power-up to
LOCK (doc/model-bench.md, doc/jitter-budget.md). Every figure is a model estimate.

MODEL_TABLE

Random jitter was in the nanoseconds until the bias was filtered: the flicker noise of the bias
core, mirrored 60 times into vbp, moved the whole ring current (doc/model-bias-noise.md,
doc/bias-noise.md). Peaking at N = 12 is above 1 dB at every corner. With the bias quiet the
detector-input jitter is about 5 ps, half the plan's, so the bang-bang gain at 600 MHz is about
twice the plan's (doc/model-peaking-n12.md).

## Run time

RUN_TIME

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
| `make whole CORNER=tt` | the whole loop on transistors at one corner (benches/loop.toml: the step, 40 settling and 32 held cycles on transistors; about two CPU hours) |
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
| benches/ | ngspice decks for the blocks, loop.py for the model and the closed loop, measure.py for waveform measurements |
| model/ | osc.va (behavioural oscillator) and the co-simulation wrapper of the logic |
| rtl/, tb/ | the logic and its self-checking benches |
| flow/ | OpenROAD-flow-scripts settings, constraints and the flow script |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, and faults/ with the planted test bugs |
| doc/ | design review, engineering notes and one note per design failure |
