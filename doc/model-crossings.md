# Model bench at ss -40 C and ff 125 C 1.71 V

The corners run the model bench at 27 C and the nominal supply of each corner. Two crossings that
they skip were run with the bench as it stands on this branch: ss at -40 C, where the ring is
slowest and the detector's sense amplifier coldest, and ff at 125 C and 1.71 V. Both runs are of
this branch outside CI, on the schematics with junction areas and estimated wire loads, with
`signoff sim signoff/annlock.toml model --corner ss --at temp=-40` and `--corner ff --at temp=125
--at vdd=1.71`, each with `--out` to a folder of its own in build/.

## Sense amplifier held at ss and -40 C

### What was seen

The edge deck of pd holds the sense amplifier balanced, with clk high and in_a and in_b at the
level of the latency run's crossing, and reads its input-referred noise with .noise. At ss and
-40 C the operating point came out latched, and the bench stopped at its balance check. The same
deck of the ss -40 C run below without the nodeset gives a balance of -1.71 V, one side at each
rail.

### Cause

With both inputs equal the latch has three operating points, one at each rail and the balanced one
between them. ngspice's stepping from its default start found a rail at -40 C.

### Fix

The deck sets `.nodeset` on sa_a and sa_b at vdd/2, so the solver starts at the balanced point.
The run below then gives a balance of -8e-15 V. The other ten points of the same deck give the same
currents with and without the nodeset, and at tt every figure of the bench equals the run before
the change.

## Lag fit at ff, 125 C and 1.71 V

### What was seen

The lag fit of the step from fine 0 to 63 on the N = 16 band returned a lagged share of 93.79, and
the bench, which used to run without a lag there, now fails on it with NO LAG.

### Cause

At this crossing the oscillator follows the code within about 5 ns. Per period, with div8's
pattern taken out, the frequency sits 1.2 MHz short of its 7.23 MHz step 2.3 ns after the step,
0.7 MHz at 3.5 ns, and within the noise of a period (0.3 MHz) from 5 ns on. The fit leaves out the
first 3 ns and averages over windows of 8 periods (10 ns), so only its first window sees the lag.
Every time constant below that window then fits equally well, and the search took its shortest,
1 ns, which extrapolated to the step gives 94 times the step.

### Fix

The time constant is now sought from the 3 ns left out after the step, not from 1 ns, since a
faster lag cannot be told from the drivers' own delay. The fit then gives 21 % with 3.0 ns at this
crossing, which leaves a little more lag in the model than the periods show. The fits at tt
(14.4 ns) and at ss -40 C (8.3 ns) and the earlier ones at ss and ff (5.9 and 50 ns) lie above
3 ns on the same grid, so they do not move. A fit with no lag, or with a share outside -1 to 1, now
fails the bench. A first form refused every negative share too, and the clean-clone CI run of
commit 53b15b0 failed on it: the loop bench's fit at ff read an overshoot of -0.058 of the step, a
response the fine array has shown before (-2 to 5 % of a step). A negative share within a step is
now taken as the overshoot it is.

## Figures

| figure | ss, -40 C | ff, 125 C, 1.71 V |
|---|---|---|
| `rj_ps` | 8.458 ps | 5.119 ps |
| `detector_rms_ps` | 8.10 ps | 5.12 ps |
| `peaking_n12_db`, `_n16_`, `_n18_` | 0.252, 0.000, 0.094 dB | 0.019, 0.152, 0.237 dB |
| `peaking_db` | 0.252 dB | 0.237 dB |
| the three cold starts, N = 16, N = 16 at +3 MHz, N = 12 at -3 MHz | 15.22, 14.62, 14.21 us | 15.02, 13.76 us, no LOCK by 30 us |
| `lock_us`, slowest of the three | 15.22 us | not measured |
| lag of the fine 0 to 63 step | 4 % with 8.3 ns | 21 % with 3.0 ns |
| least latency at N = 12, transistors and behavioural loop | 6.271 and 6.270 DCO periods, 0.486 and 0.483 ns | 6.158 and 6.158 DCO periods, 0.402 and 0.405 ns |
| sense amplifier held balanced | -8e-15 V | -2e-14 V |
| bench wall time, CPU (user and system) | 8.1 min, 715 s | 8.0 min, 744 s |

At ss and -40 C every row the bench feeds was met. At ff, 125 C and 1.71 V cold_start was not
measured, because the N = 12 start ended TRACK without lock on the sequencer of that run.

## With the bridge gears and the fine step read around the preset

Both crossings were run again with the sequencer's two bridge gears and the lock test sized for the
detector noise (Bridge swing at kp8 = 2 under noise, Lock test held off by the noise), and with
osc.va's fine step read from the preset less and plus 8 codes. The runs were made outside CI in a
scratch clone whose rtl/, benches/, model/ and spice/ equal those of commit 806b40b, with the same
commands.

| figure | ss, -40 C | ff, 125 C, 1.71 V |
|---|---|---|
| `rj_ps` | 9.118 ps | 5.247 ps |
| `detector_rms_ps` | 8.64 ps | 5.23 ps |
| `peaking_db` | 0.260 dB | 0.269 dB |
| the three cold starts | 16.50, 16.54, 16.77 us | 16.30, 16.32, 18.53 us |
| `lock_us` | 16.77 us | 18.53 us |
| bench wall time, CPU (user and system) | 13.1 min, 18.6 min | 9.7 min, 13.9 min |

Every row the bench feeds is met at both crossings (jitter 15 ps, jitter_stretch 12 ps, peaking 1 dB,
cold_start 25 us). rj_ps at ss and -40 C rose from 8.458 to 9.118 ps between the two runs, which differ in the
sequencer and in osc.va's fine step. Which of the two moved it was not looked into.
