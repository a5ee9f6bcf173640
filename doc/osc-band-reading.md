# osc_fine picked its band from unsettled readings

## What was seen

We ran the previous osc_fine deck and the new one on the same ss mismatch samples (125 C,
schematic). At sample 2 the previous deck chose band 146, read at 800.136 MHz at fine 32. The new
deck reads the same code at 798.322 MHz and chooses band 147 (800.864 MHz), which is nearer to
800 MHz.

## Cause

The previous deck read its three candidate bands in a transient that started from an operating
point solved with the ring stopped, and it gave the first code no time for vbp to settle. Each code
was held 12.5 periods and counted over the last 8, so the second code (146) was read about 16 ns
after the start, while vbp was still recovering. Its third run, which waited 100 ns before it
counted, read code 146 at fine 0 and fine 63 as 795.74 and 800.82 MHz. Interpolated to fine 32
that is 798.32 MHz, which is the new deck's reading.

## Fix

The band run of osc_fine now holds its first code 30 ns longer, and every code settles 8 periods
before 16 are counted. When the four codes do not bracket 800 MHz, a second band run is placed
from their slope. In the runs where that happened (ss samples 1 and 2) the codes read in both band
runs agreed within 0.007 MHz, although they stood at different places in the sequence.

The fine steps themselves barely moved, because the gain and the current steps hardly depend on
which of two neighbouring bands is read (see the note Oscillator benches: settling, solver noise
and run time, section Comparison with the previous bench).
