# pd toggle timing against fb and dsp_ck

## Seen

- The first cut clocked the whole toggle on falling edges of ck_dco and sampled fb there directly.
  div_fb launches fb as a pulse one DCO period long, about 300 ps after a rising edge of ck_dco at
  tt and 400 ps or more at ss, while half a period at 1120 MHz is 446 ps. The falling edge that
  should catch the pulse then sits on its rising edge.
- fb was then sampled on the rising edge (fb_r), and t toggled on the following falling edge, with
  the edge detector (NOR and XOR) between them. At ss and 1120 MHz t never toggled in the pd bench.

## Cause

In the second build the path from fb_r through the NOR and the XOR to the t flop had half a DCO
period. At ss the local clocks, the TSPC clock-to-q and the two gates took longer than 446 ps, and
t_next settled after ckb had risen.

## Fix

fb is sampled on the rising edge (fb_r) and passed to two flops on falling edges (fb_1, fb_2). t
toggles on the falling edge that sees fb_1 high and fb_2 low. The only half-period path, fb_r to
fb_1, holds no logic, and the edge detector has a whole period. t now moves 2 to 2.5 DCO periods
after fb (2.1 ns at 1120 MHz), which adds to the loop latency.

This fix left t half a DCO period away from the edges that clock div8, so its margin to the
capturing edge of dsp_ck still moved with the period (see div8: filter clock edge against the
detector's decision toggle). The present toggle drops fb_2 and clocks fb_r, fb_1 and t on the
same rising edges as div8. The edge detector now finds fb high in fb_r and still low in fb_1, and
has a whole period at 1550 MHz. t moves two DCO periods after the edge that launches fb.

At 1120 MHz and N = 13 the bench sweeps fb through the eight slots of dsp_ck. With div8 itself
driving dsp_ck, the closest t edge lands 149 ps after a falling edge of dsp_ck at ss and -40 C and
212 ps at tt, and at least 620 ps before the capturing edge. The delay of div8 from ck_dco exceeds
that of t by 230 to 300 ps, and the first margin is half a DCO period less that difference, so it is
smallest at the top frequency and grows below it.
