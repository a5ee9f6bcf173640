# Run time of the model bench

## What was seen

The plan gives the model bench 15 minutes a run. In the clean-clone CI run it took 20.9 to 24.7
minutes wall a corner, and the fault bias_bypass_gate runs the whole bench once more at ss after
every row, which took that CI run past its 45-minute budget. The release, run again in scratch
copies on one core each of the shared machine (load 8 to 9 on its 8 cores), gave:

| part | ss, ngspice CPU | ff, ngspice CPU | simulated |
|---|---|---|---|
| `osc_sweep` | 95 s | 125 s | 130 ns |
| `osc_bands0` | 273 s | 336 s | 362 ns |
| `kicks` | 370 s | 437 s | 271 ns at 100 steps a period |
| `latency` | 153 s | 186 s | 190 ns |
| `cold0` to `cold2` | 249 s | 267 s | 14 to 17 us each |
| whole bench, wall | 22.0 min | 25.6 min | |

The rest, about 3 minutes, is mostly budget.py. Every transistor run is limited by its largest
time step (the kick run at ff took 22246 time points for 21700 steps of its limit), and budget.py spent
most of its time in the Python loop of `simulate_batch`, with about 40 array operations a
reference cycle on 272 records for each of the 14 alignments of the peaking runs.

## Fix

Each cut keeps the figure's meaning. The figures before and after are in Model bench, Results.

- budget.py runs the same loop with fewer array operations a cycle: the records lie along the
  second axis, the lagged part of the code is kept as its difference from the code, which decays
  by a fixed factor over each span, and the updates are in place. Its outputs agree with the old
  loop's to 1e-22 s, and a replay of a finished run's files gives every printed figure unchanged.
  The transfer gains of an alignment are taken with one product a tone over all seeds. This part
  took 61 s in a run at ss.
- The kick run takes 50 time steps a period in place of 100. The same deck at ss with both limits
  gave shifts that differ kick by kick by up to a fifth of the largest, about the edge fit's
  residual (328 and 369 fs), while mean(h^2), which sets the ring's thermal figure, agrees within
  0.02 % and mean(h), which sets its flicker figure, within 1.6 %.
- The latency run covers six reference cycles in place of eight. That leaves five feedback edges
  after the first cycle, one more than the four the bench requires, and the least latency is the
  same for every edge to within the 0.2 periods that the bench allows.

Three cuts were tried and dropped because they moved figures:

- Kicks every 6 periods in place of 8 (three settled edges after each kick in place of five) gave
  shifts of -7.9 to +2.1 ps at ss against -10.7 to -0.8 ps, far outside the fit's residual, so the
  ring has not settled three periods after a kick and the spacing stays at 8.
- Dropping the coarse-step code of the N = 12 and 18 bands let the fine 0 code follow a jump of 42
  coarse codes after 14 ns, and the N = 18 fine step came out 3 % higher at ss (0.0748 against
  0.0727 MHz). The band run keeps all nine codes.
- Bounding osc.va's step near each edge in the cold starts to 2 ps, in place of its default
  0.1 ps, saved 15 to 25 % of their time and kept every lock time at ss to within 3 ps. At ff it
  moved two starts by two count windows (15.00 to 13.72 us and 16.57 to 17.85 us), so `lock_us`
  would have moved with it. A bound of 5 ps moved a start at ss by one window. A longer step
  limit alone does not help, since osc.va's own bound of 1/50 period near an edge sets the step,
  and a PULSE source in place of the reference's PWL changed nothing either.

## Result

On the same loaded machine, the bench as it now stands took 16.7 min wall at ss (ngspice CPU:
osc_sweep 101 s, osc_bands0 260 s, kicks 161 s, latency 127 s, the four edge decks 8 s, cold
starts 97, 82 and 93 s) and 17.8 min at tt (105, 280, 179 and 103 s, edge decks 7 s, cold starts
119, 94 and 79 s), on the current netlists and loop.py. At ff the run with the 2 ps bound took
20.4 min (osc_sweep 141 s, osc_bands0 328 s, kicks 270 s, latency 131 s, edge decks 13 s, cold
starts 75, 76 and 73 s), so about 21 min without it.

It still runs over its 15 minutes at every corner on this machine, most at ff, where the
oscillator runs (sweep, band run and kicks) take 12 minutes of CPU. The time left is in those
transistor runs, whose step the loop bench's oscillator_run sets at 25 ps, and in the three cold
starts, which cost their own lock time.

## With the sigma-delta loop

budget.py now places every dsp_ck edge inside the reference cycle and renders the code at each,
about two events a cycle at N = 16 in place of one. The part of the bench between the last edge
deck and the first cold start took 73 s at ss, against 63 s in the release's run. Whole runs of the
bench with the sigma-delta loop, three at once in scratch copies beside other simulations on
the shared machine, took 16.8 min wall and 898 CPU s at tt, 16.4 min and 869 CPU s at ss, and
18.8 min and 992 CPU s at ff.

## Runs side by side

Every ngspice run and budget.py's part used to run one after another in one process. After the
band fit most of them do not need each other, so the bench now runs them side by side, with at
most `WORKERS` (3) processes at once, ngspice and budget.py alike.

| group | runs | waits for |
|---|---|---|
| band fit | `osc_sweep`, then `osc_bands0` (and `osc_bands1`, `osc_bands2` when a band is missed) | nothing |
| ring noise | `kicks`, then `stage_noise` and `array_noise` | the N = 16 band |
| latency | `latency` | the N = 12 band |
| cold starts | `cold0`, `cold1`, `cold2`, a run each | every band and the sweep |
| edge noise | `edge_ref_buf`, `edge_pd`, `edge_div_fb`, `edge_out_buf` | `kicks` and `latency` |
| budget.py | peaking at N = 16, 12 and 18, the drift ramp and the jitter run, a process each | every ngspice run |

- The band fit stays in series, because the band run takes its coarse codes from the sweep and
  every later run needs the bands.
- The ngspice runs go in threads of the bench, each run its own single-threaded ngspice with its
  own deck, log and wave file. They start in the order of the table, so the kick run, which is the
  longest, starts first.
- budget.py's runs go to three worker processes that are forked before any thread starts. They
  begin only after the last ngspice run has ended, so that no more than three processes compute at
  once. Each draws its noise records from its own fixed seeds (budget.SEED, the record and the
  source), so a run gives the same figures in any process.
- Each run keeps its log lines, and the bench prints them in the old order once every run has
  ended. Nothing after the band fit appears in the log until then.
- When any run fails, the bench kills the ngspice runs still going, starts no more, stops
  budget.py's workers, prints the lines of the runs that had ended and its failure message, and
  prints no figure.

Two changes in loop.py come with this. `run_tool` now takes a run's CPU time from the child's own
rusage (wait4), since the process's totals for ended children also count runs that end in other
threads meanwhile. `kit_cells`, whose file every transistor deck includes and every deck head
rewrote, now replaces the file in one step and only when its text changes, so a deck being read
never finds it empty.

## Results of the runs side by side

Bench model on the schematic (`signoff sim signoff/annlock.toml model --corner CORNER`, timed with
`/usr/bin/time -v`), each run alone among our runs but beside other work on the shared machine
(load 4 to 8 on its 8 cores). The runs in series are of the bench before this change, on the same
netlists and logic. In the clean-clone CI run of f424137 the bench took 18.3 min at ss and 20.2 min
at tt, in series.

| | ss, in series | ss, side by side | tt, in series | tt, side by side |
|---|---|---|---|---|
| wall | 17.7 min | 9.3 min | 16.9 min | 10.7 min |
| CPU, user and system | 1061 s | 926 s | 1011 s | 1005 s |
| ngspice CPU, `osc_sweep` and `osc_bands0` | 66, 272 s | 64, 241 s | 129, 217 s | 96, 310 s |
| `kicks` and both noise runs | 210 s | 158 s | 210 s | 186 s |
| `latency` | 141 s | 80 s | 98 s | 109 s |
| the four edge decks | 8 s | 5 s | 5 s | 7 s |
| `cold0` to `cold2` | 85, 76, 93 s | 83, 89, 104 s | 99, 83, 70 s | 80, 76, 62 s |

- At each corner the two command logs agree line by line but for the ngspice CPU line. Every
  `name = value` figure and every other line is the same, and so is the phase-noise plot, byte
  for byte.
- The bench's first part, up to the end of the band fit (signoff's own setup, openvaf and both
  oscillator runs), took 5.1 of the 9.3 minutes at ss and 6.8 of the 10.7 at tt, and it now sets
  most of the bench's time.
- At most three ngspice runs were seen at once (`ps` every 5 s through both runs side by side).
- With the planted fault bias_bypass_gate applied to a copy, the bench side by side took 10.3 min
  wall and 1035 s of CPU at ss. Row jitter missed there as the fault requires (`rj_ps` 54.926), and
  `cold2` ran its whole 30 us without LOCK (173 s of ngspice CPU).
- A replay of the ss run's files in series, with ngspice, openvaf and iverilog skipped, gave the
  same log and took 72 s, of which peaking took 35.0 s at N = 16 (eight alignments), 18.2 s at
  N = 12 and 12.3 s at N = 18, the jitter run 3.4 s and the drift ramp 2.3 s. The same replay side
  by side took 35 s, set by peaking at N = 16.

The ngspice CPU of one deck moves by up to 43 % between the runs above (`latency` at ss,
`osc_bands0` at tt), with the load that other work put on the machine, not with the change. The wall time is what falls. The bench now uses
three cores where it used one for most of its run, which counts where several benches run at once.

At ff the bench side by side took 12.3 min wall and 1112 s of user CPU (signoff sim, scratch copy
of this release, beside one other simulation), against 25.1 min in series in CI f424137. Every
`name = value` figure equals that CI run's at ff.

In the clean-clone CI run of commit 2bff8e6 the bench took 12.1, 11.5 and 14.2 min at tt, ss and ff
beside the loop bench and the rest, and its run for the fault bias_bypass_gate was part of the
faults' 6.1 min.

## Cold starts after the latency and noise runs

The cold starts now take the latency run's delays and the noise densities of the kick, noise and
edge runs, so they start only after the edge decks, beside budget.py's runs. Those share the three
slots with the cold starts, so that the bench still computes with three processes at most.
`latency_behavioural` takes under a second.

Bench model at tt, schematic, runs of this branch outside CI on the shared machine (another
bench's simulations beside them), timed with `/usr/bin/time -v`:

| | before the change | after it |
|---|---|---|
| wall | 7.95 min | 9.71 min |
| CPU, user and system | 838 s | 857 s |
| ngspice CPU, `cold0` to `cold2` | 78, 78 and 67 s | 57, 65 and 102 s |
| ngspice CPU, `osc_bands0` | 191 s | 252 s |

The after run's `cold2` ran its whole 30 us without LOCK (Cold start from the corner's own blocks),
and its band run took 61 s more CPU than the same deck before, with the load beside it. The band fit
took about 6 of the 9.7 minutes. The bench stays inside its 15 minutes at tt.
