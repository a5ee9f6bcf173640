# Oscillator ringing in the loop decks from device bypass

## What was seen

In the first transistor loop runs the oscillator did not hold its frequency at constant codes. At
tt, codes (148, 27), static reference, it wandered between 795.5 and 799.6 MHz over 300 ns, and
vbp between 497.7 and 499.6 mV with it. At reltol 1e-4 the wander became a smooth drift, so the
loop runs were moved to reltol 1e-4, at three times the CPU time, and the drift was put down to the
bias (bias-vbp-recovery.md). The bias was then made faster, but the oscillator runs of loop.py
still gave fine ranges from 3.3 to 15.4 MHz at the same codes, depending on the hold. Measured in
8-period windows, the oscillator (osc.va fit deck, tt, reltol 1e-3) rang with a period of about
80 ns after every code step: 807.6 to 810.8 and back to 806.8 MHz at constant codes (99, 32), and
from 799.0 down to 794.3 and up to 801.8 MHz after the step to (98, 0).

## Cause

The loop decks set `.options bypass=1`. With device bypass, ngspice keeps a device's currents from
the last time point while its terminal voltages move by less than the tolerance. vbp moves by tens
of microvolts, well inside it, so the hundred array sources on vbp kept stale currents, and the
error came back all at once when one of them was evaluated again. The oscillator benches, which do
not set the option, showed none of this: the same code steps settle there within 20 ns to 0.05 MHz
and vbp moves by 0.03 mV (osc_range deck, tt, with both the first and the sixteen-unit bias).

## Fix

Every loop deck sets bypass=0. The same fit deck then reads (98, 32) at 803.20 and 803.22 MHz in
two runs, with fine 0 to 63 spanning 6.6 MHz, as the oscillator benches do, and the ringing is
gone. The loop runs are back at reltol 1e-3; bypass=0 costs about 17 % of CPU time, against
about 100 % for reltol 1e-4. The running dividers and detector load ck_dco with a pattern that
repeats every feedback period and moves an 8-period window by up to 1 MHz. loop.py therefore
measures the tuning on the oscillator core with div_fb held by align and pd without a feedback
edge, which load ck_dco with their input stages alone, beside div8 and out_buf, and reads each
code over whole div8 cycles. The transistor run then reads the oscillator at the preset with the
loop's own load.
