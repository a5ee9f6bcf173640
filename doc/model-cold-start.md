# Cold start from the corner's own blocks

## What was seen

The cold-start row was read from a behavioural loop whose detector and dividers had the same
delays at every corner (decision 300 ps, toggle 350 ps, retiming 150 ps, div8 80 ps, div_fb 60 ps)
and no noise. Only osc.va was fitted at the corner. Its toggle moved t 350 ps after fb, where pd
moves t two DCO periods after the edge of ck_dco that launches fb, about 3.2 ns after fb at N = 12.
The starts therefore locked with a latency some 3 ns shorter than the latency run measures, and the
lock test never saw the 5 to 8 ps rms at the detector that the jitter figure integrates.

## Cause

The deck took its delays as fixed numbers, and nothing compared its latency with the latency
run's.

## Fix

The cold-start deck is now built in the model bench from the same run's measurements (Model bench,
Cold start):

- The latency run also records set and reset, and the bench takes the delays of div_fb, div8, the
  toggle, the decision, the retiming and the path from dsp_ck to a code pin from it. t and bb_t
  have different delays rising and falling (205 and 211 ps, 294 and 252 ps at tt), so each edge
  keeps its own.
- The toggle is a chain of flip-flops on the rising edges of ck_dco, so t moves on the edge the
  transistors show, counted from the edge that launches fb.
- A behavioural copy of the latency run checks the gates against the transistors before any start
  runs.
- The reference comes from a d_source table, since a PWL reference through adc_bridge is late by up
  to a time step, and each edge is moved by budget.py's detector noise for the start's seed.

## Result at tt

Bench model at tt, schematic, a run of this branch outside CI (`signoff sim signoff/annlock.toml
model --corner tt`):

| figure | transistors | behavioural loop |
|---|---|---|
| least latency at N = 12 | 6.176 DCO periods and 0.416 ns | 6.176 DCO periods and 0.415 ns |
| div_fb, from ck_dco | 298.2 ps | 299.9 ps |
| div8, rising and falling | 591.8, 496.3 ps | 593.6, 498.0 ps |
| t, rising and falling, 2 periods after fb's launch | 204.8, 211.2 ps | 206.5, 212.9 ps |
| decision, fb to set or reset | 156.0 ps | 156.0 ps |
| bb_t, rising and falling, from the falling edge of dsp_ck | 293.9, 252.3 ps | 293.9, 252.3 ps |
| dsp_ck to a code pin | 416.4 ps | 414.7 ps |

| case | noise record applied, rms over 1502 edges | the same record at the detector in lock (budget.py) | lock, old deck | lock, this deck |
|---|---|---|---|---|
| `cold0`, N = 16 | 862.8 ps | 5.07 ps | 15.11 us | 13.82 us |
| `cold1`, N = 16, +3 MHz | 59.9 ps | 4.75 ps | 14.46 us | 13.80 us |
| `cold2`, N = 12, -3 MHz | 1144.4 ps | 9.84 ps | 14.11 us | no LOCK by 30 us |

The same run gives `detector_rms_ps` = 5.79 ps at N = 16, and every other figure of the bench equals
that of the run before the change on the same netlists. The applied records are large because the
free-running oscillator wanders slowly, which the loop tracks like a frequency offset. In lock they
give the 5 to 10 ps that budget.py integrates, the most at N = 12, where Kp is 3/8 of a code.

`cold2` fails, so the bench prints `COLD START FAILED` and the row cold_start is not measured at tt.
Runs of its deck outside the bench, with the logic's state printed, show why:

- Without noise, with the new delays, it locks at 18.59 us.
- With noise it enters TRACK in the final gear at 13.53 us with I at 32.5 codes. The sum of e over
  64 decisions climbs to +64 by 15.0 us and stays there while I creeps up at Ki = 3/1024 code a
  decision. I reaches 33.8 codes and the sum starts to fall at 22.8 us, but TRACK expires at
  23.77 us. The band search runs again and LOCK does not come by 30 us.

The hand-over from the acquisition gears to the final gear at N = 12 leaves I more than a code from
where the final gear can pull it in the time TRACK allows, and the noise moves where the
acquisition leaves I. The sum of e was pinned, not widened by the noise, so the lock test's window
is not what failed. The fix belongs to the sequencer's hand-over.

## Result at ss and ff

Bench model at ss and ff, schematic, runs of this branch outside CI with the same commit of the
bench (`--corner ss`, `--corner ff`). `rj_ps` (7.863 and 5.819 ps), `detector_rms_ps` and the
peaking at each N (worst 0.243 and 0.215 dB) agree with the clean-clone CI run of this release to
the digits the README gives, and so do the lag fits (11 % with 5.9 ns, 2 % with 50 ns).

| corner | least latency at N = 12, transistors and behavioural loop | `cold0`, `cold1`, `cold2` | `lock_us` | before, with fixed delays |
|---|---|---|---|---|
| tt | 6.176 and 6.176 DCO periods, 0.416 and 0.415 ns | 13.82, 13.80 us, no LOCK | not measured | 15.11 us |
| ss | 6.222 and 6.222 DCO periods, 0.470 and 0.466 ns | 13.98, 14.64, 18.73 us | 18.73 us | 19.37 us |
| ff | 6.155 and 6.156 DCO periods, 0.384 and 0.383 ns | 15.60, 13.72, 14.01 us | 15.60 us | 19.13 us |

The bench took 7.5 min wall and 688 s of CPU at ss and 10.3 min and 897 s at ff, one corner at a
time, with other work on the shared machine.

## Starts over N, phase and offset

`make cold-starts CORNER=tt` first ran 21 starts of the same deck on commit 7d58bf3, a run outside
CI. 19 locked, from 13.73 to 22.80 us with a median of 17.63 us. The slowest,
N = 16 with the oscillator 10 MHz slow, leaves 2.2 us to the row's 25 us. Both misses are at N = 12,
with the oscillator 15 MHz slow and 15 MHz fast, and neither entered CAL_FAIL. Their decks, run
again outside the sweep with the logic's state printed, fail as `cold2` does. Both enter TRACK in
the final gear at 12.7 us, the sum of e stays at -64 while I creeps down at Ki = 3/1024 code a
decision (34.5 to 33.6 codes and 18.5 to 17.0 codes), and TRACK expires at 22.9 us. The note keeps
them as listed misses. The sweep took 19.5 min wall with
three starts at once and 41.4 min of ngspice CPU, after the band fit and the noise runs it repeats
from the model bench. That tt sweep ran on the sequencer before the bridge gear. It was run again on
commit 806b40b, with the two bridge gears, the lock test sized for the noise and osc.va's fine step
read around the preset: 21 of 21 locked, median 16.67 us, slowest 18.96 us (N = 16, reference phase
12 ns, oscillator -10 MHz; doc/cold-starts-tt.md).

### At ss and ff

On the sequencer with one bridge gear (commit 8ca6be4), `make cold-starts CORNER=ss` locked 19 of 21
starts (median 17.21 us, slowest 23.82 us) and `CORNER=ff` 20 of 21 (median 18.12 us, slowest
24.88 us). The misses and the slowest ff starts, run again alone with the logic's state traced,
failed in the sequencer, not in the search:

- At ss (N = 16, seed 22 and N = 18, seed 37) the loop entered TRACK at 13.9 and 14.9 us and was
  locked, with no count error, but the final gear held the sum of e near 40 to 50 while I followed
  the oscillator's wander, so the lock test never qualified and TRACK expired (Lock test held off
  by the noise).
- At ff (N = 12, seed 16, and the 24.88 and 24.20 us starts) the band was at kp8 = 2, where the
  bridge gear swung I by more than a code for up to 12 us before TRACK (Bridge swing at kp8 = 2
  under noise).

With two bridge gears and the lock test resized for the noise (the ss run from commit 278d2a6, the
ff run from 3f9a5d4, which adds only the logic bench's case and notes), every start locks:

| corner | locked | median | slowest | notes |
|---|---|---|---|---|
| ss | 21 of 21 | 17.73 us | 20.66 us (N = 12, 0 ns, -15 MHz) | doc/cold-starts-ss.md |
| ff | 21 of 21 | 16.57 us | 20.42 us (N = 12, 15 ns, +10 MHz) | doc/cold-starts-ff.md |

| N | reference phase | oscillator offset | noise seed | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| 12 | 0 ns | -15 MHz | 11 | 20.03 us | 20.66 us | 21.04 us | 17.84 us |
| 12 | 3 ns | -10 MHz | 12 | 19.39 us | 18.75 us | 20.43 us | 18.51 us |
| 12 | 6 ns | -5 MHz | 13 | 18.05 us | 17.41 us | 17.83 us | 16.55 us |
| 12 | 9 ns | +0 MHz | 14 | 19.33 us | 17.41 us | 18.49 us | 16.57 us |
| 12 | 12 ns | +5 MHz | 15 | 16.82 us | 18.10 us | 24.20 us | 19.72 us |
| 12 | 15 ns | +10 MHz | 16 | 16.14 us | 17.42 us | no LOCK | 20.42 us |
| 12 | 18 ns | +15 MHz | 17 | 23.82 us | 18.70 us | 24.88 us | 20.40 us |
| 16 | 9 ns | -15 MHz | 21 | 16.59 us | 17.23 us | 15.63 us | 16.91 us |
| 16 | 12 ns | -10 MHz | 22 | no LOCK | 19.12 us | 22.68 us | 18.84 us |
| 16 | 15 ns | -5 MHz | 23 | 19.12 us | 16.56 us | 16.24 us | 16.88 us |
| 16 | 18 ns | +0 MHz | 24 | 17.18 us | 16.54 us | 14.98 us | 16.26 us |
| 16 | 0 ns | +5 MHz | 25 | 17.21 us | 17.85 us | 15.59 us | 16.23 us |
| 16 | 3 ns | +10 MHz | 26 | 17.17 us | 19.73 us | 18.81 us | 16.25 us |
| 16 | 6 ns | +15 MHz | 27 | 18.45 us | 16.53 us | 18.17 us | 16.25 us |
| 18 | 18 ns | -15 MHz | 31 | 20.34 us | 17.14 us | 14.88 us | 16.16 us |
| 18 | 0 ns | -10 MHz | 32 | 15.85 us | 17.76 us | 14.86 us | 16.14 us |
| 18 | 3 ns | -5 MHz | 33 | 15.17 us | 17.09 us | 20.65 us | 16.17 us |
| 18 | 6 ns | +0 MHz | 34 | 16.45 us | 17.73 us | 16.15 us | 16.79 us |
| 18 | 9 ns | +5 MHz | 35 | 18.37 us | 18.37 us | 14.87 us | 16.15 us |
| 18 | 12 ns | +10 MHz | 36 | 15.20 us | 16.48 us | 18.08 us | 16.16 us |
| 18 | 15 ns | +15 MHz | 37 | no LOCK | 17.76 us | 19.38 us | 19.38 us |

Both sweeps are runs of this branch outside CI, three ngspice runs at once (19.0 min wall and
42.4 min of ngspice CPU at ss, 19.1 min and 40.4 min at ff). Each start has the same seed in both
runs, so the columns compare the sequencers on the same noise records. The starts that locked
before are not all faster: the second bridge costs at least 64 decisions, and some starts at N = 16
and 18 lock up to 2.6 us later than before. The slowest start at ss before the change (N = 12,
+15 MHz, 23.82 us) was not traced alone.
