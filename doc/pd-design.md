# Bang-bang phase detector (pd)

pd decides once for every rising edge of fb whether ref was already high. q = 1 means it was, so
the feedback is late and the oscillator must speed up. The logic reads the decision as bb_d and its
arrival as a change of bb_t, both launched on the falling edge of dsp_ck and sampled by the logic
on the next rising edge.

- **Clock path.** Two inverters take fb to clk, the tail and precharge clock of the sense
  amplifier. The first (0.8/0.42 um) switches below mid-rail, which takes out most of the drag of a
  slow fb edge. The second (1.2/3 um) gives a sharp clock.
- **Input paths.** Four inverters on each of ref and ref_b delay them by the clock path plus the
  aperture of the sense amplifier (about 40 ps after clk at tt). The decision therefore flips where
  ref and fb cross mid-rail together at the pins, and both delays are inverter chains that scale
  together over process and temperature.
- **Sense amplifier.** A StrongARM latch with an input pair of 3 um and a tail of 4 um. An
  always-on NMOS between the drains of the input pair holds the losing output low while ref and
  ref_b swap later in the same fb pulse.
- **Latch.** Two inverters buffer sa_a and sa_b into a NOR set-reset latch that holds q, so the
  latch state does not load the sense amplifier unequally.
- **Toggle.** fb is sampled on the next rising edge of ck_dco (fb_r) and passed to a second flop
  (fb_1) on the rising edge after it. t toggles on the rising edge that finds fb high in fb_r and
  still low in fb_1, two DCO periods after the edge that launched fb. The three flops are TSPC,
  clocked from two inverters on ck_dco (ckb, then ckd), so they move on the same edges as div8.
- **Retiming.** Two kit flops (sky130_fd_sc_hd__dfxtp_1) on the inverted dsp_ck give bb_d from q
  and bb_t from t.

The block holds 128 MOSFETs (62 of them in kit cells) and 15 estimated wire loads.

## Ports

| port | dir | load or source in the testbench | function |
|---|---|---|---|
| ref | in | ref_buf, from 50 ohm with 1 ns edges | reference, sampled at the rising edge of fb |
| ref_b | in | ref_buf | complement of ref |
| fb | in | stand-in for div_fb (see below) | feedback clock, rising edge timed |
| ck_dco | in | kit clkinv_4, 28 fF on the net | DCO clock for the toggle |
| dsp_ck | in | div8 | filter clock, falling edge launches bb_d and bb_t |
| bb_d | out | sky130_fd_sc_hd__clkbuf_2 and 5 fF | decision, 1 when fb was late |
| bb_t | out | sky130_fd_sc_hd__clkbuf_2 and 5 fF | toggles once for each decision |
| vdd, vss | supply | own source for power | |

## Timing

The toggle must never move near the falling edge of dsp_ck that captures it. div_fb launches fb,
a pulse one DCO period long, on a rising edge of ck_dco, and div8 moves dsp_ck on rising edges
too. t moves on those same edges, so it changes its own clock-to-output (C) after a rising edge,
and dsp_ck falls one div8 ripple delay (R) after a rising edge. The two margins at the capturing
flops are then:

- setup, R - C, where t moves on the edge that also makes dsp_ck fall,
- hold, T - (R - C), where t moves one DCO period (T) after that edge.

The setup does not depend on the period and the hold grows with it, so the hold is least at the
top frequency. R - C is 0.23 to 0.43 ns over the corners and crossings, against periods of
0.65 ns or more. Sampling fb on a rising edge leaves it a whole period of
setup whatever the delay of div_fb, and the edge detector between fb_r and t also has a whole
period.

t moves two DCO periods after the edge that launched fb (1.2 ns at 1550 MHz, 3.5 ns at 550 MHz),
so q has settled well before it. Note that this time adds to the loop latency and scales with
the DCO period.

## Testbench

benches/pd.sp holds pd with div8 and ref_buf. Stand-ins are used for the rest.

- ck_dco comes from a pulse source through a kit clkinv_4, with 16 fF for div_fb and out_buf.
- fb comes from a kit flop on ck_dco followed by the two output inverters of div_fb (0.42/0.84 and
  0.84/1.68 um) and 7 fF of wire.
- ref_in comes from the common reference source of the benches (benches/ref_source.inc): 50 MHz,
  1 ns 20-80 % edges, 50 ohm and 10 fF at the pin. ck_dco always runs at N times 50 MHz, and the
  source is moved so that shift is the skew of ref against fb at the pins.

The deck runs four parts, and benches/block_post.py reads the waveforms that it writes with
wrdata and prints the figures.

1. An alignment run at 800 MHz and N = 16 sets the source so that the skew at the pins is zero at
   shift = 0.
2. The offset search bisects shift over +-64 ps in 8 runs at 800 MHz, each with one fb edge. The
   deck steers the bisection from q read 0.5 ns after fb, and block_post.py takes the offset and
   its sign from the written runs: the flip lies between the latest skew decided early and the
   earliest decided late. The time step is 5 ps at most.
3. A run at 800 MHz and N = 16 gives the supply power over one reference period and the input
   capacitance (charge into each pin over one edge, over vdd).
4. Runs at 1550 MHz (N = 31) and 550 MHz (N = 11) put nine judged fb edges in the eight slots of
   dsp_ck (edge 8 shares the slot of edge 0), at skews of +50 and -50 ps in turn. 1550 MHz lies
   above f(255, 63) at every corner. Below N = 11 a decision can reach its capturing edge after
   the next fb edge has moved q, which cannot happen at N = 12 to 18 (at N = 9 and ff one
   decision in ten was lost this way), so 550 MHz is the lowest run. The margins of t do not
   shrink at lower frequencies. Each edge is checked where the logic reads it, on the rising edge
   of dsp_ck after the capture.

Mismatch samples run parts 1 and 2 only, since only the offset is judged on them. Parts 3 and 4
run at the nominal corners.

| figure | meaning |
|---|---|
| offset_ps, offset_signed_ps | skew of ref against fb at mid-rail where q flips, positive when ref may be late, and its magnitude |
| offset_resolution_ps | width of the last bisection bracket |
| fb_to_q_flip_ps | longest fb to q settled (10 or 90 %) in the search runs where q changed |
| decisions_wrong | bb_d against the sign of the measured skew, both frequencies |
| toggles_missed | fb edges whose t never moved, or whose capture left bb_t unchanged |
| toggle_setup_ps_F, toggle_hold_ps_F | shortest time from t to the falling dsp_ck edge that captures it, and from the capturing edge before it to t, at F (f550, f1550) |
| toggle_margin_ps | least of the four above (row pd_toggle_margin) |
| fb_to_t_ps_F, fb_to_q_ps_F, q_to_t_ps_F | shortest fb to t, longest fb to q settled, shortest q settled to t |
| power_uw | supply power of pd at 800 MHz, N = 16 |
| cin_ref_ff, cin_ref_b_ff, cin_fb_ff, cin_ck_dco_ff, cin_dsp_ck_ff | input capacitance |

A flip outside +-64 ps prints no offset and fails the row. A search run without one fb and one
ref edge, a skew under 25 ps in the slot runs, or fewer than nine judged fb edges fails the run.

The row pd_toggle_margin asks for 150 ps at the pins of pd, about half the margin at tt. The
retiming flops (sky130_fd_sc_hd__dfxtp_1) sit behind one more inverter on dsp_ck, and the bench
checks that each of them took its decision (decisions_wrong, toggles_missed).

## Results

Schematic with junction areas and estimated wire, pd bench with div8 and ref_buf (`signoff sim
signoff/annlock.toml pd --corner C --samples 0`), one run each.

| figure | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|
| offset_signed_ps | -1.84 | +1.61 | -2.17 |
| fb_to_q_flip_ps | 349 | 574 | 355 |
| toggle_setup_ps_f550 | 296 | 379 | 243 |
| toggle_hold_ps_f550 | 1523 | 1457 | 1587 |
| toggle_setup_ps_f1550 | 302 | 375 | 235 |
| toggle_hold_ps_f1550 | 358 | 286 | 412 |
| toggle_margin_ps | 296 | 286 | 235 |
| fb_to_t_ps_f1550 | 1212 | 1164 | 1230 |
| fb_to_q_ps_f1550 | 352 | 467 | 267 |
| q_to_t_ps_f1550 | 874 | 714 | 967 |
| power_uw | 83.0 | 74.7 | 88.3 |
| cin_ck_dco_ff | 2.93 | 2.88 | 3.01 |
| cin_fb_ff | 4.26 | 4.75 | 4.32 |
| cin_ref_ff, cin_ref_b_ff | 4.57, 4.51 | 5.25, 5.33 | 4.64, 4.68 |
| cin_dsp_ck_ff | 2.60 | 2.60 | 2.63 |

decisions_wrong and toggles_missed were 0 in every run. The setup of t (R - C) is 235 to 379 ps
and moves by less than 10 ps between 550 and 1550 MHz, as the timing above expects. The hold at
1550 MHz is the period less that, and is the least margin at ss.

With 10 mismatch samples at each corner (`--samples 10`) offset_ps reached 3.17 ps at tt,
5.92 ps at ss and 5.49 ps at ff (signed -5.49 to +5.92 ps). A sample runs the alignment and the
offset search only and takes 31 to 37 CPU seconds, and a nominal run takes 84 to 105, so the 33
runs of a CI pass take about 21 CPU minutes. The note pd bench run time has the parts of a run and
the cuts that were tried.

The offset follows the edge of fb by about 0.2 ps per ps of 10-90 % time, so a change to the
output stage of div_fb or to the fb wire needs the offset search run again.
