# Oscillator arrays: branch node level and the carry phase hit

## What was seen

With the gon and gdump lines of every coarse bit crossing together near mid-rail, the 127 to 128
step still lost phase, and it lost it both ways. A scratch deck that holds vr near its running level
(0.80 V) with a voltage source and integrates the current into it put the charge missing from vr
at 44 to 55 ps of ck_dco time for either step at ss and ff. That deck is a diagnostic and is not a
bench of the project.

## Cause

A branch that feeds vr has its on switch in the linear region, with vr on its drain and a strong
body effect, and a dumped branch has its dump switch saturated into vss. With equal switches the
branch node (db) sits higher when the current goes to vr. The osc_carry_hit deck with vr and the
branch nodes saved (scratch copy, switches of 4 um for both) read, for bit 7:

| | tt | ss | ff |
|---|---|---|---|
| vr, V | 0.816 | 0.806 | 0.815 |
| db7 feeding vr, V | 1.063 | 0.976 | 1.118 |
| db7 dumped, V | 0.969 | 0.890 | 0.995 |

A branch turning on must lift its node by that step with its own current before any of it reaches
vr. A branch turning off drops its node, and that charge goes mostly to vss because the on switch
is closing. The step therefore costs the node charge of the bits that turn on, whichever way the
code moves, and bit 7's node holds 32 units of it.

## Fix

The fix below is not in this release (see Oscillator: phase hit of the 127 to 128 carry,
Status in this release).

The dump switches are narrower than the on switches (2.1 um against 5.4 um for a 4 Ic unit), so the
saturated dump switch needs more source voltage and the node stays close to its level when the
branch feeds vr. The width was set on osc_carry_hit at tt, ss and ff. It is not the same width that
zeroes the step at every corner, because the on switch's drop moves with temperature and the dump
switch's does not, and the driver's timing takes up the rest. The Oscillator: phase hit of the 127
to 128 carry note has the figures.
