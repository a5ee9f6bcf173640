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
0.05 codes a microsecond, so without noise LOCKED followed drift up to about 0.1 fine code a
microsecond. The bench ramps at 0.05 and 0.07 codes a microsecond and stops the ramp at the coarse
step.

## With the fractional gear

The fractional final gear renders T at every filter cycle, so the frequency follows the fraction of I
at once and no carry is waited for. The limit is then the slew of I. With e one-sided I moves by Ki a
reference cycle, which is 0.098 codes a microsecond at kp8 = 2 and 0.34 at kp8 = 7. The slip test
now judges blocks of 512 decisions against a sum of 320. Without noise a ramp keeps LOCKED while it
needs 320 / 512 of that slew or less: about 0.06 fine code a microsecond at kp8 = 2 (coarse codes
below 32), 0.15 at kp8 = 5 and 0.21 at kp8 = 7. These are noiseless estimates from the gains, not
rates the loop holds. They count only the ramp's bias on a block's sum; the loop's own noise spreads
the sums, so the slip test fires at lower rates. A ramp of 0.12 fine code a microsecond at kp8 = 5
(tt) fails: LOCK falls repeatedly on the slip test, each time with the fine code away from both
drift thresholds, and the sequence realigns and relocks (design review, G13). The logic bench's
drift cases run at coarse 127 (kp8 = 6) with ramps of 0.05 and 0.07 codes a microsecond and pass.
