# Stale mode after enable

## What was seen

In the loop bench's preset runs the codes went to (0, 0) for 40 ns, about 60 ns after enable, and
align came at 178 ns where 130 ns was expected. The sequencer had entered BAND_SEARCH before
preset mode reached the dsp_ck side (shell alone in Icarus, and the transistor run at every
corner, where the code step kicked the oscillator before the reference was placed).

## Cause

The ref_ck side captures the configuration word whenever the last one has been acknowledged. At
reset it captured the reset word (mode AUTO) and toggled, and since the dsp_ck side was held in
reset while disabled, that word waited. The register writes that followed, enable and preset mode
among them, could not replace it. When the hold was released, the dsp_ck side took the stale word,
left RESET in auto mode and ran a band search until the current word arrived.

## Fix

Nothing is sent while the dsp_ck side is held: the toggle and the pending restart are cleared, and
the first word after release is captured from the registers as they are then, with the mode that
was written with enable. The shell alone now goes RESET, BIAS_WAIT, ACQUIRE and TRACK with the
codes held at the preset, and align falls at 138 ns. The logic bench passes all 31 cases with the
change.
