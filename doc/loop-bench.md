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
| oscillator sweep and band | bias, both arrays and the ring, codes through the kit buffers, ck_dco loaded by div_fb (held by align), div8, pd and out_buf into 1 pF | preset codes, osc.va fit, code-step lag |
| transistor run (`transistor_placed`) | every analog block on transistors, kit buffers at the logic pins, preset mode, 12 cycles in lock, the 100 ps step and 10 cycles (72 with `make whole`) | gate, `analog_mw`, `latency_ns`, `recovered_ps`, divider timing, ideal code |
| settling run (`model_settling`) | osc.va and behavioural dividers with the transistor run's divider timing, ref_buf and pd on transistors, the same logic and reference, 12 cycles, the step, 40 settling and 32 held cycles | `phase_pp_ps`, `settle_ns` (two-run form), `model_recovered_ps` |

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
different ideal code (39.67 against the preset 40 at tt, 43 ppm of frequency), and where that
difference comes from has not been traced. The first feedback edge meets a reference held
low, and the filter is still in ACQUIRE then.

The settling run is placed the same way but on its own first feedback edge, and runs at the
transistor run's reference period. Its behavioural divider is not restarted by align, because
the placement follows fb wherever it falls.

## Gate

The transistor run shows a loop that tracks only if all of these hold:

- every feedback period from the first aligned edge holds N oscillator cycles (`short_count_errors`);
- the fine code moves both up and down in the 12 cycles before the step (`short_moves_up`,
  `short_moves_down`);
- every move of the code after the step has the sign of the phase error behind it
  (`short_sign_errors`). `short_corrections` counts those moves, and none is a pass: after a step
  well above the dither the code can hold at its lower value for tens of cycles.

Each code change is traced to its cause through the last bb_t toggle before it and the last
feedback edge before that toggle. A loop that stops correcting shows no moves both ways before the
step, and a loop that corrects once and then stops recovers less phase than the settling run. The
lock figures `phase_pp_ps` and `settle_ns` are printed only when the gate passes and the settling
run settles, and the bench exits with an error otherwise.

## Agreement

After a step well above its dither a bang-bang loop slews at (code - ideal code) dtau a cycle, so
the ideal code's fraction sets the slew. The transistor run gives its ideal code from the 12
cycles before the step: the time-weighted fine code over that span, corrected by the phase the
loop gained or lost over it (`ideal_code`). Over a span T the error moves by T (k_f / f) times the
ideal code less the mean code, so the reading holds while the loop is still walking to its flip
point, and a reading of 0.1 ps over 220 ns resolves 0.004 of a fine step at tt. The settling run is
pinned so that osc.va runs at N times the reference at that code, and it is driven at the same
reference period, so both loops share the fraction.

`agree_pct` is the difference between the phase recovered over the 10 cycles after the step in the
two runs, in percent of the transistors' figure, each read from a straight line through the 10
phase errors.

The 8 cycles first planned before the step were too few at tt: the loop walked from the placed
zero to its flip point near +10 ps (Held phase error of about 10 ps) and moved the code one way
only, so the gate failed a loop that was tracking. With 12 cycles it shows moves both ways.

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
bypass). osc.va bounds its time step so that the bridge into the dividers sees each edge of
ck_dco within 2 ps.

## Results

Bench loop, two-run form, N = 16, every block a schematic (`signoff sim signoff/annlock.toml loop
--corner CORNER`, scratch copies of this release; the tt run's waveforms were read again after
the gate stopped requiring a move after the step). The transistor run at ss did not finish (Run
time of the transistor loop, Where it stands).

| figure | tt | ff | run |
|---|---|---|---|
| phase_pp_ps | 13.17 ps | 11.78 ps | settling run |
| settle_ns | 381 ns | 281 ns | settling run |
| agree_pct | 2.02 % | 11.28 % | both runs, recovered phase over 10 cycles |
| recovered_ps, model_recovered_ps | 38.79, 38.01 ps | 45.74, 50.90 ps | transistor run, settling run |
| analog_mw | 10.18 mW | 10.84 mW | transistor run, 1 pF load included |
| latency_ns | 17.00 ns | 8.17 ns | transistor run |
| short_count_errors, short_sign_errors | 0, 0 | 0, 0 | transistor run |
| short_moves_up, short_moves_down, short_corrections | 2, 2, 0 | 5, 3, 2 | transistor run |
| ideal_code, preset | 39.67, 40 | 33.66, 34 | transistor run |
| model_lag_share, model_lag_tau_ns | 0.009, 50 ns | -0.016, 7.5 ns | band run |

The oscillator's response to a fine-code step is almost all immediate: the fitted lag carries
-2 to 5 % of the step in the band runs at tt, ss and ff, and its time constant is poorly defined
(7.5 to 38 ns). A recovery of vbp with a time constant near 20 ns, as the plan expected, moves
the frequency by little.

What set the agreement was the pin. Pinned to the frequency that the transistor run read at the
preset with the filter held, the settling run at tt recovered 46.1 ps against 31.7 ps (45 %),
because the ideal code in tracking lay 0.58 of a fine step below the preset (an earlier tt run of
this release). Pinned to the ideal
code, the same transistor run gave 34.5 ps against 31.7 ps (8.8 %), and the run in the table 2.0 %.
At ff the model recovers 11 % more than the transistors, and why has not been traced.
