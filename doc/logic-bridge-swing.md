# Bridge swing at kp8 = 2 under noise

## Seen

`make cold-starts CORNER=ff` on the sequencer before this change (commit 8ca6be4, a run outside CI)
missed LOCK at N = 12, reference phase 15 ns, oscillator +10 MHz, seed 16, and its two slowest
starts, both at N = 12 with the oscillator fast, locked after 24.88 and 24.20 us. The decks were run
again alone with the state traced, as in Lock test held off by the noise.

| | N = 12, +10 MHz, seed 16 | N = 12, +15 MHz, seed 17 |
|---|---|---|
| coarse code after the drift step in ACQUIRE (kp8) | 18 (2) | 17 (2) |
| GEAR_8 ended, I | 13.49 us, 28.75 codes | 13.48 us, 29.25 codes |
| I during the bridge | 26.31 to 28.34 codes | 27.16 to 29.25 codes |
| sum of e during the bridge | pinned at +-64 for up to three windows at a time | the same |
| bridge ended (TRACK) | 25.37 us | 21.28 us |
| LOCK | none by 30 us | 24.88 us |

The swing of I started at about 1.3 codes and had not died down after 11.9 us.

## Cause

GEAR_8 is an integer gear and hands I over up to a code or more from the operating point. At
kp8 = 2 the bridge's proportional step is 0.24 code, so the phase runs away and I overshoots. Each
reversal of the swing takes only about 2 Kp off it (Hand-over to the final gear at kp8 = 2), and
with Ki = 1/64 code a half swing of a code lasts about 130 decisions, long enough for the
oscillator's wander to keep it going.

## Fix

The bridge is now two gears. Both move the target by the final gear's Kp + Ki, as the single bridge
did, so the held fraction sums and the decision path are unchanged.

| gear | Ki_b, fine codes | ends |
|---|---|---|
| GEAR_BRIDGE | 16 max(kp8, 4) / 1024 | gear test and 64 steady decisions |
| GEAR_LEVEL | 4 max(kp8, 4) / 1024 | gear test and 64 steady decisions |

GEAR_BRIDGE is fast enough that the swing dies in a few short reversals, and GEAR_LEVEL hands I over
with a quarter of that gear's step noise. The traced decks on the way there:

| sequencer | +10 MHz, seed 16 | +15 MHz, seed 17 | +5 MHz, seed 15 |
|---|---|---|---|
| before | no LOCK | 24.88 us | 24.20 us |
| one bridge at 16 kp8 / 1024 | 28.10 us | not run | not run |
| two bridges, 16 and 4 kp8 / 1024 | 23.62 us | 21.04 us | not run |
| two bridges with kp8 at least 4 | 23.62 us | 21.04 us | not run |
| the same with the lock test closing within 48 | 20.42 us | not run | 19.72 us |

A single bridge at 16 kp8 / 1024 ended at 18.29 us but handed over I 0.6 code from the final gear's
operating point, and at N = 16 (kp8 = 6) it moved I by more than a code within a window. Raising
kp8 to 4 for the bridges moved the entry to TRACK from 21.71 to 18.81 us at +10 MHz, seed 16, but
the final gear's sum of e then stayed between -42 and -58 for four windows, which the lock test of
the time refused (Lock test held off by the noise).

The second bridge costs at least 64 decisions, and in the logic bench, whose oscillator does not
wander, it only adds time. At seed 1, with the same testbench on both sequencers, lock_n12_latency,
lock_n16, lock_n18 and reach_above_fine32 lock after 16.57, 16.25, 16.15 and 16.45 us against
15.29, 14.97, 14.87 and 15.83 us before, and the four lock_n12_fast cases after 20.37, 17.19, 20.41
and 17.83 us against 15.89, 18.47, 15.29 and 18.47 us.

model/budget.py puts the same two bridges between GEAR_2 and a rendered final gear after a first
drift step.
