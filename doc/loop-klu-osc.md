# Settling run stalls under KLU

## What was seen

The settling run (osc.va, behavioural dividers, ref_buf and pd on transistors) stopped at
3.5 fs with "Timestep too small ... trouble with node xpd.fb_n", whatever drove fb. The same
deck ran without `option klu`.

## Cause

Not traced inside ngspice. The transistor decks run under KLU, and the failure appears only with
osc.va in the deck, which adds the OSDI device's phase and lag nodes to the matrix.

## Fix

The settling run keeps ngspice's default sparse solver (`placed_control(..., klu=False)`). The
transistor run keeps KLU, where it saves about 13 % (Run time of the transistor loop, What was seen).
