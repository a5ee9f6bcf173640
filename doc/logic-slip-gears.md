# Gear test passed by a slipping loop

## Seen

Two logic bench cases stayed in TRACK for good without lock: the oscillator moved 5 % below the target
at f(255, 63) after the band search (offset_after_search), and a step of 23 fine codes while locked
(supply_step), where the first gear took 10 us and handed over with I 5 codes short. In TRACK the
count at M = 128 was 1 to 2 counts off, never the 3 that the loss test needs, and the sum of e swung
between -64 and +64 every 3.2 us.

## Cause

A gear ends when the sum of e over 64 decisions is within 16. A loop that slips cycles spends half of
each slip on either sign, so its sum passes that test. At Kp = 1 and Ki = 2^-7 a frequency error of
more than about one fine code is beyond pull-in, and I averages out over the slips.

## Fix

In auto mode TRACK now gives up after 512 decisions without lock, or at once on a count error of 3 or
more or a rail with the coarse code at its end, and searches again. A second failure before any lock
is CAL_FAIL. Both cases pass: the first ends in CAL_FAIL with the high end given, the second relocks.
Preset mode keeps tracking in TRACK and only realigns on a count error or a rail.
