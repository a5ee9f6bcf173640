# Oscillator core

The oscillator is a three-stage inverter ring whose supply node vr is fed by two current arrays.
Every array branch is a res_high_po degeneration resistor and a long-channel PMOS with its gate on
vbp, followed by a pair of switches that steer the branch current into vr or into vss. The ring
frequency follows the current, f close to I / (3 C V), with I = I0 + C Ic + F If.

## Ports

| block | ports |
|---|---|
| osc_ring | vr ck_dco vdd vss |
| osc_coarse | coarse7 ... coarse0 vbp vr vdd vss |
| osc_fine | fine_t14 ... fine_t0 fine_b1 fine_b0 vbp vr vdd vss |

A code bit at 1 turns its branch on.

## Ring

- Each stage is eight nfet_01v8_lvt at W = 10 um, L = 0.3 um and eight pfet_01v8_lvt at
  W = 20 um, L = 0.35 um, the shortest length the low-threshold PMOS is modelled at. Low-threshold
  devices let the ring reach its top frequency with vr near 0.92 V at every corner, which leaves the
  branches 0.79 V or more at ss and 125 C.
- vr is decoupled by 200 um2 of NMOS gate (about 1.8 pF).
- The restoring stage is ac-coupled: a 72 fF MIM capacitor from the third ring node into an
  inverter held at its trip point by a 60 um res_high_po feedback resistor, then two inverters to
  ck_dco. The coupling removes the dependence of the trip point on vr, so the duty cycle does not
  move with the code.
- Wire estimates: 6 fF on each ring node, 20 fF on vr, 2 fF on each restorer node.

## Arrays

| branch | resistor (res_high_po) | source PMOS | switches | current at tt |
|---|---|---|---|---|
| 4 Ic unit (bits 2 to 7, I0, bias diode) | w 2.85 um, l 53 um | pfet_01v8 W 57 um, L 1 um | 4 um, L 0.15 um | 29 uA |
| Ic unit (bits 0 and 1) | w 2.85 um, l 212 um | W 13.94 um, L 1 um | 1 um | 7.3 uA |
| unary fine (4 If) | w 0.35 um, l 198 um | W 8.6 um, L 4 um | 0.42 um | 0.9 uA |
| fine_b1 (2 If) | l 396 um | W 8.6 um, L 8 um | 0.42 um | 0.46 uA |
| fine_b0 (1 If) | l 794 um | W 8.6 um, L 16 um | 0.42 um | 0.23 uA |

- Bit k of the coarse array is 2^(k-2) units of 4 Ic for k of 2 and above, I0 is 16 units
  (64 Ic, about 0.46 mA at tt).
- Every branch steers its current into vr or into vss, so no source leaves saturation when a code
  changes. A switched-off source would move its gate charge onto vbp (see the note on the bias kick).
- The switches are standard-threshold PMOS, sized with the branch current, because low-threshold
  switches leak several percent of a branch at ff and 125 C.
- Each coarse bit has the same three-inverter driver, and the gate lines of bits 0 to 6 carry
  gate-only PMOS dummies on vr so that every bit drives 128 um of switch gate. The bits then switch
  within 9 ps of each other at every corner run.
- The degeneration drop is about 0.18 V. At the top code the branch has 0.18 V in degeneration,
  0.49 V to 0.54 V across the source and 0.11 V to 0.17 V across the switch.

## Device count

The core holds 214 devices counted with m (529 units): osc_ring 15, osc_coarse 97, osc_fine 102.

## Results

Schematic with junction areas and estimated wire loads, bias of sixteen units. ck_dco is loaded by
out_buf into the 1 pF spine, by div8, and by the clock input inverters of div_fb and pd. Runs of this
release: `signoff sim signoff/annlock.toml osc_range osc_fine osc_carry -j 2` at every corner and
temperature of the rows, and `signoff sim signoff/annlock.toml osc_range -j 2` after the last change
to osc_range's transient at the band.

| figure (osc_range) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| f(0, 0), MHz | 397.6 | 395.9 | 323.6 | 337.9 | 483.4 | 467.9 |
| f(255, 63), MHz | 1297.9 | 1184.8 | 1107.2 | 1036.6 | 1530.3 | 1368.3 |
| vr at the top code, V | 0.922 | 0.917 | 0.947 | 0.921 | 0.913 | 0.929 |
| least fine range over coarse step (DC) | 1.865 | 1.928 | 1.916 | 1.979 | 1.817 | 1.879 |
| coarse-bit skew at the step to (255, 63), ps | 8.0 | 7.2 | 10.1 | 8.8 | 6.5 | 6.4 |

| figure (osc_fine) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| band nearest 800 MHz at fine 32 | 95 (799.85 MHz) | 109 (801.39 MHz) | 138 (799.11 MHz) | 149 (799.09 MHz) | 60 (799.79 MHz) | 73 (800.85 MHz) |
| gain from the band's neighbours, MHz/uA | 0.539 | 0.402 | 0.523 | 0.392 | 0.555 | 0.408 |
| mean fine step (Kdco per fine code), MHz | 0.109 | 0.096 | 0.090 | 0.080 | 0.137 | 0.119 |
| largest fine step (fine_step_mhz), MHz | 0.111 | 0.105 | 0.091 | 0.087 | 0.140 | 0.129 |
| least fine step (fine_step_min_mhz), MHz | 0.109 | 0.093 | 0.089 | 0.077 | 0.136 | 0.116 |
| oscillator power at 800 MHz, mW | 4.02 | 4.61 | 3.16 | 3.63 | 5.27 | 6.12 |

Over the 30 mismatch samples of osc_fine at tt, ss and ff the largest step is 0.147 MHz (ff
sample 1) and the least 0.075 MHz (ss sample 3). The largest step is the carry into a unary branch,
because the two binary branches carry a little less than three quarters of a unary branch.

## Carries

The carry bench (osc_carry) reads the coarse array's current into vr at DC at codes 0, 63, 64, 127,
128 and 255, with the ring stopped and vr left where the ring holds it. The unit Ic of each sample is
(I(255) - I(0)) / 255. Over 20 mismatch samples at each corner:

| figure | tt | ss | ff |
|---|---|---|---|
| Ic, mean, uA | 7.19 | 6.31 | 8.37 |
| 127 to 128 step, mean, Ic | 0.922 | 0.933 | 0.911 |
| 127 to 128 step, sigma, Ic (row carry_128_sigma, 0.10 max) | 0.092 | 0.084 | 0.098 |
| 63 to 64 step, mean, Ic | 0.951 | 0.962 | 0.942 |
| 63 to 64 step, sigma, Ic | 0.040 | 0.037 | 0.043 |

The clean-clone CI run of the release, made after the bias changed, gives 0.073, 0.067 and
0.077 Ic at tt, ss and ff. Why it differs from the runs above was not looked into.

The sigma at ff is within 3 % of the row's limit, and 20 samples estimate a sigma only to about
16 %, so another draw of seeds can miss it. Both carries step by less than one unit on average,
which drift tracking takes up in its learned R_c per carry depth. A Pelgrom estimate gives 0.11 Ic
for the 127 to 128 step (0.34 % for a 4 Ic unit, mostly threshold mismatch of its source).

## Run time

Runs of this release on a loaded machine (load average near 10 on 8 cores), analysis time from
ngspice: osc_fine 38 to 90 s a run (36 runs, 37 CPU minutes), osc_range 94 to 160 s (6 runs,
11.3 CPU minutes) and osc_carry about 1 s of analysis and 2 s in all (60 runs). The runs at -40 C
are the slowest, because every operating point there needs gmin stepping. The Oscillator benches
note (settling, solver noise and run time) has the method and the comparison with the previous
benches.
