# div8: keeper on x held the second stage at ss and -40 C

## Seen

The first keepers on the two slower stages of div8 were plain staticizers on x, y and q (a
minimum inverter and a feedback inverter of L = 1 um on each node). In the div8 bench at ss and
-40 C, dsp_ck stayed high through the whole 1550 MHz run, and at 800 MHz it rose once in 100 ns.
A standalone run of the same deck with the inner nodes saved showed x of the third stage resting
near 0.66 V and q2 missing 3 of its 20 rising edges.

## Cause

In the low phase of its clock, x is charged through two pmos in series (1 um each), and the
keeper's feedback nmos held it low at the same time. At ss and -40 C the pmos stack is at its
weakest, and the low phase of a stage clock is as short as half a period of the stage before
it, so x did not cross the trip point of the keeper's inverter in time.

## Fix

The pull-downs of the keepers on x and y are now clocked by the stage clock (an nmos in series),
so they hold only in the high phase, when those nodes float, and never fight the pmos that
charges them. q keeps a full staticizer, since its drivers are single devices of 1 to 1.26 um.
With this, div8 counted every period at 300, 800 and 1550 MHz at ss and ff at -40 and 125 C, and
at tt (div8 bench, schematic).
