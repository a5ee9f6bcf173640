# Codes swapped while the reference was missing

## Seen

The logic bench case reference_stopped failed with the fractional gear once the slip test or the
render changed: LOCK fell 2429 ns after the reference stopped, through the NO_REF watchdog as
intended, but the fine code changed at 100 of 200 samples taken 10 ns apart while the reference was
still missing. The earlier RTL had passed the case only because its code happened not to be
dithering at that moment.

## Cause

While ref_missing was set the sequencer wrote set_fine from fine on every filter cycle, and outside
ACQUIRE, TRACK and LOCKED the code follows set_fine. In the cycle where ref_missing rose the filter
still rendered a new code, so fine and set_fine held the two codes of the dither and swapped them on
every later cycle.

## Fix

The codes are taken into set_coarse and set_fine only while the filter still drives them, that is
in the cycle where ref_missing rises. The code then changes once at most and stays. reference_stopped
passes with 0 code changes on the RTL with the 4-bit render and the slip blocks.
