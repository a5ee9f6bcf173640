# Output buffer (out_buf)

out_buf drives the 1 pF PHY clock spine from ck_dco. It is a chain of four inverters with a taper
of about 3.4, so clk_out has the polarity of ck_dco (the buffer does not invert). The first stage
is small because ck_dco also clocks the dividers and the detector. The block holds 8 devices.

| stage | NMOS (um) | PMOS (um) | P/N | drives |
|---|---|---|---|---|
| 1 | 1.1 | 2.2 | 2 | n1, 2 fF wire |
| 2 | 3.2 | 9.6 | 3 | n2, 4 fF wire |
| 3 | 12 | 30 | 2.5 | n3, 10 fF wire |
| 4 | 36 | 108 | 3 | clk_out, 1 pF spine |

Stage 1 has a lower P/N than the rest to lengthen the output high phase by about 1.8 % at tt. The
restoring stage that drives ck_dco pulls up more slowly than it pulls down, and the lower ratio
offsets that (see the note on the out_buf duty cycle at the first cut). All devices are at L = 0.15 um, folded to 5 um fingers or less.

## Ports

| port | dir | load in the testbench | function |
|---|---|---|---|
| ck_dco | in | sky130_fd_sc_hd__inv_4 from a 50 % PWL clock, 21 fF of other loads and wire | oscillator clock |
| clk_out | out | 1 pF | PHY clock spine, same polarity as ck_dco |
| vdd, vss | supply | | |

## Testbench

benches/out_buf.sp holds two copies of the buffer, one at 800 MHz and one at 900 MHz, each on its
own supply and 1 pF. The kit inv_4 stands in for the ring's restoring stage, and 21 fF on ck_dco
stands in for the inputs of div_fb, div8 and pd with its wire. The bench prints the output duty
(duty_pct), the duty of ck_dco itself (ck_duty_pct) and their difference, edges at both frequencies,
the delay, the input capacitance from the charge over one rising edge, and power at 800 MHz.

## Results

Schematic with junction areas and estimated wire, out_buf bench, one run each.

| corner | supply | temp | duty_pct | ck_duty_pct | rise900, 20-80 % (ps) | fall900, 80-20 % (ps) | delay (ps) | cin_ff | power_mw |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 27 | 49.2 | 47.4 | 78.9 | 77.0 | 271 | 4.2 | 3.64 |
| ss | 1.71 | 125 | 49.6 | 47.5 | 92.8 | 101.0 | 345 | 4.2 | 3.31 |
| ff | 1.89 | -40 | 48.2 | 47.2 | 66.3 | 56.0 | 213 | 4.2 | 3.98 |
| tt | 1.80 | -40 | 48.1 | 46.7 | 81.0 | 69.6 | 264 | 4.0 | 3.60 |
| tt | 1.80 | 125 | 50.5 | 48.2 | 78.0 | 87.3 | 282 | 4.3 | 3.70 |
| ss | 1.71 | -40 | 46.3 | 45.2 | 102.6 | 82.1 | 336 | 3.9 | 3.24 |
| ff | 1.89 | 125 | 50.1 | 47.7 | 67.1 | 80.6 | 238 | 4.4 | 4.13 |

Edges at 800 MHz are within 0.1 ps of those at 900 MHz. With 10 mismatch samples the duty stayed
within 48.6 to 49.9 % at tt and 48.8 to 50.5 % at ss. The power budget of 4.5 mW applies at tt.
