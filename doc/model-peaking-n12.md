# Jitter-transfer peaking at N = 12

## Design

The final gear's proportional step is now below one fine code and follows the band the loop is on.
In auto mode, the reset default, the logic decodes kp8 from the coarse code c and uses
Kp = kp8 / 8 and Ki = kp8 / 1024 fine codes a decision, so Ki stays at Kp / 128:

| coarse code c | kp8 | Kp, fine codes |
|---|---|---|
| 0 to 31 | 2 | 1/4 |
| 32 to 55 | 3 | 3/8 |
| 56 to 89 | 4 | 1/2 |
| 90 to 119 | 5 | 5/8 |
| 120 to 169 | 6 | 3/4 |
| 170 to 255 | 7 | 7/8 |

The filter holds a target T = I + e Kp from one decision to the next, with I, T and the accumulator
on 10 fraction bits and T held between 0 and 63. A first-order sigma-delta renders T into the 6-bit
fine code at every rising edge of dsp_ck, decision or not:

- code = floor(T + acc)
- acc becomes frac(T + acc)

The code therefore dithers by one LSB at dsp_ck, and its mean over the edges between two decisions is
T. A decision loads I + e Ki, its target and the first code rendered from it on the same edge, and
both candidates are still formed a cycle ahead from registers, so bb_d only selects. kp8 is decoded
from the coarse register a cycle ahead as well. The integer gears (acquisition, the gears 8, 4 and
2 after a first coarse step at a carry, and the final gear with kp_auto = 0) keep floor(I) + e Kp.

## Cause

With Kp = 1 fine code the model bench gave 5.60, 2.71 and 5.75 dB of peaking at N = 12 at tt, ss
and ff (release figures, bench model, schematic). One fine code moves the feedback edge by a share of
the output frequency that changes about 2.5 times across the product's operating points, from
100 ppm at ss and N = 16 to 255 ppm at ff and N = 12. The detector input is only 5 to 6 ps rms once
the bias is filtered, against the 10 ps the plan assumed, so a bang-bang loop with one whole code of
proportional step runs two to five times the gain the plan sized for. At N = 12 the latency is also
0.54 to 1.13 reference periods, depending on the alignment of div_fb and div8.

## Choice of kp8

Across tt, ss and ff the relative fine step at the operating point follows the coarse code closely,
as about 21440 ppm / (c + 64). The table sets kp8 near (c + 64) / 36, so Kp times the relative fine
step stays near 75 ppm at every corner and N, which keeps peaking low at the fast corner while the
loop still tracks the bias and array noise at ss. The coarse code is the one quantity the logic
already holds that tells the fine step, so no measurement is added.

| corner, N | c | fine step | relative step | 21440 / (c + 64) | kp8 | Kp times relative step |
|---|---|---|---|---|---|---|
| tt, 12 | 43 | 0.1231 MHz | 205 ppm | 200 ppm | 3 | 77 ppm |
| tt, 16 | 97 | 0.1055 MHz | 132 ppm | 133 ppm | 5 | 82 ppm |
| tt, 18 | 127 | 0.0971 MHz | 108 ppm | 112 ppm | 6 | 81 ppm |
| ss, 12 | 76 | 0.0945 MHz | 158 ppm | 153 ppm | 4 | 79 ppm |
| ss, 16 | 150 | 0.0797 MHz | 100 ppm | 100 ppm | 6 | 75 ppm |
| ss, 18 | 192 | 0.0726 MHz | 81 ppm | 84 ppm | 7 | 71 ppm |
| ff, 12 | 20 | 0.1528 MHz | 255 ppm | 255 ppm | 2 | 64 ppm |
| ff, 16 | 60 | 0.1372 MHz | 172 ppm | 173 ppm | 4 | 86 ppm |
| ff, 18 | 82 | 0.1281 MHz | 142 ppm | 147 ppm | 4 | 71 ppm |

The fits are the band fits of an earlier model bench run at each corner (bench model, schematic).

## Model

model/budget.py runs the loop as the RTL does. Each reference cycle holds the dsp_ck edges that fall
in it, every 8 DCO periods on the grid of the loads, and a decision loads on one of them. The
sigma-delta runs at every edge, and the oscillator sees each dithered code for its own span with the
fitted lag. A latency pattern whose loads do not fall on one grid of dsp_ck edges is refused.

Building that grid showed that the earlier latency patterns for N = 18 were mirrored in time. A
decision waits (a - n N) mod 8 DCO periods for its capturing edge, not (a + n N) mod 8. The two agree
at N = 12 and 16, and at N = 18 only the order of the waits changes.

The first runs of the fix replayed the transistor runs of an earlier model bench run at each corner
through budget.py in a scratch copy, without ngspice and without the edge noise of ref_buf, pd,
div_fb and out_buf (16 noise records, every alignment):

| corner | peaking N = 12 | N = 16 | N = 18 | rj at ss, N = 16 |
|---|---|---|---|---|
| tt | 0.32 dB | 0.19 dB | 0.00 dB | |
| ss | 0.25 dB | 0.16 dB | 0.02 dB | 7.70 ps |
| ff | 0.00 dB | 0.26 dB | 0.13 dB | |

Random jitter rises because the smaller step tracks less of the bias and array noise, and it stays
well inside the row.

## Results

Bench model (`signoff sim signoff/annlock.toml model --corner CORNER`), schematic, model estimates,
in scratch copies of the working tree with the sigma-delta loop in budget.py and the RTL, against
the release's own runs of the same bench:

| figure | tt | ss | ff |
|---|---|---|---|
| `peaking_n12_db` | 0.322 (5.602) | 0.093 (2.707) | 0.003 (5.749) |
| `peaking_n16_db` | 0.236 (2.113) | 0.179 (0.536) | 0.252 (4.140) |
| `peaking_n18_db` | 0.124 (0.816) | 0.117 (0.072) | 0.000 (1.836) |
| `peaking_db` (row peaking, 1 dB max) | 0.322 (5.602) | 0.179 (2.707) | 0.252 (5.749) |
| `transfer_low_n12_db`, `_n16_`, `_n18_` | 0.17, 0.08, 0.17 | 0.17, 0.12, 0.27 | 0.33, 0.14, 0.26 |
| Kp at N = 12, 16, 18, fine codes | 3/8, 5/8, 3/4 | 1/2, 3/4, 7/8 | 1/4, 1/2, 1/2 |
| `rj_ps` (row jitter, judged at ss) | 5.95 (5.00) | 7.94 (6.30) | 5.75 (5.41) |

Release figures are in parentheses. Peaking is met at every corner and N, and the largest figure is
0.32 dB at tt and N = 12. Every largest gain lies at the first or second tone (100 or 140 kHz),
so no case shows a peak near the loop's bandwidth. Random jitter rises at every corner, most at ss,
and stays within both the row and the stretch row. The model bench's note gives
the other figures of these runs.

## Earlier attempts

Three fixes were modelled before this one, each in scratch copies of budget.py on the data of
earlier model bench runs:

- A fractional Kp as floor(I) + e Kp, without the sigma-delta. It fails because the integral path can
  then hold only whole codes, the phase wanders between them, and at some ideal-code fractions the
  random jitter grows to 17 ps. With Kp = 1/4, ss gave 34 ps.
- The code loaded half a dsp_ck period earlier at N = 12 and 13. It roughly halves peaking at
  Kp = 1 (2.1 to 2.9 dB down to 1.0 to 1.5 dB at ss), which is not enough alone.
- A proportional branch switched straight from the detector's latch. It gave 0.53 dB at ff and
  N = 12 at Kp = 1/4, but 33 ps at ss, and would have changed osc_fine's ports.

No single fixed Kp met both peaking at ff and random jitter at ss, which is why Kp now follows c.
