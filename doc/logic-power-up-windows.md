# Count windows from before the bias had settled

## Seen

In preset mode the logic bench saw TRACK return to ACQUIRE on a count error of 3 (253 counts against
256 at M = 128) 2 us after align, with the loop tracking normally.

## Cause

The window counter runs from the moment the dsp_ck domain leaves reset, and its first windows cover
the start of the oscillator, while the bias still settles. The count at M = 128 was taken valid once
four windows had closed, which included those slow windows.

## Fix

The window counter's validity is cleared when BIAS_WAIT ends, so the count tests use only windows
that start after it.
