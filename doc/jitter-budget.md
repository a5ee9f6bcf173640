# Random-jitter budget

Random jitter is a model estimate. ngspice has no periodic noise analysis and its devices are
silent in a transient, so every source is built from simulated sensitivities and device noise, and
the closed loop is model/budget.py run over 2^16 reference cycles with a fixed seed. The figure is
the rms of the output time error from 10 kHz to 25 MHz at 800 MHz (N = 16), and it includes the
quantization of the fine code and the bang-bang dither. The oscillator's part and the loop are in
Model bench.

## Sources and where they act

| source | acts on | from |
|---|---|---|
| ring thermal, ring flicker | the free-running oscillator | charge kicks on n1 and .noise of a ring stage at the cycle's bias points |
| bias and arrays | the free-running oscillator | .noise of the current into vr, vbp included |
| reference | the reference edge at the detector | the crystal oscillator's datasheet (-140 dBc/Hz at 10 kHz, -155 dBc/Hz far out) |
| ref_buf | the reference edge at the detector | held-node .noise at its edge (below) |
| pd | the detector's decision | held-node .noise of its input and clock paths, and its sense amplifier's sampling noise |
| div_fb | the feedback edge at the detector | held-node .noise at its edge |
| out_buf | the output edge only, which the loop never sees | held-node .noise at its edge |

ref_buf, pd and div_fb act on the detector input, so the loop follows them within its bandwidth
and the output carries them there. out_buf comes after the loop and adds to the output directly.
Its white part is spread over the 800 MHz edges, so the budget's 50 MHz record holds it at a
density of sigma^2 / 400 MHz and passes a quarter of its rms into the 25 MHz band.

## Edge noise of ref_buf, pd, div_fb and out_buf

Each block is taken from a transient at the corner with its real source and load. ref_buf, pd and
div_fb come from the latency run (the 50-ohm reference source with its pin, div_fb clocked by
osc.va), out_buf from the kick run (the ring on transistors into out_buf and 1 pF), each at a
settled edge. The timed edges are the rising edge of ref (with the falling edge of ref_b beside
it), the rising edges of in_a and of the detector's clk, the rising edge of fb and the rising edge
of clk_out.

Every node that switches on the way to a timed edge is treated as a stage that integrates its own
noise current from the moment it leaves its rail (10 % of vdd) to its crossing of mid-rail:

- A .noise run holds the node at mid-rail and every other switching node of the block, its pins
  included, at the level that the transient gives at that instant. The stack nodes between them
  are left free. The current into the holding source gives the node's noise current S(f) and, in
  the operating point, its drive current I.
- The white level W of S (above 300 MHz) over the window T from the rail to mid-rail gives an edge
  variance of W T / (2 I^2). The rest of S is flicker, and it moves the edge by T / I for every
  ampere, so its time-error density is (S - W) (T / I)^2.

The Schmitt input of ref_buf is a threshold on the slow reference edge, and it regenerates, so its
node s is referred to ref_in instead: the noise current at s over the square of the
transconductance from ref_in (two operating points 2 mV apart) gives an input noise density, seen
over 1 / (2 T) and divided by the square of the slope of ref_in. pd's sense amplifier is held
balanced with clk high, and its input-referred noise is seen over 1 / (2 T_int), where T_int runs
from the rising edge of clk to the fall of sa_a or sa_b, over the slope of in_a less in_b.

The detector sees ref less ref_b, so each node of the two paths behind the splitter in ref_buf, and
of the two input paths in pd, counts with half its time error. The white part of each block is an
independent error on every edge, and its flicker density is added to it. The densities go to
budget.py, each from its own seeded stream.

This is a first-order estimate. The window from the rail is a choice, the step limit is 33 ps in
the latency run and 25 ps in the kick run, so a window of 15 to 90 ps is read from a few points,
and the Schmitt's transconductance is taken at mid-rail, where its feedback lowers it.

## Budget at the slow corner

Bench model at ss (`signoff sim signoff/annlock.toml model --corner ss`), schematic, in a scratch
copy of the release with this bench and loop.py before its wires between blocks, N = 16, the
slowest alignment of div_fb and div8 (latency 17.0 ns), every source on (`rj_ps` 6.15 ps):

| block | white, an edge | flicker, 10 kHz to 25 MHz | largest part |
|---|---|---|---|
| ref_buf | 896 fs | 202 fs | the Schmitt input, 901 fs |
| pd | 157 fs | 20 fs | the sense amplifier, 98 fs (112 nV/rtHz at its input, 63 ps of integration, in_a less in_b at 102 V/ns) |
| div_fb | 196 fs | 27 fs | fbb, 105 fs |
| out_buf | 77 fs | 15 fs | n1, 66 fs |

| source alone | ps rms |
|---|---|
| ring, thermal noise of the stages | 3.50 |
| ring, flicker noise of the stages | 2.62 |
| bias and arrays, noise current into vr (vbp included) | 4.59 |
| reference crystal oscillator | 2.87 |
| ref_buf | 2.96 |
| pd | 2.77 |
| div_fb | 2.78 |
| out_buf | 2.74 |
| none (noiseless run, not random jitter) | 2.74 |
| every source, the fitted ideal-code fraction | 5.91 |
| every source, worst of the fractions (`rj_ps`) | 6.15 |

Every run includes quantization, so the sources do not add in quadrature to the total, and the
noiseless run is the limit cycle and its dither alone, which is never random jitter. With ref_buf,
pd, div_fb and out_buf added, `rj_ps` went from 6.13 to 6.15 ps and the detector-input rms from
5.86 to 6.01 ps. Of the four, ref_buf counts, and nearly all of it is the Schmitt input on the
reference's 1 ns edge.

## Other corners

The row is judged at ss alone. At ff (`--corner ff`, the same copy):

| figure | ff |
|---|---|
| `rj_ps`, every source, worst fraction | 5.48 ps |
| ref_buf, pd, div_fb, out_buf, white an edge | 666, 110, 149, 44 fs |
| the same, flicker from 10 kHz to 25 MHz | 160, 13, 12, 7 fs |
| ring thermal, ring flicker alone | 4.84, 4.63 ps |
| bias and arrays, reference alone | 5.20, 4.88 ps |
| ref_buf, pd, div_fb, out_buf alone | 4.87, 4.90, 4.90, 4.90 ps |
| noiseless run | 4.90 ps |

At ff the fine step is 0.137 MHz against 0.080 MHz at ss, so the limit cycle sets nearly the whole
figure and no source alone lifts it above the noiseless run.

## Phase noise

![phase noise by source](phase_noise.png)

The plot (`make phase-noise`, bench model at ss) shows the free-running oscillator's phase noise by
source, the reference scaled to 800 MHz, and the closed loop's output with every source on. It is
an estimate from simulated sensitivities and device noise, and says so in its title. The copy here
is from the clean-clone CI run and predates the edge noise of ref_buf, pd, div_fb and out_buf,
which the bench now draws as dotted lines.

## Against the plan

| source | plan, ps rms | model, ss |
|---|---|---|
| oscillator thermal noise in the loop | 5 | 3.50 (ring alone) |
| oscillator flicker noise in the loop | 5 | 2.62 (ring alone), 4.59 (bias and arrays alone) |
| quantization and bang-bang dither | 6 | 2.74 (noiseless run) |
| reference, ref_buf and pd | 3 | 2.87, 2.96 and 2.77 alone; ref_buf adds 0.9 ps white an edge |
| dividers | 1 | 2.78 alone; div_fb adds 0.2 ps white an edge |

Each model figure holds the noiseless limit cycle, so a source's own part is smaller than its
figure alone.

## Not in the figure

- Supply noise, which the stretch row ripple_jitter covers with its own bench.
- div8, which chooses the capturing edge of a decision but times none.
