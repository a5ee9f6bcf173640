# Oscillator drivers: split stage timing

## What was seen

- The first cut of the coarse driver (1/2 um input inverter, 2/4 um split stage, 8/16 um output
  stages) switched bit 0, whose code bit falls at the step up, 190 ps after bit 7 at ff in the
  held-vr scratch deck of the Oscillator arrays: branch node level and the carry phase hit note.
- A fine driver drawn at L = 0.5 um with its cross-coupled pair at L = 0.3 um never switched its
  lines in the same deck at ff.

## Cause

- The input inverter drives the true inverter and, through the always-on transmission gate, the
  gate of the complement output stage, about 50 fF in all. Its 2 um PMOS took 232 ps to raise that
  node, where its NMOS pulled it down in 58 ps.
- In the fine driver the cross-coupled pair was stronger than the split stage that had to flip it.

## Fix

The fix below is not in this release (see Oscillator: phase hit of the 127 to 128 carry,
Status in this release).

- The coarse input and split stages are 2/5 um, the cross-coupled pair 0.5/1 um, and the output
  stages 10/26 um for equal rise and fall into their 0.3 pF lines.
- The fine driver uses L = 0.2 um for the signal path and L = 1 um for the pair, which then only
  trims the crossing. Its lines move within 40 ps of the coarse lines at ss and ff in the same deck.
