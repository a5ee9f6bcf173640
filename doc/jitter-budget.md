# Random-jitter budget

Random jitter is a model estimate. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the oscillator's phase noise is built from simulated sensitivities and
device noise (impulse sensitivity from charge kicks, .noise at the cycle's bias points and into
vr), and the closed loop is model/budget.py run over 2^16 reference cycles with a fixed seed. The
figure is the rms of the output time error from 10 kHz to 25 MHz at 800 MHz (N = 16), and it
includes the quantization of the fine code and the bang-bang dither. The method and the runs are
in Model bench.

## Budget at the slow corner

Bench model at ss (`signoff sim signoff/annlock.toml model --corner ss`), schematic, N = 16, the
slowest alignment of div_fb and div8 (latency 17.0 ns):

| source alone | ps rms |
|---|---|
| ring, thermal noise of the stages | 3.16 |
| ring, flicker noise of the stages | 2.23 |
| bias and arrays, noise current into vr (vbp included) | 2860 |
| reference crystal oscillator | 2.24 |
| none (noiseless run, not random jitter) | 2.38 |
| every source, the fitted ideal-code fraction | 2801 |
| every source, worst of the fractions (`rj_ps`) | 3891 |

The row is missed by more than two orders of magnitude, and the whole of it is the bias (see Bias
noise on vbp sets the oscillator's phase noise). Without the bias and arrays, the ring and the
reference each stay near the noiseless limit cycle of 2.4 ps.

The breakdown gives the figure with each source alone. Every run includes quantization, so the
sources do not add in quadrature to the total, and the noiseless run is the limit cycle and its
dither alone, which is never random jitter.

## Other corners

The row is judged at ss alone. The other corners run the same bench (`--corner tt`, `--corner ff`):

| figure | tt | ff |
|---|---|---|
| `rj_ps`, every source, worst fraction | 2367 ps | 2695 ps |
| bias and arrays alone | 2383 ps | 2682 ps |
| ring thermal, ring flicker alone | 3.0, 2.6 ps | 4.2, 3.9 ps |
| reference alone | 2.7 ps | 3.9 ps |
| noiseless run | 2.6 ps | 4.1 ps |

## Phase noise

![phase noise by source](phase_noise.png)

The plot (`make phase-noise`, bench model at ss) shows the free-running oscillator's phase noise by
source, the reference scaled to 800 MHz, and the closed loop's output with every source on. It is
an estimate from simulated sensitivities and device noise, and says so in its title.

## Against the plan

| source | plan, ps rms | model, ss |
|---|---|---|
| oscillator thermal noise in the loop | 5 | 3.2 (ring) |
| oscillator flicker noise in the loop | 5 | 2.2 (ring), 2860 (bias through vbp) |
| quantization and bang-bang dither | 6 | 2.4 (noiseless run) |
| reference, ref_buf and pd | 3 | 2.2 (reference alone) |
| dividers | 1 | not in the model |

## Not in the figure

- ref_buf and pd. No estimate from their device noise has been run.
- The dividers.
- Supply noise, which the stretch row ripple_jitter covers with its own bench.
