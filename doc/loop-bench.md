# Closed-loop bench

benches/loop.py runs the loop in ngspice at one corner with the product RTL in d_cosim under
Icarus, wrapped by model/annlock_cosim.sv, which resets the logic and writes its registers. As
bench `loop` it gives the lock, agreement and power rows. In CI it runs the two runs that the
specification allows in place of a closed loop on transistors over 30 minutes a corner
(`--short`), and `make whole` runs the whole loop on transistors (benches/loop.toml).

The options below change the runs for a variant, and CI takes their defaults.

| option | default | sets |
|---|---|---|
| `--divide` | 16 | N |
| `--step-ps` | +100 | reference phase step, positive for a later reference |
| `--lead` | 8 | tracking cycles before the step on transistors |
| `--settle-only` | off | reruns only the settling run against the transistor run in `$SIGNOFF_DIR` (development only) |

## Runs

Each bench run makes these ngspice runs, in order. Every run takes the same reference source: a
50 MHz square wave with 1 ns edges from 20 to 80 %, through 50 ohm into ref_in, with 10 fF of pin
and wire at the pin beside ref_buf's own input.

| run | contents | gives |
|---|---|---|
| oscillator sweep and band | bias, both arrays and the ring, codes through the kit buffers, ck_dco loaded by div_fb (held by align), div8, pd, out_buf into 1 pF and 8 fF of wire | preset codes, osc.va fit, code-step lag |
| local run (`osc_local`) | as the band run, the preset less 8 and plus 8 | fine step of osc.va |
| transistor run (`transistor_placed`) | every analog block on transistors with the wires between them, kit buffers at the logic pins, preset mode, 8 cycles in lock, the 100 ps step and 10 cycles (96 with `make whole`) | gate, `analog_mw`, `latency_ns`, `recovered_ps`, divider timing, ideal code |
| settling run (`model_settling`) | osc.va and behavioural dividers with the transistor run's divider timing, ref_buf and pd on transistors, the same logic and reference, 8 or more cycles, the step, 64 settling and 32 held cycles | `phase_pp_ps`, `settle_ns` (two-run form), `model_recovered_ps` |

The sweep holds four coarse codes at fine 32, and a cubic through them gives the coarse code of
the band run, which steps the fine code from 0 to 63 there. A second band run follows only if the
target then needs a fine code outside 8 to 55. The local run then holds the preset less 8 and
plus 8 (30 and 50 ns, each read over its second half in whole div8 cycles), which give osc.va its
fine step.

Every loop deck carries the wires between the blocks that the block benches estimate: 8 fF on
ck_dco, 5 fF on fb beside div_fb's own 2 fF, and 5 fF on each of dsp_ck, bb_d and bb_t. pd is
centred for that fb load (Held phase error of about 10 ps).

The transistor run is one ngspice run from the operating point. The logic comes out of reset
holding the preset codes and the bias is held on from power-up, so the operating point has the
arrays and the bias settled. The registers are written with a setup reference faster than the
chip's own, and preset mode goes from align straight to TRACK. The setup period follows N
(10 ns at N = 12, 7.5 ns at 16, 6.67 ns at 18), so that the logic's filter-clock watchdog, 16
silent reference cycles, spans 1.5 times the 8 filter periods that dsp_ck takes to its first
alive toggle after enable (Loop bench stalls before align at N = 12).

## Placing the reference

The control script stops the transient three times and then places the tracking reference:

1. When align falls, the setup reference is held low after the edge that released it.
2. At the first feedback edge after the release, the script reads that edge and the N oscillator
   periods from align falling, which is one feedback period at the preset codes with the
   dividers' real load pattern.
3. The tracking reference then starts so that its first edge reaches the detector with the next
   feedback edge, and it runs at that feedback period.

The reference is a B-source whose start, period, hold and step are DC sources that the script
alters while the run is stopped. Its frequency is therefore the oscillator's frequency at the preset
over N, and the bench fails if that is more than 1000 ppm from 50 MHz (`ref_offset_ppm`). With
the ideal code exactly at the preset, the transistor run starts in lock whatever the fit's
error, and no separate frozen run corrects the preset. The tracking loop reads a slightly
different ideal code (32.09 against the preset 32 at tt, 12 ppm of frequency), and where that
difference comes from has not been traced. The first feedback edge meets a reference held
low, and the filter is still in ACQUIRE then.

The step is set the same way. The script stops a quarter period before the tracking edge that is
to carry it, where the source is low and flat, and sets the step source, so every later edge
comes that much later.

The settling run is placed the same way but on its own first feedback edge, and runs at the
transistor run's reference period. Its feedback counter is held by align and its filter clock
runs on, as on the die, and the counter leaves the hold where its first fb edge meets dsp_ck at
the transistor run's phase (Settling run's filter clock at N = 12 and 18). Its step waits for the
transistor run's decision (Agreement).

## Gate

The final gear's proportional step is below one fine code (Kp = kp8 / 8, from the coarse code),
and a first-order sigma-delta at dsp_ck renders the filter's held target T = I + e Kp into the
6-bit fine code. The fine pins therefore move by one code at nearly every dsp_ck edge, whether the
filter moved or not, and a filter that has stopped still dithers its pins. The gate judges the
target instead. model/annlock_cosim.sv carries the logic's `target` register (6 whole and 10
fraction bits) out on the port `target_probe`, and both runs bridge it to the nodes target15 to
target0 and write them with the waveforms. The target moves once at every decision, by Ki when
the decision repeats and by 2 Kp + Ki when it turns, always in the direction of the decision.

The transistor run shows a loop that tracks only if all of these hold:

- every feedback period from the first aligned edge holds N oscillator cycles (`short_count_errors`);
- the target moves both up and down in the 8 cycles before the step (`short_moves_up`,
  `short_moves_down`);
- every move of the target after the step has the sign of the phase error behind it, taken from
  the detector's flip point in the same run (`short_sign_errors`). `short_corrections` counts
  those moves.

Each target move is traced to its cause through the last bb_t toggle before it and the last
feedback edge before that toggle. A filter that does not move fails, and so does one that moves
only one way before the step. A loop that corrects once and then stops recovers less phase than
the settling run (Agreement). The settling run must settle before its held cycles begin, so that
`phase_pp_ps` is read on a loop in lock. The lock figures `phase_pp_ps` and `settle_ns` are
printed only when the gate passes and the settling run settles in time, and the bench exits with
an error otherwise. The plot shows the target of each run, with its fine pins faint behind it.

## Agreement

After a step well above its dither a bang-bang loop slews at (mean code - ideal code) dtau a
cycle. With whole codes only, the ideal code's fraction set the slew. The sigma-delta lets the
integrator hold the fraction, so the mean code after the step is close to the ideal code plus or
minus Kp, but the integrator still sits a little off the ideal code when the step comes, and that
offset is a large share of Kp. The transistor run gives its ideal code from the 8
cycles before the step: the time-weighted fine code on the pins over that span, corrected by the phase the
loop gained or lost over it (`ideal_code`). Over a span T the error moves by T (k_f / f) times the
ideal code less the mean code, so the reading holds while the loop is still walking to its flip
point, and a reading of 0.1 ps over 140 ns resolves 0.005 of a fine step at tt. The settling run is
pinned so that osc.va runs at N times the reference at that code, and it is driven at the same
reference period, so both loops share the fraction.

Both loops must also take the step in the same state. The target is I + e Kp, where e is the
last decision, and the filter loads a decision about 0.85 of a reference cycle after its fb edge.
The decision before the step therefore holds the code 2 Kp apart for most of the first cycle
after it, which at ss (Kp = 3/4) is about 2.5 ps at the first sample and 9 % of the phase
recovered over ten cycles. Each run drew that decision independently, so the figure read the
dither. The settling run now takes its step at the first tracking edge, from the transistor
run's step edge on, whose previous decision (the detector's latch, read a quarter period before
the edge) equals the transistor run's, and only at edges that meet dsp_ck at the same phase. It
tries six such edges and fails if none matches. The sigma-delta's residue at the step is not
matched. It is bounded by one code over one filter period, about 1.3 ps at tt.

osc.va takes its fine step from the local run around the preset, where the loop sits, and not
from the step from fine 0 to 63, which still gives the lag. The two differ by 0.2 to 1.9 % at
every corner and N that was run, so the static array is close to linear around every preset.
The ring moves by a different amount a code while the sigma-delta dithers the pins, and osc.va
does not model that yet (Agreement read from the dither at the step).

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
settling and held cycles (8 before the step, 64 settling and 32 held), and the settling run is
pinned to it. It was run at ss on the logic and blocks of this release, with the wires between
the blocks and the fractional final gear (Kp 3/4, Ki 6/1024 at coarse 149), in a scratch copy on a
machine shared with other runs. It took about 73 min wall (ngspice CPU: oscillator sweep 105 s,
band run 136 s, transistor run 3607 s, settling run 412 s).

| figure | transistors | settling run | difference |
|---|---|---|---|
| settling within 20 ps of the held mean | 960.89 ns | 840.90 ns | -12.5 % |
| held peak-to-peak, last 32 cycles | 5.10 ps | 4.80 ps | |
| held mean, last 32 cycles | +1.65 ps | +6.14 ps | |
| phase recovered over 10 cycles after the step | 12.72 ps | 14.95 ps | +17.5 % (agree_pct 17.52) |
| detector flip point | +0.19 ps | +5.31 ps | |

The run passed its gate: a whole count in every feedback period, moves both ways before the step,
and all 95 moves after it of the right sign against the run's own flip point, the held dither
included. The transistors recover the step at about 1.8 ps a cycle against 2.0 in the settling
run (98 ps in 56 cycles against 95 ps in 47), so the model settles 12.5 % early. The recovery over
the first ten cycles shows nearly the same ratio, so agree_pct at ss (17.5 % here, 17.66 % in the two-run form) is this difference of
slew and not dither. The slew is Kp times the fine step, and that settling run took its fine
step from the band run's step from fine 0 to 63 (0.0793 MHz), so the transistors slewed as if the
step near fine 43 were about 13 % smaller than that average at ss. A static reading from fine 35
to 51 on this branch is within 0.4 % of the average, so the difference is not a static one
(Agreement read from the dither at the step). The whole loop was not run again on this branch.
The held dither agrees within 0.3 ps.

An earlier whole run at ss, before the wires between the blocks and with the integer final gear
(12 cycles before the step, 40 settling and 32 held), settled in 500.95 ns against the model's
480.96 ns and held 10.10 ps peak to peak, but failed its sign gate on three dither moves below
that run's 9.63 ps flip point, when the gate still took mid-rail at the pins as zero. The sign
test now takes the error against the run's own flip point (`pd_flip_ps`).

## Measurements

- Phase error is fb minus ref at the detector inputs, both at vdd/2 on the rising edge, once per
  reference cycle. A positive error means a late feedback edge.
- Settling is counted from the reference edge that carries the step to the first edge after which
  the error stays within 20 ps of its mean over the held cycles.
- Power is the mean of vdd times the current of the analog supply from the first tracking edge to
  the end of the transistor run, with out_buf and the 1 pF spine. The kit buffers at the logic
  pins run from a separate source, as they belong to the logic's share.
- Latency runs from the feedback edge behind a target move to that move on the probe, which the
  same dsp_ck edge loads with the fine code. The figure is the longest. The probe leaves d_cosim
  with the pins but has no kit buffer, so the figure is about 0.1 ns below the delay to the fine
  array's input.
- `lock_mean_ps` is the mean phase error over the cycles before the step, `pd_flip_ps` the error at
  which the detector's latch output turns from early to late over the run's tracking cycles, and
  `lock_code` the time-weighted fine code on the pins before the step. The log gives the
  target's mean over the same span beside it.
- `fb_delay_ps`, `fb_edge_ps` and `dsp_delay_ps` are div_fb's and div8's delays from the rising
  edge of ck_dco and fb's 20-80 % rise, which the settling run's dividers take.

## Model

osc.va integrates the fitted frequency into a phase node and drives a smooth function of the
phase. Its fine step comes from the local run (Agreement). The band run steps the fine code
from 0 to 63 and holds each for 60 and 100 ns, which gives the code-step lag: the frequency over 8-period windows from 3 ns to 80 ns after the step is fitted to
a first-order lag, and osc.va moves (1 - lag_share) of a code step at once and the rest with
lag_tau. The first 3 ns are left out because the drivers and the ring take two or three periods to
follow a code.

The settling run's dividers are one machine of XSPICE flip-flops and look-up tables. Their delays
from ck_dco and their output edges are the transistor run's, and the feedback counter leaves
align where fb meets dsp_ck at the transistor run's phase, at every N. ref_buf and pd are the
transistor subcircuits, driven by osc.va and the divider bridges.

## Accuracy

Every run takes reltol 1e-3 with device bypass off (the note on oscillator ringing from device
bypass). ngspice runs the transistor and settling runs at trtol 1, because they hold XSPICE
devices, and a looser tolerance left several ps of noise on the feedback edges (Run time of the
transistor loop). osc.va bounds its time step so that the bridge into the dividers sees each edge of
ck_dco within 2 ps.

## Results

Bench loop, two-run form, every block a schematic with the wires between the blocks, runs of this
branch outside CI (`signoff sim` with the options of each column in a scratch configuration, three
runs at once on a machine shared with other jobs). At N = 12 and 18 the settling run is a rerun
against the full run's transistor run (`--settle-only`), because the full runs' own settling
runs came from an earlier form of the step search and were stopped. The fine step is the static
step from the preset less 8 to plus 8.

| figure | tt | ss | ss, lead 9 | tt, -100 ps | ff | tt, N = 12 | tt, N = 18 |
|---|---|---|---|---|---|---|---|
| step edge, transistors and settling run | 8, 9 | 8, 8 | 9, 10 | 8, 9 | 8, 9 | 8, 8 | 8, 8 |
| agree_pct | 5.04 | 0.97 | 4.36 | 14.15 | 17.67 | 2.23 | 2.67 |
| recovered_ps, transistors | 15.98 | 16.10 | 14.92 | 16.38 | 18.36 | 16.35 | 14.30 |
| model_recovered_ps | 15.17 | 16.26 | 15.57 | 14.06 | 15.12 | 16.72 | 14.68 |
| phase_pp_ps | 6.18 | 4.18 | 4.54 | 4.37 | 5.81 | 5.73 | 4.57 |
| settle_ns | 821 | 781 | 781 | 921 | 801 | 821 | 881 |
| fine step of osc.va, MHz | 0.1050 | 0.0796 | 0.0796 | 0.1050 | 0.1362 | 0.1252 | 0.0972 |
| short_count_errors, short_sign_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| short_moves_up, short_moves_down | 5, 3 | 5, 3 | 6, 3 | 5, 3 | 4, 4 | 4, 4 | 4, 4 |
| latency_ns | 15.66 | 13.26 | 13.26 | 15.66 | 16.85 | 20.67 | 13.99 |
| analog_mw | 10.21 | 8.86 | 8.86 | 10.21 | 11.93 | 9.16 | 10.73 |
| ideal_code, lock_code | 32.01, 31.89 | 43.14, 43.17 | 43.17, 43.17 | 32.01, 31.89 | 34.01, 33.86 | 10.01, 10.04 | 34.97, 34.87 |
| setup period, align released | 7.5, 176.25 ns | 7.5, 176.25 ns | 7.5, 176.25 ns | 7.5, 176.25 ns | 7.5, 176.25 ns | 10, 235.00 ns | 6.67, 156.75 ns |
| wall | 25.6 min | 18.7 min | 19.0 min | 22.4 min | 27.3 min | 19.1 + 4.5 min | 20.8 + 5.5 min |

Every run passed its gate, and N = 12 and 18 now run through to it. The CI release before read
3.80, 17.66 and 6.61 % at tt, ss and ff with the step at the same edge in both runs and the
decision before it drawn in each. With the decision matched the figure moves by a few per cent
with the step's placement (ss at the eighth and ninth decision, 0.97 and 4.36 %, and tt with the
settling run's step held to edge 15, 7.64 % against 5.04 %), but it still moves with the step's
sign and reads 17.67 % at ff, where the settling run slews more slowly than the transistors.
That rest is the ring's response to the sigma-delta's dither, which osc.va does not model
(Agreement read from the dither at the step).

The longer setup period moved align's release against the free-running div8, so dsp_ck now meets
fb at phase 4 at tt, 2 at ss and 5 at ff, against the release before. latency_ns rose at tt
(9.41 to 15.66 ns) and ff (15.61 to 16.85 ns) and fell at ss (17.01 to 13.26 ns), and the held
dither at tt rose from 4.02 to 6.18 ps with the longer latency. On the die the phase is set by
where the enable falls, so every value is one the chip can take. The local run added 44 to 84 s
of ngspice CPU to each run, and the setup about 50 ns of transistor run at N = 16. ff took 27.3
min wall with two other loop runs beside it, against the 28 min budget. The tt run was repeated
on the last commit of this branch (`signoff sim signoff/annlock.toml loop --corner tt`) and gave
every figure again, in 22.7 min wall and 22.5 min of ngspice CPU.

## Results of the fractional final gear

Bench loop, two-run form, N = 16, every block a schematic with the wires between the blocks, the
final gear at Kp = kp8 / 8 with the sigma-delta (`signoff sim signoff/annlock.toml loop --corner
CORNER`, three corners at once in scratch copies of the working tree with the fractional-Kp RTL).
The coarse code puts kp8 at 5 at tt (coarse 97), 6 at ss (149) and 4 at ff (60), so Kp is 5/8,
3/4 and 1/2 of a fine code. The release before, at Kp = 1 and Ki = 2^-7 with 32 settling cycles,
is beside it (scratch copies of that release).

| figure | tt | tt before | ss | ss before | ff | ff before | run |
|---|---|---|---|---|---|---|---|
| phase_pp_ps | 3.93 | 13.14 | 4.46 | 7.91 | 5.57 | 19.48 | settling run |
| settle_ns | 721 | 321 | 941 | 481 | 821 | 281 | settling run |
| agree_pct | 8.29 | 5.52 | 0.36 | 0.92 | 2.51 | 10.83 | both runs |
| recovered_ps | 17.28 | 44.90 | 14.21 | 27.81 | 15.86 | 49.31 | transistor run |
| model_recovered_ps | 18.71 | 47.38 | 14.26 | 28.07 | 15.46 | 54.65 | settling run |
| analog_mw | 10.21 | 10.21 | 8.85 | 8.85 | 11.94 | 11.94 | transistor run, 1 pF load included |
| latency_ns | 9.41 | 9.50 | 17.01 | 17.11 | 15.61 | 15.69 | transistor run |
| short_count_errors, short_sign_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | transistor run |
| short_moves_up, short_moves_down | 5, 3 | 3, 2 | 4, 4 | 2, 1 | 4, 4 | 2, 1 | transistor run |
| short_corrections | 9 | 2 | 9 | 1 | 9 | 1 | transistor run |
| pd_flip_ps | 1.15 | 0.96 | -0.44 | -0.27 | 3.70 | 2.83 | transistor run |
| lock_mean_ps | 1.70 | 0.98 | -0.58 | 2.66 | 3.63 | 7.82 | transistor run |
| model_lock_mean_ps | 5.54 | 7.49 | 6.12 | 8.39 | 5.79 | 6.37 | settling run |
| ideal_code, lock_code | 32.15, 32.01 | 32.11, 32.08 | 43.02, 43.07 | 42.96, 43.06 | 34.02, 33.89 | 34.05, 34.09 | transistor run |

The oscillator fit, the divider timing (`fb_delay_ps`, `fb_edge_ps`, `dsp_delay_ps`) and
`ref_offset_ppm` are those of the release within 0.2 ps, since nothing that runs before the
tracking reference changed. Before moves and corrections were counted on the pins, and now on the
target, which moves at every decision, so the transistor run shows 8 moves before the step and 9
after it (the tenth decision is loaded after the run ends). The target's time-weighted mean over
the 8 cycles before the step differs from that of the fine pins by 0.006, 0.033 and 0.036 of a
code at tt, ss and ff, so the sigma-delta renders the target on transistors as intended.

With Kp below one code the transistor run slews about 1.6 ps a cycle after the step where it
slewed 3.0 to 5.4, so the phase recovered over the ten cycles fell to 32 to 51 % and the settling
run settles in 36, 47 and 41 cycles (tt, ss, ff). Each settles at least 17 cycles before its held
cycles begin at cycle 64 after the step. The held dither is smaller for the same reason, 3.9 to
5.6 ps peak to peak against 7.9 to 19.5 ps, and the overshoot that set the ff figure before is
gone. The two runs agree within 8.3 % at every corner. The latency is read on the target probe,
which has no kit buffer, and is 0.08 to 0.10 ns below the pin-based figure of the release, as
expected.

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
