# Bias: core noise on vbp

## What was seen

The model bench found random jitter in the nanoseconds at 800 MHz, and its noise run put nearly
all of the noise current into vr in the bias (Bias noise on vbp sets the oscillator's phase noise,
Cause). We repeated that .noise run with the contribution of every device printed: the bias and
both arrays at the N = 16 codes of the model bench's fit, vr held at its running level by the
source that the noise is read through, default solver. At tt the old block gave 2.55 nA/rtHz at
10 kHz and 0.57 nA/rtHz at 1 MHz, of which the core diode xm1 alone gave 2.47 and 0.47 nA/rtHz.
The PMOS mirror (xm3, xm4), the core resistor and xm5 made up most of the rest.

## Cause

xm5 mirrored the 8 uA core straight into the vbp diode, 60 times, and every array branch mirrors
vbp. The relative noise of the core current (the flicker noise of a 6 um2 diode, the PMOS mirror
and the thermal noise of the 29 kOhm resistor) was therefore the relative noise of the whole ring
current. The 40 pF of array gates on vbp filter it only above about 8 MHz.

## Fix

- The gate of xm5 (ng) is fed from nb through 16 MOhm of res_high_po and loaded by 48 pF (an NMOS
  capacitor and the gate of xm5), a corner near 200 Hz at tt. vbp keeps its diode and its
  0.5 kOhm source resistance, so the code-step lag does not change.
- That corner would hold vbp for milliseconds after en, so an NMOS switch (W = 8 um) shorts the
  resistor while en is low and until a one-shot in the block times out. The one-shot is a 1 uA
  PMOS at L = 20 um charging 1.7 pF into an inverter, and it releases 1.0 us (ff) to 2.7 us (ss)
  after en. ng follows nb with the capacitor on it until then.
- With the capacitor on nb during start-up, the 8 uA core settled with a time constant near
  0.3 us, so the core is now 32 copies of the old cell (0.26 mA). Every copy and xm5 are unchanged,
  so vbp keeps its value and its temperature slope. The start-up pull-down is 4 um wide to slew
  the larger mirror.
- The switch sits in a p-well isolated by deep n-well and tied to nb. With its body in the
  substrate, its junction leakage (about 90 pA at ss and 125 C) lowered ng by 1.6 mV through the
  filter resistor, which raised vbp by 4.3 mV over a millisecond after the release.

We also tried xm5 at L = 4 um with three times the gate area, which cut the noise at 10 kHz to
14 times below the old block. Its current follows temperature differently from the L = 2 um core,
so the array current at tt moved by +5 % at -40 C and -6 % at 125 C (vbp +10.6 mV at ss, -4.6 mV
at ff), and the oscillator sweep of the model bench at ss read 1016.4 MHz at code (255, 32)
against 1037.6 MHz with the old block. xm5 therefore keeps its old size.

## Results

Noise current into vr from the bias devices, old block and new, from the .noise runs described
above (one run per corner, 1.6 to 2.2 CPU seconds each):

| frequency | tt old | tt new | ss old | ss new | ff old | ff new |
|---|---|---|---|---|---|---|
| 10 kHz | 2548 pA/rtHz | 237 | 2775 | 256 | 2383 | 225 |
| 100 kHz | 1061 | 85.7 | 1226 | 95.5 | 959 | 79.9 |
| 1 MHz | 567 | 44.5 | 724 | 55.8 | 470 | 37.8 |
| 25 MHz | 42.1 | 19.8 | 43.2 | 23.5 | 42.6 | 17.1 |
| 10 kHz to 25 MHz | 1.24 uA rms | 0.157 | 1.48 | 0.197 | 1.09 | 0.131 |

The noise falls by 10.6 to 13.3 times from 10 kHz to 2 MHz at every corner, and by ten times or
more up to 2.5 MHz (ss) and 3 MHz (tt, ff). It falls less above that, to 1.8 to 2.5 times at
25 MHz, so the integral falls by 7.5 (ss) to 8.3 (ff) times. The margin at 10 kHz is small. What
is left there is the flicker noise of xm5 (208 pA/rtHz at tt), which is outside the filter, and
the thermal noise of the filter resistor (112 pA/rtHz). Above a few MHz it is the channel noise of
xm5 and the resistors of the vbp diode, which the old block had as well (18 and 7 pA/rtHz at
25 MHz). Both carry the whole diode current, and lowering them would take a vbp diode at a lower
current or a slower vbp, which lengthens the code-step lag.

Settling, vbp and power from the bias bench (`signoff sim signoff/annlock.toml bias --corner C`,
schematic with the ring):

| figure | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|
| settle_en_us (limit 1.5) | 0.419 | 0.614 | 0.284 |
| settle_supply_us | 0.449 | 0.614 | 0.311 |
| vbp_v | 0.4587 | 0.5003 | 0.4605 |
| bias_power_mw | 1.76 | 1.45 | 2.15 |
| run, wall and CPU | 91 s, 91 s | 75 s, 75 s | 158 s, 159 s |

In the .noise decks, with vr held at the N = 16 level, vbp reads 0.45855, 0.50028 and 0.46019 V
at tt, ss and ff, within 0.04 mV of the old block, and the current into vr at tt is within
0.03 % of the old block at -40 C and 125 C. The oscillator bench at tt
(`signoff sim signoff/annlock.toml osc_fine --corner tt --samples 0`, about 100 s wall and CPU,
same bench with each block) agrees:

| figure | -40 C, old | -40 C, new | 125 C, old | 125 C, new |
|---|---|---|---|---|
| band at 800 MHz | 95 (799.84 MHz) | 95 (799.85 MHz) | 109 (801.40 MHz) | 109 (801.50 MHz) |
| fine_step_mhz | 0.11103 | 0.11122 | 0.10473 | 0.10469 |
| fine_gain_mhz_per_ua | 0.5387 | 0.5396 | 0.4028 | 0.4025 |

One run of the model bench at ss (`signoff sim signoff/annlock.toml model --corner ss`, 15 min
wall and CPU) with this block reads 256 pA/rtHz into vr at 10 kHz and 57 pA/rtHz at 1 MHz, and
gives these random-jitter estimates over 10 kHz to 25 MHz at N = 16:

| source | ps rms |
|---|---|
| all sources (rj_ps) | 6.13 |
| ring thermal | 3.53 |
| ring flicker | 2.61 |
| bias and arrays | 4.59 |
| reference | 2.87 |
| noiseless run (quantization and dither) | 2.74 |

The same run printed peaking_db of 2.60 (N = 12) and lock_us of 14.62.

## Caveats

- The switch's channel charge lowers ng by 0.07 to 0.09 mV when it opens, which raises vbp by
  0.04 to 0.06 %. We read this from transient runs to 4 us outside the repository (bias and
  arrays, vr held at 0.444 vdd, no ring). At ss the release comes 2.7 us after en, after the end
  of the bias bench's 2 us run, so the bench does not see it.
- The .noise decks and the 4 us transients are scratch decks outside the repository. The model
  bench prints the total noise current into vr at 10 kHz, 1 MHz and 100 MHz at every corner.
- The deep n-well around the switch is not in the schematic. Its junction to the p-well leaks
  into nb, which the core holds.
- Bias power doubles (0.87 to 1.76 mW at tt) for the 32-copy core.

## Planted fault

The fault bias_bypass_gate takes the bypass switch's gate from dl, the one-shot's timing node,
in place of the inverter output sw. The switch then stays on once dl has charged, the filter is
shorted in operation, and the model bench at ss gives rj_ps of 35.5 ps (the bias and arrays alone
32.7 ps), so row jitter fails (scratch copy with the patch applied, `signoff sim
signoff/annlock.toml model --corner ss`, 17.4 CPU min). The bias bench does not catch it, because
the filter still settles within its window. With the detector-input rms at 32 ps the bang-bang
gain falls, and the same run gave 0.26 dB of peaking at N = 12.
