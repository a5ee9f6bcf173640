# Lock qualified on a sum of e swinging through zero

## Seen

In preset mode at N = 16 with the oscillator 3 fine codes off the preset, the logic bench saw LOCKED
2.7 us after align with I still 3 codes from its final value. LOCK fell 0.35 us later on the sum of
e, and the loss of lock realigned the divider, which the lost-update cases counted as extra align
pulses.

## Cause

The lock test looked at the sum of e over the last 64 decisions only at the window edge that closes
the qualification. While the loop pulls in at Ki = 2^-7, the sum swings from -64 to +64 over a few
microseconds and passes through the band of 16 on the way. With I's span and the count already
good, the edge that fell inside that band qualified lock.

## Fix

The qualification run now restarts when the sum of e leaves +-32 at any decision inside it, and the
sum must be within 16 at the closing edge. A bound of 16 throughout was tried first and kept TRACK
from locking for 10 us at N = 18: after the middle gear the integrator still crosses part of a code
at Ki = 2^-7, which holds the sum between 16 and 24 for that time.
