# Placed reference stalls at the first time point

## What was seen

The first placed runs stopped at the first time point with "Timestep too small ... trouble with
node bref#branch", and a deck holding only the reference source, 50 ohm, the pin capacitance and
ref_buf did the same. The setup edges alone ran, and the tracking edges alone failed.

## Cause

A B-source `pwl()` does not hold its end values outside the table. It carries the first and last
segments on as straight lines. The tracking table began with the ramp of its first edge, and its
argument starts near -1 s while ref_shift holds its initial 1 s, so the source asked for about
-1e9 V.

## Fix

Both tables of the reference now begin and end with flat segments out to -10 s and +10 s, which
covers every argument that ref_hold, ref_shift, ref_scale and ref_step can give. The test
`test_placed_reference_tables_ascend_and_take_the_step_from_a_source` checks the tables.
