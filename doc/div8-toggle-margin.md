# div8: filter clock edge against the detector's decision toggle

## What was seen

A revision of div8 added keepers on its second and third stages (an undriven TSPC node loses
about 0.15 V a nanosecond at the fast corner, hot, when the stage clock phase is 5.7 ns at
350 MHz) and skewed its output inverters to bring dsp_ck to 50 % duty at 1500 MHz. With it, the
detector bench at 1120 MHz and N = 13 gave a margin from the decision toggle t to the capturing
falling edge of dsp_ck of -7 ps at tt, 113 ps at ss and 95 ps at ff (capture_to_t_ps), against
212, 180 and 274 ps with the first div8. With symmetric output inverters and the keepers it was
40, -30 and 123 ps.

## Cause

t toggles on a falling edge of ck_dco, half a DCO period from the rising edge that clocks div8,
and dsp_ck then falls one ripple delay (three TSPC stages and the output stage) after that rising
edge. The margin is therefore half a period plus the toggle's delay minus the ripple delay. The
keepers load the TSPC nodes and lengthened the ripple to about half a period at 1120 MHz.

## Fix

div8 went back to the first revision (no keepers, symmetric output), which gave the margins above
at 1120 MHz. The margin still depended on the DCO period against a fixed ripple delay, so it had
a zero somewhere in the band-search range.

t now toggles on the rising edges of ck_dco that clock div8. Its setup at the capturing flop is
the ripple delay less its own clock-to-output, whatever the period, and its hold is a DCO period
less that. The keepers came back after this change, on the two slower stages (see div8: keeper
on x held the second stage at ss and -40 C). They lengthen the ripple delay, which adds to the
setup and takes as much from the hold at the top frequency.
The detector bench prints both margins at 550 and 1550 MHz at every corner, and the row
pd_toggle_margin holds the least of them.
