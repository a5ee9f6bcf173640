# Loop bench stalls before align at N = 12

## What was seen

At N = 12 the transistor run of the previous release never placed its reference. It stopped with
"placement failed: align did not rise", because the logic had latched NO_CLOCK. N = 16 and 18
started as usual.

## Cause

The bench wrote the registers with a 200 MHz setup reference (5 ns), to keep the span before the
phase is set short on transistors. The logic sets NO_CLOCK after 16 reference cycles without an
alive toggle from the dsp_ck domain, and that domain leaves its hold at enable, so its first
toggle comes about 8 filter periods later. At N = 12 the filter clock runs at 75 MHz and the first
toggle comes about 107 ns after enable, against the 80 ns that 16 setup cycles allowed. NO_CLOCK
then held the filter clock domain, and the sequencer never asked for align. At N = 16 the toggle
came just inside the 80 ns.

The watchdog is right for the chip: with the 50 MHz reference it allows 320 ns. The fault was the
bench's setup reference, which was faster than any reference the logic is specified for.

## Fix

The setup reference period now follows N (`setup_period`), so that the watchdog's 16 silent
cycles span 1.5 times the first toggle, 12 filter periods:

| N | filter clock | setup period | watchdog span | first toggle |
|---|---|---|---|---|
| 12 | 75 MHz | 10.00 ns | 160 ns | 107 ns |
| 16 | 100 MHz | 7.50 ns | 120 ns | 80 ns |
| 18 | 112.5 MHz | 6.67 ns | 107 ns | 71 ns |

The control script takes the period to find the setup edge that released align, and prints it
with the placement. At N = 16 the longer period releases align about 50 ns later (176.25 against
127.50 ns at tt). The behavioural loop of `loop.py model` still writes its registers at 5 ns,
and it was not run at N = 12.

With the new period the loop bench ran through to its gate at N = 12 and 18 at tt, and passed it
(Closed-loop bench, Results).
