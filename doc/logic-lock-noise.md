# Lock test held off by the noise

## Seen

`make cold-starts CORNER=ss` on the sequencer before this change (commit 8ca6be4, a run outside CI)
missed LOCK within 30 us at N = 16, reference phase 12 ns, oscillator -10 MHz, seed 22, and at
N = 18, 15 ns, +15 MHz, seed 37. Each deck was run again alone, one ngspice with one thread, with a
trace module compiled beside the logic that printed the state, gear, I, the sum of e and the
qualification run at every window edge. The trace module was kept outside the project.

| | N = 16, seed 22 | N = 18, seed 37 |
|---|---|---|
| TRACK entered, final gear | 13.91 us, I 40.39 codes | 14.90 us, I 24.66 codes |
| count error at M = 128 in TRACK | 0 at every edge | 0 at every edge |
| span of floor(I) in each run | 0 codes | 0 to 1 code |
| I over TRACK | 40.19 to 40.97 codes | 24.12 to 25.25 codes |
| sum of e at the window edges | -44 to +50 | -50 to +50 |
| TRACK expired | 24.16 us | 25.14 us |

In both starts the run restarted each time the sum of e left +-32, and where it did not, the sum
was above 16 at the closing edge. TRACK expired after 512 decisions, the band search ran again and
LOCK did not come by 30 us.

## Cause

The loop was locked. The final gear follows the free-running oscillator's wander through I at
Ki = kp8 / 1024 code a decision, and while I lags, the proportional step holds the phase with e of
one sign most of the time. The sum of e then sits near 40 to 50 for several windows. The limits of
the lock test (within 32 throughout, within 16 at the close) were set on runs without noise (Lock
qualified on a sum of e swinging through zero).

## Fix

The qualification run now restarts when the sum of e leaves +-56 and must close within 48. Span,
count and the two windows are unchanged. The test still refuses a slipping loop:

- A loop that slips pins the sum at 64 for most of each half slip. Any half slip longer than 60
  decisions, a frequency error below 0.83 %, takes the sum past 56 inside the run.
- A faster slip has a count error of at least 1.6 counts at M = 128 at N = 12 and 2.1 at N = 16,
  which the count test refuses at the window edges of the run. At N = 12 a slip between 0.83 % and
  about 1 % can still read a single count at one edge, so the run then rests on the count reading
  one at all three of its edges. The previous limit of 32 covered slips up to 1.04 %.

slip_no_lock, slip_noise_90 and offset_after_search of the logic bench still fail to lock. The new
case lock_ramp ramps the oscillator by 0.03 MHz/us from power-up at N = 16, so the final gear holds
the sum of e near 40. It locks after 16.23 us with the sum at -40 (seed 1). On the previous
sequencer the same case searched twice and had not locked after 30 us.

With this change and the bridges of Bridge swing at kp8 = 2 under noise, the two decks locked at
19.12 us (N = 16, seed 22) and 15.20 us (N = 18, seed 37) when run alone.
