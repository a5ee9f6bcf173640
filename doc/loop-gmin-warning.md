# Loop bench stopped by a recovered gmin step

## What was seen

In the CI run of the release before this one, the loop bench failed at ff before its frozen run
gave a figure. The frozen run's log held "Warning: Dynamic gmin stepping failed", then "True gmin
stepping completed", and the transient ran to its stop time. With the fix below the bench at ff
gives 4.75 ps peak to peak (signoff sim, loop, ff, schematic).

## Cause

The bench treated any log line with "failed" as a failed simulation. At ff, -40 °C the operating
point of the whole loop does not converge by dynamic gmin stepping, and ngspice falls back to true
gmin stepping, which converged. The warning was taken for the failure it recovers from.

## Fix

- A failed dynamic gmin step no longer counts as an error. A failed source step, which ngspice
  reports only when the operating point is lost, still does.
- Every wave file must now reach the transient's stop time, so a run that ends early fails
  whatever its log says. The stop is written into the deck with nine digits so that the check
  compares like with like.

## True gmin stepping

With div8's keepers and the detector whose toggle moves on rising ck_dco, the placed transistor run
at tt failed true gmin stepping as well, and source stepping then found the operating point. The
run reached its end, and the bench threw it away on the warning. A failed true gmin step no longer
counts as an error either, since source stepping follows it and reports its own failure.
