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

## Fix

Cutting the latency alone does not reach 1 dB: loading the code on the falling edge of dsp_ck that
captures the decision saves four DCO periods and still leaves 1.0 to 1.5 dB. The alignment spread
(see Loop latency depends on the alignment of div_fb and div8) costs up to 0.8 dB more. The lag is
small (2 to 7 % of a step at ss in the runs made) and is not the cause. What brings N = 12 under 1 dB in the
model is a smaller feedback edge shift per code: a fine step at 600 MHz of about 0.06 MHz at ss,
0.6 times the present one, or a proportional step below one fine code. The row stays unmet until
one of these changes lands in the oscillator or the logic.
