# Sequencer timing and power at the slow corner

## Seen

The first RTL with the whole sequencer missed dsp_ck at 7.0 ns (ss_100C_1v60) by 6.2 ns, read by
OpenSTA on the flow's synthesised netlist before placement with ideal clocks. The same reading of
the earlier filter-only logic gave -0.53 ns, which routed at +0.04 ns. The long paths were:

- the filter candidates, now 16 bits wide with the drift step added to Ki in the candidate adder,
  and the symmetric proportional step after it;
- the band search, which multiplied, divided and moved the coarse code in single filter cycles;
- the lock and loss tests, which summed four windows, subtracted the target and compared in one
  cycle, and took the span of I from 14-bit comparators;
- the R_c update, an add and a clamp in the cycle that learned it.

A first routed run (signoff sim flow, scratch copy) then ended at -0.09 ns on the path from I to
fine_t, with 1 detailed-route marker and 16.4 mW of logic power. A second one, stopped after global
route, was at -0.23 ns on the search's sign and add of the correction.

## Cause

Every carry chain in sky130_fd_sc_hd at the slow corner costs about 0.7 to 0.9 ns a bit in maj3
cells as abc maps it here, so two 10-bit chains in series already fill the period. The sequencer
added several such pairs, and each of the filter's candidates had an incrementer in series with
comparators against Kp.

## Fix

- Drift steps moved out of the candidate adder: a step applies R_c rounded to whole codes to
  floor(I) in a filter cycle without a decision, through the same next-state registers.
- The candidates take the fraction carry as a select only. Codes and thermometers of floor(I) and
  both neighbours are formed beside it, with Kp's end tests as masks and equalities (Kp is a power
  of two) against constants registered with the gear.
- accept is folded into the candidates, so the half-cycle path from bb_d and bb_t is two selects.
- The window sums, the count error and the lock and loss tests are registered one after the other,
  and the span of I is taken on whole codes.
- The band search runs a 9-cycle multiply, an 18-step division of three cycles with the subtraction
  split in halves, and separate cycles for the operands, the rounding, the sign and a split add.
- R_c is learned in three cycles and kept to a quarter code.

## Power

The flow's power figure gives every input an activity of 0.1 and lets OpenSTA carry it through the
logic, so it grows with the number of flops and gates rather than with what toggles in a locked
loop. The first routed run gave 16.4 mW against 2.5 mW for the filter-only logic. Keeping R_c to a
quarter code, sharing the search's multiply, divide and quotient registers and learning R_c in one
register removed about 100 flops and 8 % of the power read before placement. The figures of the
final run are in the logic note; the sum with the analog share is above the specification's 22 mW
(see the closing section there).
