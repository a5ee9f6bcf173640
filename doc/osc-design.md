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
| 4 Ic unit (bits 2 to 7, I0, bias diode) | w 2.85 um, l 53 um | pfet_01v8 W 57 um, L 1 um | on 5.4 um, dump 2.1 um, L 0.15 um (I0: 4 um, always on) | 29 uA |
| Ic unit (bits 0 and 1) | w 2.85 um, l 212 um | W 13.94 um, L 1 um | on 1.35 um, dump 0.525 um | 7.3 uA |
| unary fine (4 If) | w 0.35 um, l 198 um | W 8.6 um, L 4 um | 0.42 um | 0.9 uA |
| fine_b1 (2 If) | l 396 um | W 8.6 um, L 8 um | 0.42 um | 0.46 uA |
| fine_b0 (1 If) | l 794 um | W 8.6 um, L 16 um | 0.42 um | 0.23 uA |

- Bit k of the coarse array is 2^(k-2) units of 4 Ic for k of 2 and above, I0 is 16 units
  (64 Ic, about 0.46 mA at tt).
- Every branch steers its current into vr or into vss, so no source leaves saturation when a code
  changes. A switched-off source would move its gate charge onto vbp (see the note on the bias kick).
- The switches are standard-threshold PMOS, sized with the branch current, because low-threshold
  switches leak several percent of a branch at ff and 125 C.
- The dump switch is narrower than the on switch, so a branch node sits at nearly the same level
  whether its current goes to vr or to vss. A level step there costs charge at every turn-on and
  shows up as a phase step at a carry (see the Oscillator arrays: branch node level and the carry
  phase hit note).
- Each coarse bit has the same driver, and both gate lines of every bit carry 172.8 um of switch
  gate, the switches plus gate-only PMOS dummies on vr. The driver splits the code bit into a
  true path and a complement path through an always-on transmission gate, holds the two
  complementary with a weak cross-coupled pair, and drives gon and gdump from two equal output
  stages, so both lines of a bit cross together near mid-rail whichever way the bit moves.
- Every fine branch has a small driver of the same stages (L = 0.2 um), so the fine switches move
  with the coarse switches of the same code edge. The Oscillator: phase hit of the 127 to 128 carry
  note has the timing of a carry and the attempts behind these sizes.
- The degeneration drop is about 0.18 V. At the top code the branch has 0.15 V to 0.22 V in
  degeneration, 0.39 V to 0.67 V across the source and 0.08 V to 0.22 V across the on switch
  (osc_range at the six corners and temperatures of the rows).

## Device count

The core holds 483 devices, 801 units counted with m: osc_ring 15, osc_coarse 162 and osc_fine 306.
The drivers are most of it, 112 devices in osc_coarse and 238 in osc_fine.

## Results

Schematic with junction areas and estimated wire loads, bias of sixteen units. ck_dco is loaded by
out_buf into the 1 pF spine, by div8, and by the clock input inverters of div_fb and pd. Each table
names its run. All were made in a scratch copy of the tree with the present spice/ files.

| figure (osc_range) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| f(0, 0), MHz | 397.6 | 395.7 | 323.8 | 337.8 | 483.3 | 467.9 |
| f(255, 63), MHz | 1300.9 | 1187.0 | 1110.5 | 1038.0 | 1533.5 | 1371.0 |
| vr at the top code, V | 0.922 | 0.918 | 0.948 | 0.922 | 0.914 | 0.930 |
| least fine range over coarse step (DC) | 1.865 | 1.928 | 1.915 | 1.979 | 1.816 | 1.879 |
| coarse-bit skew at the step to (255, 63), ps | 0.91 | 1.19 | 0.86 | 1.23 | 0.93 | 1.17 |

The osc_range figures are from `signoff sim signoff/annlock.toml osc_range --corner C -j 2` at tt,
ss and ff after the driver change (wall 289, 320 and 401 s, CPU 567, 571 and 680 s, on a machine
with a load near 5). The same run at tt on the previous drivers read 8.05 and 7.19 ps of skew and
otherwise within 3.2 MHz and 0.001 of the figures above.

| figure (osc_fine) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| band nearest 800 MHz at fine 32 | 95 (800.21 MHz) | 109 (801.56 MHz) | 138 (799.79 MHz) | 149 (799.30 MHz) | 60 (799.93 MHz) | 73 (801.19 MHz) |
| gain from the band's neighbours, MHz/uA | 0.539 | 0.401 | 0.523 | 0.392 | 0.556 | 0.405 |
| mean fine step (Kdco per fine code), MHz | 0.109 | 0.096 | 0.090 | 0.080 | 0.138 | 0.118 |
| largest fine step (fine_step_mhz), MHz | 0.111 | 0.104 | 0.091 | 0.087 | 0.140 | 0.128 |
| least fine step (fine_step_min_mhz), MHz | 0.109 | 0.093 | 0.089 | 0.077 | 0.137 | 0.115 |
| oscillator power at 800 MHz, mW | 4.02 | 4.62 | 3.16 | 3.63 | 5.27 | 6.15 |

The osc_fine figures are from `signoff sim signoff/annlock.toml osc_fine --corner tt,ss,ff
--samples 0 -j 2` after the driver change (wall 441 s, CPU 874 s). The fine steps are within 0.001 MHz of
the release's runs on the previous drivers, because the drivers do not change the branch currents.

Over the 30 mismatch samples of osc_fine at tt, ss and ff on the previous drivers the largest step
was 0.147 MHz (ff sample 1) and the least 0.075 MHz (ss sample 3).
Two samples at ff after the driver change (`signoff sim signoff/annlock.toml osc_fine --corner ff
--samples 2 -j 2`, wall 401 s, CPU 719 s) read a largest step of 0.145 MHz and a least of
0.136 MHz. The largest step is the carry into a unary branch,
because the two binary branches carry a little less than three quarters of a unary branch.

## Carries

The carry bench (osc_carry) reads the coarse array's current into vr at DC at codes 0, 63, 64, 127,
128 and 255, with the ring stopped and vr left where the ring holds it. The unit Ic of each sample is
(I(255) - I(0)) / 255. Over 20 mismatch samples at each corner
(`signoff sim signoff/annlock.toml osc_carry --corner tt,ss,ff --samples 20 -j 2` after the driver
change, wall 169 s, CPU 327 s):

| figure | tt | ss | ff |
|---|---|---|---|
| Ic, mean, uA | 7.20 | 6.33 | 8.38 |
| 127 to 128 step, mean, Ic | 0.959 | 0.968 | 0.951 |
| 127 to 128 step, sigma, Ic (row carry_128_sigma, 0.10 max) | 0.073 | 0.067 | 0.077 |
| 63 to 64 step, mean, Ic | 0.974 | 0.984 | 0.966 |
| 63 to 64 step, sigma, Ic | 0.065 | 0.060 | 0.069 |

The clean-clone CI run of the release, on the previous drivers, gave 0.073, 0.067 and 0.077 Ic for
the 127 to 128 sigma at tt, ss and ff. Earlier runs made before the bias changed gave 0.092, 0.084
and 0.098, and why they differ was not looked into. 20 samples estimate a sigma only to about
16 %, so another draw of seeds can read higher. Both carries step by less than one unit on average,
which drift tracking takes up in its learned R_c per carry depth. A Pelgrom estimate gives 0.11 Ic
for the 127 to 128 step (0.34 % for a 4 Ic unit, mostly threshold mismatch of its source).

## Run time

Runs of this release on a loaded machine (load average near 10 on 8 cores), analysis time from
ngspice: osc_fine 38 to 90 s a run (36 runs, 37 CPU minutes), osc_range 94 to 160 s (6 runs,
11.3 CPU minutes) and osc_carry about 1 s of analysis and 2 s in all (60 runs). The runs at -40 C
are the slowest, because every operating point there needs gmin stepping. The Oscillator benches
note (settling, solver noise and run time) has the method and the comparison with the previous
benches.

The drivers of the carry change (350 devices) make every oscillator run longer. osc_carry_hit at
tt took 85.5 s of analysis against 53.9 s, and osc_range at tt 289 s of wall time against 170 s,
both against the previous files in the same hour on the same machine.
