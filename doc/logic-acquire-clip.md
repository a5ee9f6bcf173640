# First acquisition gear clipped at the ends of the fine range

## Seen

In the logic bench, cold starts at N = 16 spent up to 6.4 us in the first gear (Kp = 32, Ki = 1),
and the coarse code stepped back and forth between 87 and 88. At N = 18 with the target at fine 52 of
coarse 117, the first gear never balanced: I sat at 63, ACQUIRE ran out of its 1024 decisions and
the band search ran again, so lock took 39 us.

## Cause

The candidate code was sat(floor(I_e) + e Kp). With Kp = 32 one of the two codes clips at 0 or 63
whenever I is not within one code of 32, so the mean code is no longer I. The loop then drives I
past the target to make up for the clipped half: toward 63 when the target is high in the range,
toward 0 when it is low. Drift tracking saw I beyond 55 or below 8 and stepped the coarse code, which
moved the target to the other end and started the same thing in the other direction.

## Fix

The proportional step is limited to the distance from floor(I_e) to the nearer end of the range,
p = min(Kp, floor(I_e), 63 - floor(I_e)), so the two codes stay symmetric about I. Cold starts in
the bench now lock in 13.6 to 17.4 us at N = 12, 16 and 18 (logic bench, seeds 1 to 5). The
reference integrator of the bench uses the same equation.

Turning drift tracking off in the first gear was tried as well. It stopped the stepping back and
forth but left a target beyond the fine range of the searched band (coarse 254 with the target at
fine 77 of it, N = 18, seed 3) to slip in the first gear for 12 us and fail to lock, so drift
tracking stays on in every gear.
