# Slip blocks miss a slipping loop

## Seen

With the slip test changed to blocks of 512 decisions (lock lost when the sum of e over a block is
above 320 in magnitude), the logic bench case supply_step failed. A step of 23 fine codes while
locked at N = 16 left LOCK high for the whole 22 us that the case then waited, over 1104 decisions.
The same RTL with the 64-decision test dropped LOCK about 1 us after the step.

## Cause

The step is about 2.5 MHz at the output (0.31 %), beyond what Kp and Ki can pull in, so the loop
slips a reference cycle about every 320 decisions. The detector sees the phase rise through half a
reference period and then wrap, so e holds one sign for about 160 decisions and then the other. A
block of 512 decisions sums to 160 or so at most. The count at M = 128 is off by less than one
count, against the three that the count test needs. The blocks only see runs of 416 or more
decisions of one sign, which a slipping loop gives below about 0.13 % of frequency error, and the
count test starts near 1.2 %.

With the blocks alone the case failed, and with the summed count below alone it passed (scratch
copies of the final RTL with one of the two tests tied off, case supply_step alone, seed 1).

## Fix

In LOCKED the count error of every window (32 reference cycles, 4 N filter cycles at the target) is
summed from the entry to LOCKED, and a sum of 3 or more filter cycles in magnitude is loss of lock.
Every filter cycle falls in exactly one window, so in lock the sum stays within one however long the
loop runs, and each slipped reference cycle adds N / 8. The sum is cleared outside LOCKED and while
a first drift step at an unlearned depth settles, as the other tests are held then.

supply_step now waits for two blocks of 512 decisions at most, and LOCK fell after 9.56 us (479
decisions) in the logic bench (python3 tb/logic_bench.py, seed 1). The blocks stay for slow one-signed
runs: slip_noise_90 (decisions drawn 90 % up) loses lock at the first block end and slip_noise_70
holds it over 1100 decisions.
