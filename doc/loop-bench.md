# Closed-loop bench

benches/loop.py runs the loop in ngspice at one corner with the product RTL in d_cosim under
Icarus, wrapped by model/annlock_cosim.sv, which resets the logic and writes its registers. As
bench `loop` it gives the lock, agreement and power rows. In CI it runs the two runs that the
specification allows in place of a closed loop on transistors over 30 minutes a corner
(`--short`), and `make whole` runs the whole loop on transistors (benches/loop.toml).

## Runs

Each bench run makes these ngspice runs, in order. Every run takes the same reference source: a
50 MHz square wave with 1 ns edges from 20 to 80 %, through 50 ohm into ref_in, with 10 fF of pin
and wire at the pin beside ref_buf's own input.

| run | contents | gives |
|---|---|---|
| oscillator sweep and band | bias, both arrays and the ring, codes through the kit buffers, ck_dco loaded by div_fb (held by align), div8, pd, out_buf into 1 pF and 8 fF of wire | preset codes, osc.va fit, code-step lag |
| transistor run (`transistor_placed`) | every analog block on transistors with the wires between them, kit buffers at the logic pins, preset mode, 8 cycles in lock, the 100 ps step and 10 cycles (64 with `make whole`) | gate, `analog_mw`, `latency_ns`, `recovered_ps`, divider timing, ideal code |
| settling run (`model_settling`) | osc.va and behavioural dividers with the transistor run's divider timing, ref_buf and pd on transistors, the same logic and reference, 8 cycles, the step, 32 settling and 32 held cycles | `phase_pp_ps`, `settle_ns` (two-run form), `model_recovered_ps` |

The sweep holds four coarse codes at fine 32, and a cubic through them gives the coarse code of
the band run, which steps the fine code from 0 to 63 there. A second band run follows only if the
target then needs a fine code outside 8 to 55.

Every loop deck carries the wires between the blocks that the block benches estimate: 8 fF on
ck_dco, 5 fF on fb beside div_fb's own 2 fF, and 5 fF on each of dsp_ck, bb_d and bb_t. pd is
centred for that fb load (Held phase error of about 10 ps).

The transistor run is one ngspice run from the operating point. The logic comes out of reset
holding the preset codes and the bias is held on from power-up, so the operating point has the
arrays and the bias settled. The registers are written with the reference at 200 MHz, which
the logic does not depend on, and preset mode goes from align straight to TRACK.

## Placing the reference

The control script stops the transient three times and then places the tracking reference:

1. When align falls, the setup reference is held low after the edge that released it.
2. At the first feedback edge after the release, the script reads that edge and the N oscillator
   periods from align falling, which is one feedback period at the preset codes with the
   dividers' real load pattern.
3. The tracking reference then starts so that its first edge reaches the detector with the next
   feedback edge, and it runs at that feedback period.

The reference is a B-source whose start, period and hold are DC sources that the script alters
while the run is stopped. Its frequency is therefore the oscillator's frequency at the preset
over N, and the bench fails if that is more than 1000 ppm from 50 MHz (`ref_offset_ppm`). With
the ideal code exactly at the preset, the transistor run starts in lock whatever the fit's
error, and no separate frozen run corrects the preset. The tracking loop reads a slightly
different ideal code (32.09 against the preset 32 at tt, 12 ppm of frequency), and where that
difference comes from has not been traced. The first feedback edge meets a reference held
low, and the filter is still in ACQUIRE then.

The settling run is placed the same way but on its own first feedback edge, and runs at the
transistor run's reference period. Its behavioural divider is not restarted by align, because
the placement follows fb wherever it falls.

## Gate

The transistor run shows a loop that tracks only if all of these hold:

- every feedback period from the first aligned edge holds N oscillator cycles (`short_count_errors`);
- the fine code moves both up and down in the 8 cycles before the step (`short_moves_up`,
  `short_moves_down`);
- every move of the code after the step has the sign of the phase error behind it, taken from
  the detector's flip point in the same run (`short_sign_errors`). `short_corrections` counts those moves, and none is a pass: after a step
  well above the dither the code can hold at its lower value for tens of cycles.

Each code change is traced to its cause through the last bb_t toggle before it and the last
feedback edge before that toggle. A loop that stops correcting shows no moves both ways before the
step, and a loop that corrects once and then stops recovers less phase than the settling run. The
lock figures `phase_pp_ps` and `settle_ns` are printed only when the gate passes and the settling
run settles, and the bench exits with an error otherwise.

## Agreement

After a step well above its dither a bang-bang loop slews at (code - ideal code) dtau a cycle, so
the ideal code's fraction sets the slew. The transistor run gives its ideal code from the 8
cycles before the step: the time-weighted fine code over that span, corrected by the phase the
loop gained or lost over it (`ideal_code`). Over a span T the error moves by T (k_f / f) times the
ideal code less the mean code, so the reading holds while the loop is still walking to its flip
point, and a reading of 0.1 ps over 140 ns resolves 0.005 of a fine step at tt. The settling run is
pinned so that osc.va runs at N times the reference at that code, and it is driven at the same
reference period, so both loops share the fraction.

`agree_pct` is the difference between the phase recovered over the 10 cycles after the step in the
two runs, in percent of the transistors' figure, each read from a straight line through the 10
phase errors.

The 8 cycles first planned before the step were too few at tt while the loop held 10 ps late
(Held phase error of about 10 ps): it walked from the placed zero to its flip point and moved
the code one way only, so 12 cycles were run. With the wires between the blocks the loop starts
at its flip point. The cycles before the step do not depend on their number, and in the 12-cycle
runs with the wires the code moved both ways within 8 cycles (up at cycle 0 and down at cycle 2 at
tt, up at 1 and 2 and down at 7 at ff), so the lead is 8 cycles again.

## Whole loop on transistors

`make whole CORNER=ss` runs bench loop from benches/loop.toml: the transistor run goes on for the
settling and held cycles, and the settling run is pinned to it. It was run at ss on the release
before the wires between the blocks and the changes of Run time of the transistor loop (12 cycles
before the step, 40 settling and 32 held), in a scratch copy on a machine shared with other runs.
It took 58.2 min wall and 57.8 min CPU (ngspice CPU: oscillator sweep 109 s, two band runs 156 and
160 s, transistor run 2712 s, settling run 312 s).

| figure | transistors | settling run | difference |
|---|---|---|---|
| settling within 20 ps of the held mean | 500.95 ns | 480.96 ns | -4.0 % |
| held peak-to-peak, last 32 cycles | 10.10 ps | 9.05 ps | |
| held mean | +11.58 ps | +17.31 ps | |
| phase recovered over 10 cycles after the step | 30.02 ps | 29.13 ps | -3.0 % (agree_pct 2.97) |
| detector flip point | +9.63 ps | +15.26 ps | |

The transistors settle and hold as the settling run does, within 4 % on settling. The bench still
failed, on its own gate: 3 of the 9 moves after the step had the sign opposite to the phase error
behind them (`short_sign_errors = 3`), so it printed no lock figures. All three came in the held
cycles, from errors of +9.5, +7.3 and +5.3 ps, below the detector's flip point in that run
(+9.63 ps). The detector judged them early, as a detector 9.6 ps off centre must, and the loop
slowed down. The gate takes mid-rail at the pins as the zero of the error, which holds for the
two-run form, where every move after the step has an error of 50 ps or more, but not for the
held dither of the whole run.

Two changes followed:

- The wires between the blocks, now in the decks, bring the flip point to within 3 ps of zero,
  which narrows the band of errors that the detector calls the other way but does not close it.
- The sign test now takes the error against the run's own flip point (`pd_flip_ps`). Against it
  all 9 moves of the ss run have the right sign (the gate run again on that run's waveforms). In
  the two-run form every move after the step has an error of 50 ps or more, so its verdicts do
  not change.

## Measurements

- Phase error is fb minus ref at the detector inputs, both at vdd/2 on the rising edge, once per
  reference cycle. A positive error means a late feedback edge.
- Settling is counted from the reference edge that carries the step to the first edge after which
  the error stays within 20 ps of its mean over the held cycles.
- Power is the mean of vdd times the current of the analog supply from the first tracking edge to
  the end of the transistor run, with out_buf and the 1 pF spine. The kit buffers at the logic
  pins run from a separate source, as they belong to the logic's share.
- Latency runs from the feedback edge behind a code change to the change at the fine array's input
  (50 % after the kit buffer). The figure is the longest.
- `lock_mean_ps` is the mean phase error over the cycles before the step, `pd_flip_ps` the error at
  which the detector's latch output turns from early to late over the run's tracking cycles, and
  `lock_code` the time-weighted fine code before the step.
- `fb_delay_ps`, `fb_edge_ps` and `dsp_delay_ps` are div_fb's and div8's delays from the rising
  edge of ck_dco and fb's 20-80 % rise, which the settling run's dividers take.

## Model

osc.va integrates the fitted frequency into a phase node and drives a smooth function of the
phase. The band run steps the fine code from 0 to 63 and holds each for 60 and 100 ns, so the
fine step comes from settled frequencies read over whole div8 cycles. The same step gives the
code-step lag: the frequency over 8-period windows from 3 ns to 80 ns after the step is fitted to
a first-order lag, and osc.va moves (1 - lag_share) of a code step at once and the rest with
lag_tau. The first 3 ns are left out because the drivers and the ring take two or three periods to
follow a code.

The settling run's dividers are XSPICE flip-flops and look-up tables. Their delays from ck_dco and
their output edges are the transistor run's, and at N = 16 the filter clock comes from the same
counter as fb, with the phase between them that the transistor run showed. ref_buf and pd are the
transistor subcircuits, driven by osc.va and the divider bridges.

## Accuracy

Every run takes reltol 1e-3 with device bypass off (the note on oscillator ringing from device
bypass). ngspice runs the transistor and settling runs at trtol 1, because they hold XSPICE
devices, and a looser tolerance left several ps of noise on the feedback edges (Run time of the
transistor loop). osc.va bounds its time step so that the bridge into the dividers sees each edge of
ck_dco within 2 ps.

## Results

Bench loop, two-run form, N = 16, every block a schematic with the wires between the blocks
(`signoff sim signoff/annlock.toml loop --corner CORNER`, scratch copies of this release). The
release before, without the wires and with 12 cycles before the step and 40 settling cycles, is
beside it (clean-clone CI run of that release).

| figure | tt | tt before | ss | ss before | ff | ff before | run |
|---|---|---|---|---|---|---|---|
| phase_pp_ps | 13.14 | 5.83 | 7.91 | 9.48 | 19.48 | 10.51 | settling run |
| settle_ns | 321 | 361 | 481 | 481 | 281 | 261 | settling run |
| agree_pct | 5.52 | 4.70 | 0.92 | 2.38 | 10.83 | 7.01 | both runs |
| recovered_ps | 44.90 | 40.33 | 27.81 | 30.02 | 49.31 | 60.26 | transistor run |
| model_recovered_ps | 47.38 | 42.23 | 28.07 | 29.31 | 54.65 | 56.0 | settling run |
| analog_mw | 10.21 | 10.19 | 8.85 | 8.84 | 11.94 | 11.91 | transistor run, 1 pF load included |
| latency_ns | 9.50 | 9.49 | 17.11 | 17.09 | 15.69 | 15.68 | transistor run |
| short_count_errors, short_sign_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | transistor run |
| short_moves_up, short_moves_down | 3, 2 | 3, 2 | 2, 1 | 2, 1 | 2, 1 | 3, 2 | transistor run |
| pd_flip_ps | 0.96 | 8.25 | -0.27 | 10.31 | 2.83 | 8.79 | transistor run |
| lock_mean_ps | 0.98 | 9.11 | 2.66 | 10.25 | 7.82 | 9.13 | transistor run |
| fb_edge_ps | 63.2 | 40.3 | 74.7 | 49.9 | 57.1 | 35.0 | transistor run |
| ideal_code, preset | 32.11, 32 | 31.91, 32 | 42.96, 43 | 42.79, 43 | 34.05, 34 | 34.06, 34 | transistor run |

The ff run repeated the first 8 cycles of a 12-cycle run with the wires to 0.1 ps (1.9, 9.1,
14.3, 13.9, 11.1, 7.6, 3.8 and 0.9 ps), since the cycles before the step do not depend on how many
there are.

The wires moved the figures that depend on the detector. The flip point came to within 3 ps of
zero at every corner. fb's edge is slower, so the settling run's bridge takes a slower ramp, and
the recovered phase over the ten cycles after the step depends on where the dither stands when the
step comes, which moved with the held phase. The phase recovered by the transistors at ff went from
60.3 to 46.5 ps with the wires alone (12 cycles before the step) and 49.3 ps with 8,
and agree_pct from 7.0 to 16.1 % and then 10.8 %. That spread of about 10 % from the dither's
state at the step is the method's own, and it leaves the row with less than a factor of two of
margin at ff.

phase_pp_ps at ff doubled because the held cycles now start 8 cycles earlier: the settling run
overshoots to +19.8 ps and drifts back over 16 cycles, and the last 32 cycles now hold the end of
that drift. The settling time itself is unchanged.

The oscillator's response to a fine-code step is almost all immediate: the fitted lag carries
-2 to 5 % of the step in the band runs at tt, ss and ff, and its time constant is poorly defined
(7.5 to 38 ns). A recovery of vbp with a time constant near 20 ns, as the plan expected, moves
the frequency by little.

What set the agreement was the pin. Pinned to the frequency that the transistor run read at the
preset with the filter held, the settling run at tt recovered 46.1 ps against 31.7 ps (45 %),
because the ideal code in tracking lay 0.58 of a fine step below the preset (an earlier tt run of
this release). Pinned to the ideal
code, the same transistor run gave 34.5 ps against 31.7 ps (8.8 %), and a later run of that
release 2.0 %. What is left after the pin is mostly the dither's state at the step (Results).
