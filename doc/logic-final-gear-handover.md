# Hand-over to the final gear at kp8 = 2

## Seen

At N = 12 with the behavioural oscillator 2.5, 5, 10 and 15 MHz fast, the band search lands on
coarse 27 to 30, where kp8 = 2 and the final gear's Ki is 1/512 code a decision. In the logic bench
with the unchanged sequencer (python3 tb/logic_bench.py on a scratch copy, seed 1, the code delay
of lock_n12_latency), lock_n12_fast_2p5mhz and lock_n12_fast_10mhz ran the band search twice and
locked after 39.85 and 38.37 us. The 5 and 15 MHz cases locked after one search, in 13.99 and
19.13 us.

Each case was then run alone at seeds 1 to 16, with that code delay and with the bench's default
of 2 ns. 32 of the 128 starts searched twice (14 and 18 of 64), and they locked after 36 to 42 us
or, in 7 of them, not within 60 us. The starts that searched once locked in 14.0 to 21.0 us. In a
failing start TRACK was entered with I at 40.50 codes against the 39.75 at which the loop locked
after the second search (2.5 MHz, seed 3). The sum of e stayed pinned while I crept toward the
band's operating point at 1/512 code a decision, and TRACK expired after 512 decisions.

## Cause

GEAR_8 is an integer gear, so its code is floor(I) + e Kp and the fraction of I never reaches the
oscillator. The loop only holds floor(I) at one of the two whole codes around the ideal code, and I
wanders over that code by Ki = 1/4 a decision, so the gear hands I over up to about a code from the
value the final gear needs. The
final gear corrects such an error at Ki a decision with e held to one sign, 512 decisions a code at
kp8 = 2 against 146 at kp8 = 7. This is why N = 16 and 18 lock after one search and N = 12 does not.
The drift gears end in the final gear the same way, after GEAR_2 with whole codes.

## Fix

With the fractional final gear (GAIN.kp_auto = 1) a bridge gear now runs just before it, after
GEAR_8 in ACQUIRE and after GEAR_2 behind a first drift step. It is fractional, with the final
gear's Kp + Ki as the target's move and 8 kp8 / 1024 of it in I, so Kp is 121 kp8 / 1024. The held
fraction sums hold frac(I) + Kp + Ki for both gears, and only the registered Ki differs, so nothing
was added to the decision path. The bridge pulls I in eight times faster than the final gear, so a
code takes 64 decisions at kp8 = 2.

A first version ended the bridge with the usual gear test. Over the same 128 starts one still
searched twice (44.55 us) and one locked only after 24.89 us (15 MHz, seed 5, both code delays).
There the bridge handed over I at 26.84 against 27.37 codes. With the detector saturated, I swings
around the operating point, and each reversal shrinks the swing by about 2 Kp. A window of 64
decisions across the reversal of a long half-swing sums to near zero and passes the test with I at
the far end of the swing. The bridge therefore also needs the sum of e to have stayed within 32 at
each of its last 64 decisions. A half-swing longer than about 48 decisions takes the sum beyond 32,
so the bridge only ends once the swing has died down.

With the bridge, all 128 starts locked after one search, in 15.25 to 22.31 us (mean 17.37 us with
the longer code delay and 16.65 us with 2 ns). I at the entry to TRACK lay within 0.06 code of I at
lock in every start, against up to 0.74 code (0.22 on average) in the starts that searched once on
the unchanged sequencer. The starts that searched once on the unchanged
sequencer had means of 17.88 and 16.97 us. In the logic bench the four cases locked after 15.89,
18.47, 15.29 and 18.47 us with one search each (seed 1). The bridge takes at least 64 decisions
(1.28 us) but shortens the final gear's settling, and lock_n12_latency, lock_n16, lock_n18 and
reach_above_fine32 took 15.29, 14.97, 14.87 and 15.19 us against 14.65, 14.33, 15.51 and 15.17 us
before. The cold starts of bench model have not been run on this sequencer.

model/budget.py puts the same bridge, with its steady test, between GEAR_2 and a rendered final gear
after a first drift step.
