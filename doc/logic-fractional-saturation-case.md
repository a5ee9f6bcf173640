# Fractional saturation case too short to reach the ends

## Seen

The first version of the logic bench's case saturation_fractional failed: from presets of 60 and 4
codes, I reached only 61.53 and 2.29 in 300 reference cycles, so the target never clamped at 63 or 0.

## Cause

The case copied the lengths of the integer saturation case, which runs at Ki = 1/8 code. The
fractional gear at coarse 128 has Ki = 6/1024 code, so one-sided decisions move I by only 0.29 codes
a microsecond, and 300 decisions cover 1.8 codes.

## Fix

The case now starts from presets of 62 and 2 codes and runs 500 reference cycles before its
100-cycle window at each end. I then reaches 63.999 and 0, T reaches 63 and 0, and the code stays at 63
at the top and at 0 at the bottom through the window (logic bench, seed 1). The design was not changed.
