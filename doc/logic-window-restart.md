# Window restart on the window's own edge

## Seen

In an Icarus harness around the co-simulation shell (linear oscillator, N = 16, auto mode) the first
band search placed the coarse code at 142 against a target near 99, and lock took 22.4 us after a
second search. The M = 128 count at coarse 100 read 195 where 256 was due.

## Cause

After each code change the band search asks ref_ck to restart its window, and the dsp_ck domain
counts windows from the first mark after the restart is acknowledged. When the request reached
ref_ck in the cycle where the window counter wrapped by itself, the natural mark and the
acknowledge left in the same cycle and the restart mark followed one reference cycle later. The
first counted window was then 2 to 3 filter cycles long.

## Fix

The cycle that takes a restart request does not also wrap the window, so the acknowledge always
leads the restart mark by one reference cycle and no other mark falls between them. The harness
then locked in 13.4 us at N = 16. The logic bench has a case (window_restart) that forces restart
requests at ten phases next to the wrap and checks that every first window is 64 filter cycles
long; it finds a window of 2 cycles in the old logic and none now. It also checks every band-search
count of the run against the model's frequency (search_counts).
