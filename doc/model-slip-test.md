# Slip test with Kp below one code

## What was seen

Lock is lost when the decisions stay one-signed for too long. The test was a sum of e over the last
64 decisions above 48 in magnitude. With the final gear below one fine code it fired in steady state:

- budget.py on the transistor runs of an earlier model bench run at ss, N = 16, every source, no
  drift, 66k decisions, replayed in a scratch copy: 1512 decisions with the sum above 48 at Kp = 3/4
  and Ki = 6/1024, against 195 at Kp = 1 and Ki = 2^-7.
- Bench model at tt, ss and ff with the sigma-delta loop: every drift ramp counted 1910 to 4093 such
  decisions outside the gear hold, against 105 to 1410 in the release's runs.

Every firing drops LOCK and sends the loop back to acquisition.

## Cause

The detector's decisions follow the phase wander that the bias and array noise leaves, and a smaller
proportional step needs longer one-signed runs to pull the same wander back. The test was sized for
Kp = 1, and 64 decisions is short against the integral path at Ki = Kp / 128, which needs hundreds
of decisions to follow a slow frequency change. Scratch runs of the sigma-delta loop in budget.py
(four records of 65536 decisions, every source, the table's Kp at N = 12, 16 and 18 at tt, ss and
ff) gave 6 to 267 firings per 262144 decisions with 64 and 48, and still 1 to 6 at ff with 256 and
192.

## Fix

The fix is a slip test on blocks of 512 decisions, which loses lock when the sum of e over a block
is above 320 in magnitude (416 or more of the 512 of one sign). The same scratch runs gave no firing
at any corner and N with it. The gear test after a coarse step keeps its window of 64 decisions.

budget.py judges the blocks the same way (LOSS_BLOCK, LOSS_SUM), counted from the start of its run,
and `drift_lost_` counts the blocks that lose lock. Bench model at tt, ss and ff then gave no block
with loss of lock in any drift ramp. In those runs the logic in the cold starts still had the
64-decision test, which does not bear on `lock_us` because a cold start ends when LOCK rises.
