# Reference input buffer (ref_buf)

ref_buf takes the 50 MHz, 1.8 V CMOS reference and gives the detector a complementary pair, ref and
ref_b, that switch together, and the logic its clock ref_ck. The detector samples the crossing of ref
and ref_b, so their skew and edge rate go straight into its offset, and most of the block's care
goes into the matched paths after the input stage.

- A six-transistor Schmitt stage (s) takes ref_in. The feedback devices give about 0.5 V of
  hysteresis at tt, centred near mid-rail, to reject noise on the reference edges.
- Three inverters with a taper of 2.5 restore s to a sharp edge on node a. ref_ck is taken from s
  by its own inverter, so the clock buffer of the logic does not load the matched paths.
- The splitter feeds t through an inverter and c through an always-on transmission gate of
  nearly equal delay. A weak cross-coupled pair ties t and c together.
- Identical output inverters drive ref from t and ref_b from c. Their low P/N (1.28) lets the
  rising edge of ref slow with the gate's PMOS over the corners. xit, the gate, the cross-coupled
  pair and the outputs were sized together for least skew at tt, ss, ff, ss at -40 C and ff at
  125 C.

ref follows ref_in and ref_b is its complement. ref_ck follows ref_in. The block holds 26 devices.

## Ports

| port | dir | load in the testbench | function |
|---|---|---|---|
| ref_in | in | 50 ohm source, 10 fF pin | reference, 1.8 V CMOS |
| ref | out | pd (input inverter 0.84/2 um, 1 fF wire) | true output to the detector |
| ref_b | out | pd (input inverter 0.84/2 um, 1 fF wire) | complement output to the detector |
| ref_ck | out | sky130_fd_sc_hd__clkbuf_2 | reference clock for the logic |
| vdd, vss | supply | | |

The detector's subcircuit is the load, with its clocks held low, because its input inverters keep
the sense amplifier off ref and ref_b. Each output also carries 3 fF of estimated wire inside the
block. The skew moves by about 1 ps per fF of load on each edge, so the bench must be run again
after any change to the detector's input stage.

## Testbench

benches/ref_buf.sp drives ref_in from the common reference source of the benches
(benches/ref_source.inc): 50 MHz with 1 ns 20-80 % edges, through 50 ohm, with 10 fF of pin and
wire. The run covers three reference cycles. Skew is the time of ref at mid-rail less that of
ref_b, on both edges, and the figure skew_ps is the larger magnitude. Edges are 20-80 %, and
edge_ps is the slowest of the four.

The thresholds come from a second ref_buf on its own supply, driven by a 25 ns ramp up and down
through the same 50 ohm and 10 fF, and read where its Schmitt output crosses mid-rail. Its
outputs carry 4.6 fF each, the detector's input capacitance, in place of a second detector,
because a threshold read on a ramp this slow does not depend on the output load.

## Results

Schematic with junction areas and estimated wire, ref_buf bench with the common reference source
(`signoff sim signoff/annlock.toml ref_buf --corner C`), one run each. Each run took 17 to 20 s.

| corner | supply | temp | skew_ps | edge_ps | VT+ (V) | VT- (V) | ref_ck delay (ps) | cin_ff | power_uw |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 27 | 0.9 | 38.6 | 1.136 | 0.672 | 469 | 7.7 | 23.4 |
| ss | 1.71 | 125 | 1.6 | 48.0 | 1.089 | 0.700 | 496 | 7.7 | 21.2 |
| ff | 1.89 | -40 | 1.7 | 33.1 | 1.176 | 0.677 | 430 | 7.7 | 26.7 |

The runs below come from the previous revision of the bench, whose own source had the same edges,
50 ohm and 10 fF, and which read the thresholds on the buffer under test.

| corner | supply | temp | skew_ps | edge_ps | VT+ (V) | VT- (V) | ref_ck delay (ps) | cin_ff | power_uw |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | -40 | 1.1 | 37.9 | 1.165 | 0.565 | 506 | 7.4 | 22.6 |
| tt | 1.80 | 125 | 0.6 | 41.6 | 1.137 | 0.765 | 421 | 8.1 | 25.4 |
| ss | 1.71 | -40 | 1.7 | 47.4 | 1.149 | 0.465 | 597 | 7.1 | 19.3 |
| ss | 1.71 | 27 | 2.0 | 46.7 | 1.121 | 0.565 | 555 | 7.3 | 19.9 |
| ff | 1.89 | 125 | 1.7 | 37.9 | 1.175 | 0.830 | 362 | 8.4 | 33.3 |
| ff | 1.89 | 27 | 1.8 | 34.4 | 1.170 | 0.747 | 396 | 8.0 | 27.8 |

With 10 mismatch samples on the previous revision of the bench, skew_ps reached 2.3 ps at tt,
2.6 ps at ss and 3.4 ps at ff, and edge_ps 48.7 ps at ss.
