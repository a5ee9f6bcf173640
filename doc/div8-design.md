# div8

div8 divides ck_dco by 8 for dsp_ck, the clock of the loop filter and of the detector's retiming
flops. Two inverters buffer ck_dco into cki, three TSPC toggle stages divide it (q1, q2, q3), and
two inverters drive dsp_ck from q3. Every stage is clocked by the rising edge of the one before,
so dsp_ck falls one ripple delay after the rising edge of ck_dco that moves q3.

## Ports

| port | dir | load or source in the testbench | function |
|---|---|---|---|
| ck_dco | in | sine squared up by kit inv_2 and inv_4, 26 fF for div_fb, out_buf and wire | DCO clock |
| dsp_ck | out | pd, sky130_fd_sc_hd__clkbuf_2 of the logic | ck_dco / 8 |
| vdd, vss | supply | own source for power | |

## Keepers

The second and third stages (q2, q3) hold their nodes for up to two and four DCO periods, 6.7 and
13 ns at 300 MHz, and an undriven TSPC node loses about 0.15 V a nanosecond at ff and 125 C. Each
of these stages therefore has keepers on its three dynamic nodes:

- x floats low in the high phase of the stage clock. A minimum inverter and an nmos of L = 1 um,
  in series with an nmos on the stage clock, hold it there.
- y floats either way in the high phase. A pmos of L = 1 um holds it high, and a clocked nmos of
  L = 1 um holds it low.
- q floats in the low phase. A minimum inverter and a feedback inverter of L = 1 um hold it.

The pull-downs on x and y are clocked so that they never fight the pmos that charges the node in
the low phase (see div8: keeper on x held the second stage at ss and -40 C). The first stage runs
at the full DCO rate and has no keepers.

The keepers load q2 and q3 and lengthen the ripple delay. This moves dsp_ck later against the
decision toggle of pd, which gains setup margin because t moves on the same rising edges of
ck_dco (see Bang-bang phase detector (pd), Timing).

## Testbench

benches/div8.sp drives ck_dco at 300, 1550 and 800 MHz. 300 MHz lies below f(0, 0) and 1550 MHz
above f(255, 63) at every corner and temperature of the oscillator bench. Each run is written out
with wrdata and benches/block_post.py counts the DCO rising edges between rising edges of dsp_ck
(the first is dropped, since the divider starts from an arbitrary state). The row div8_count runs
at -40 and 125 C at each corner.

| figure | meaning |
|---|---|
| count_errors | dsp_ck periods not equal to 8 DCO periods, all three frequencies |
| dsp_periods | dsp_ck periods judged |
| duty_min_pct, duty_max_pct | duty of dsp_ck, all three frequencies |
| power_uw, ck_cin_ff | supply power and ck_dco input capacitance at 800 MHz |

## Results

Schematic with junction areas and estimated wire, div8 bench (`signoff sim signoff/annlock.toml
div8 --corner C`), one run at each temperature. Every run counted 8 DCO periods in every dsp_ck
period at 300, 1550 and 800 MHz.

| corner | supply | temp | dsp_periods | duty_min_pct | duty_max_pct | power_uw | ck_cin_ff |
|---|---|---|---|---|---|---|---|
| tt | 1.80 | -40 | 24 | 47.9 | 49.7 | 101 | 1.60 |
| tt | 1.80 | 125 | 26 | 48.4 | 49.7 | 108 | 1.75 |
| ss | 1.71 | -40 | 24 | 47.0 | 49.4 | 92 | 1.22 |
| ss | 1.71 | 125 | 23 | 47.9 | 49.6 | 96 | 1.59 |
| ff | 1.89 | -40 | 24 | 48.3 | 49.7 | 112 | 1.66 |
| ff | 1.89 | 125 | 24 | 48.7 | 49.8 | 123 | 1.83 |

The lowest duty is at 1550 MHz in every run. The two runs of a corner take 48 to 53 s together.
