# Bias noise on vbp sets the oscillator's phase noise

## What was seen

The model bench gives random jitter in the nanoseconds at 800 MHz (2367 ps at tt, 3891 ps at ss and
2695 ps at ff),
where the plan budgets about 10 ps. With each source alone, the ring's own thermal and flicker
noise and the reference each give 2 to 3 ps, close to the noiseless limit cycle, and the noise
current into vr gives the whole figure. The loop no longer follows the reference: its transfer at
100 kHz is 5.3 to 27 dB below unity over N = 12 to 18 at the three corners, because the bang-bang
gain falls as the detector-input rms grows (2.7 to 6.6 ns).

| quantity | tt | ss | run |
|---|---|---|---|
| noise current into vr at 10 kHz | 2.55 nA/rtHz | 2.78 nA/rtHz | model, `array_noise` |
| the same at 1 MHz | 0.57 nA/rtHz | 0.72 nA/rtHz | model, `array_noise` |
| the same at 100 MHz | 12 pA/rtHz | 14 pA/rtHz | model, `array_noise` |
| frequency gain of vr current | 0.476 MHz/uA | 0.392 MHz/uA | model, four fine codes |
| frequency noise at 10 kHz | 1.2 kHz/rtHz | 1.1 kHz/rtHz | product of the two |

Over 10 kHz to 25 MHz the noise current is 1.25 uA rms at tt and 1.49 uA at ss, a frequency noise
of 0.59 and 0.58 MHz rms, or 5.6 and 7.3 fine codes. Most of it lies from 100 kHz to a few MHz, and
a loop whose code moves by one fine code a decision and whose integrator moves by 2^-7 code a
decision cannot follow it.

## Cause

A .noise run of the same deck with per-device contributions (tt, 10 kHz to 1 MHz) puts 97 % of the
noise current into vr in the bias, and 80 % in the flicker noise of one device, the core diode xm1
(nfet_01v8, W = 3 um, L = 2 um). xm5 mirrors the core current 60 times into the vbp diode, and every
array branch mirrors vbp, so the relative noise of the 8 uA core current is the relative noise of
the whole ring current, about 0.7 mA at 800 MHz. The 40 pF of array gates on vbp filter it only
above about 8 MHz.

## Fix

The fix belongs in the bias, and the model bench shows when it is enough:

- Filter the gate of xm5 from the core (a res_high_po resistor in series and a capacitor to vss),
  with its corner well below 10 kHz. vbp keeps its low source impedance, so the code-step lag does
  not change.
- Give xm1 to xm4 more gate area, since flicker falls with area.
- Lower the mirror gain from the core to vbp by running the core at a larger current.

The first was tried in a scratch copy of the bias netlist, not in the project: a res_high_po of
L = 1000 um and 40 pF of MiM capacitor between xm1 and the gate of xm5. The array noise deck at ss
then gives 0.92 nA/rtHz at 10 kHz and 57 pA/rtHz at 1 MHz, and the model's random jitter at ss
falls to 6.4 ps rms (model, ss, that netlist with an earlier run's fits and sensitivities). Its
size and its start-up are for the bias design to settle.

The jitter and peaking rows stay unmet until one of these lands. The bench keeps printing the
breakdown by source, so the effect of a change is read from one model run at ss.
