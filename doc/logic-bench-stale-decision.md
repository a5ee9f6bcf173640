# Testbench decision carried over from the previous case

## Seen

After the new sequencer went in, every lost-update and preset-start case but the first reported one
integrator mismatch and one code mismatch, always on the first filter edge after align, with the
reference one Ki step ahead of the design.

## Cause

Between cases the oscillator stops while the design is disabled, so dsp_ck stops with a retimed
decision still pending in the testbench, tagged as made after an align of the previous case. The
reference integrator took it on the first rising edge of the next case.

## Fix

The testbench clears the pending decision and its align tag whenever it resets the design or restarts
its reference integrator.
