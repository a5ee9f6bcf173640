# Drift rate that LOCKED can follow

## Seen

The first drift case of the logic bench ramped the oscillator by 0.15 fine codes a microsecond. LOCK
fell on the sum of e (50 of 64) just as I reached 56, before the coarse step.

## Cause

The code follows floor(I), so the fraction of I does not move the frequency until it carries into the
next code. During a ramp the frequency error grows while the fraction integrates at Ki = 2^-7, and the
carry comes after about sqrt(2 / (0.39 r)) microseconds for a ramp of r codes a microsecond (0.39 codes
a microsecond is Ki at 50 MHz). The error then reaches about 0.9 of a code at r = 0.15 and keeps e
one-sided for 64 decisions.

## Fix

None in the logic; the limit is stated. The same estimate gives half a code and a sum of e near 32 at
0.05 codes a microsecond, so LOCKED follows drift up to about 0.1 fine code a microsecond. The bench
ramps at 0.05 and 0.07 codes a microsecond and stops the ramp at the coarse step.
