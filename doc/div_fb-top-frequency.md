# Feedback divider at the top frequency

During the band search the logic visits (255, 63), and div_fb must count and restart correctly at
every frequency that the oscillator reaches there. The schematic core reaches 1530 MHz at ff and
-40 C, 1368 MHz at ff and 125 C, 1298 MHz at tt and -40 C and 1108 MHz at ss and -40 C (osc_range).
The divider bench, div_fb, runs its top cases at 1500 MHz at every corner, which covers all but ff
at -40 C.

## Testbench at 1600 MHz

benches/div_fb_top.sp is the divider bench with other cases: N = 12 at 800 MHz first, whose
clock-to-q the later cases use, then N = 12, 15 and 18 at 1600 MHz, 4.6 % above the top of ff at
-40 C. Each case releases align half a period before a ck_dco edge and runs two feedback periods,
and benches/block_post.py div_fb_top counts them as it does for div_fb. The own rows
div_fb_top_count and div_fb_top_align hold both at ff, at -40 and 125 C.

The rows do not run at ss, because div_fb restarts one cycle late there above about 1550 MHz, far
above the 1108 MHz that ss reaches. A run of the divider bench with its top cases moved to
1600 MHz (scratch copy, whole pd as load) read:

| corner | N = 12, 15, 18 at 1600 MHz, cycles to the first fb edge | count errors |
|---|---|---|
| tt, 27 C | 12, 15, 18 | 0 |
| ss, 125 C | 13, 16, 19 | 0 |
| ff, -40 C | 12, 15, 18 | 0 |

## Load on fb

Both divider benches load fb with pd's fb input as drawn in its netlist: the first inverter of its
clock path and the inverter ahead of its fb retiming flop, with the gates behind each as a
capacitor and 1 fF of wire. The whole pd with its clocks stopped took half of the run time at ff,
-40 C. The counts and restart cycles are the same with either load at tt and ff. The clock-to-q
read from the first case (fb_clkq_ps, printed only) moves from 299 to 304 ps at tt and from 254 to
147 ps at ff. At ff the whole pd's second case reads 137 ps against 122 ps with the cut load, so
the first reading of the whole pd stands apart. That was not looked into further.

## Results

Schematic, `signoff sim signoff/annlock.toml BENCH --corner C` in a scratch copy of the tree, with
other runs on the machine. CPU is the user time of the whole command.

| bench, corner | cycles to the first fb edge | count errors | align error | wall, s | CPU, s |
|---|---|---|---|---|---|
| div_fb, tt | 12, 18, 12, 15, 18, 16 | 0 | 0 | 45.4 | 44.9 |
| div_fb, ss | 12, 18, 12, 15, 18, 16 | 0 | 0 | 38.8 | 38.3 |
| div_fb, ff | 12, 18, 12, 15, 18, 16 | 0 | 0 | 101.0 | 100.5 |
| div_fb_top, ff, -40 C | 12, 12, 15, 18 | 0 | 0 | 34.0 for both | 60.7 for both |
| div_fb_top, ff, 125 C | 12, 12, 15, 18 | 0 | 0 | | |

div_fb's cases are N = 12 and 18 at 300 MHz, 12, 15 and 18 at 1500 MHz and 16 at 800 MHz.

## Run time at ff

At ff and -40 C the two cases at 300 MHz take most of the run: about 13 Newton iterations a time
point, against 5.5 at ss, and 4480 time points for both (with the whole pd, 80 to 93 s of
analysis on a loaded machine). Raising itl4 to 30, gear integration, abstol 1e-10 with vntol
1e-5, a largest step of 50 or 80 ps in place of a twentieth of the period, and the default sparse
solver in place of KLU changed neither the iterations nor the time by more than the scatter of a
loaded machine. Removing pd left the iterations as they were but halved the time of each, which is
why the benches now carry pd's input stage alone. The cause of the slow convergence at 300 MHz and
-40 C was not found.

div_fb at ff now takes 101 s of CPU (139 s in the clean-clone CI run before the change), still
above the minute of its budget. div_fb_top takes about 30 s a run.
