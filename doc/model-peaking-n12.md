# Jitter-transfer peaking at N = 12

## What was seen

Peaking cannot be judged on the current bias, because the bias noise collapses the loop gain (see
Bias noise on vbp sets the oscillator's phase noise). To see what the loop does once that is
fixed, the model was run at ss with a low-pass in front of xm5 (a res_high_po of L = 1000 um and
40 pF of MiM capacitor) in a scratch copy of the bias netlist. That copy is not in the project.
Everything else comes from an earlier model bench run at ss (fits, impulse sensitivity, stage
noise, and a lag of 7 % of the step with 8.1 ns), with the least latency of the current detector.

| case, ss, N = 12 | peaking over the four alignments | run |
|---|---|---|
| as measured: least latency 6.22 DCO periods + 0.46 ns, fine step 0.095 MHz | 2.1 to 2.9 dB | model, filtered bias |
| the code loaded half a dsp_ck period earlier | 1.0 to 1.5 dB | model, filtered bias |
| fine step 0.6 times the measured one | 0.02 to 0.24 dB | model, filtered bias |

With the same filtered bias and the earlier detector's latency (one DCO period longer) the model
gives 0.1 to 0.4 dB at N = 16, 0 dB at N = 18 and 6.4 ps rms of random jitter at ss.

## Cause

The plan sized the loop for a detector-input rms of 10 ps. With the bias filtered, the model's
detector input is 5 to 6 ps rms, so the bang-bang gain is about twice the plan's. At N = 12 a fine
code moves the feedback edge by 3.2 ps a reference cycle, which gives g_p near 0.5, and the latency
is 0.54 to 1.13 reference periods depending on the alignment of div_fb and div8 and on the
decision.

## Gain against noise

We then ran model/budget.py again in a scratch copy on the transistor runs of the clean-clone CI
run's model bench (its fits, sensitivities, stage and array noise and least latency), changing only
the proportional step. A step below one fine code was modelled as floor(I) + e Kp with a
fractional Kp, which is what a proportional branch of 2 Kp fine units switched by the decision
would give. In the row of Kp = 1, the figures at ss and N = 16, at ff and N = 12 and rj_ps come
from the re-run, and the others are the CI run's own. Where both exist they differ by up to 0.3 dB
(5.71 against 6.00 dB at ff and N = 12, 0.66 against 0.44 dB at ss and N = 16), which we have not
traced.

| Kp, held to the next decision | ss N = 12 | ss N = 16 | tt N = 12 | tt N = 16 | ff N = 12 | ff N = 16 | rj_ps at ss |
|---|---|---|---|---|---|---|---|
| 1 (the product) | 2.60 | 0.66 | 4.84 | 1.97 | 5.71 | 3.78 | 6.16 |
| 1/2 | 1.21 | 0.31 | 2.51 | 0.58 | 2.85 | 1.38 | 12.36 |
| 1/4 | 0.94 | 0.25 | 0.57 with the latency cut | 0.39 with the latency cut | 1.44, and 0.41 with the latency cut | not run | 34.07 |

Peaking is in dB, the worst of the alignments, and N = 18 stays under 1 dB at every Kp of 1/2 or
less. The latency cut is the code loaded 6.6 ns earlier (half a dsp_ck period at N = 12). A
proportional path taken straight from the detector's latch, 0.4 ns after the feedback edge, at
Kp = 1/4 gave 0.53 dB at ff and 0.88 dB at ss at N = 12, and a random jitter of 33.25 ps at ss.

The product's fine step is 100 ppm of the output frequency at ss and N = 16 and 255 ppm at ff and
N = 12, and the detector-input rms is also lowest at ff. The loop gain therefore spreads over about
five times between the noisy, slow corner at 800 MHz and the quiet, fast corner at 600 MHz. Below
1 dB the model needs Kp times the relative fine step at about 60 ppm or less with the present
latency, and about 30 ppm at ff and N = 12. Random jitter at ss needs 50 ppm or more, because the
bias and array noise (8.8 ps at Kp = 1/2, 20.8 ps at Kp = 1/4) is then no longer tracked. No single
Kp meets both, with or without the latency cut.

## Fix

The fix is a proportional gain normalised to the oscillator's relative fine step, in steps below one
fine code, together with the shorter latency at N = 12 and 13:

- the code loaded on the edge after retiming (4 DCO periods less at N = 12);
- a proportional branch of half a fine unit in osc_fine, switched by the decision, so that Kp of 1/4,
  1/2 and 1 can be set;
- Kp chosen by the logic after the band search from N and the coarse slope its end counts measure
  (the fine step is the coarse step over R_c), for about 50 ppm of relative step.

In the scratch runs above, Kp = 1/4 with the latency cut gives 0.41 dB at ff and 0.57 dB at tt at
N = 12, and Kp = 1/2 keeps 12.36 ps at ss and N = 16. The change touches osc_fine and its port
list, the logic's filter and sequencer, osc.va, budget.py and the loop bench's gate, and the row
stays unmet until it lands.
