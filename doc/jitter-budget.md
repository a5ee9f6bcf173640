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

## Loop gain and quantization

The final gear sets how much of the oscillator's noise the loop tracks. At ss and N = 16 the band
sits on coarse code 150, so the logic runs Kp = 3/4 and Ki = 6/1024 fine codes, and one fine code is
99 ppm of the output (0.0791 MHz at 800 MHz). The reasons for the table of Kp against the coarse code
are in Jitter-transfer peaking at N = 12.

The sigma-delta renders the held target into whole codes at every dsp_ck edge, 100 MHz at 800 MHz,
so the code dithers by one LSB. Its error is the accumulator, less than one code held for one dsp_ck
period, which moves the output edge by less than two code periods, about 2 ps peak to peak at ss and
N = 16. The first-order shaping puts most of it above the loop's bandwidth. budget.py renders every
dsp_ck edge and samples the output at each feedback edge, so this quantization is in every figure
below, together with the bang-bang limit cycle. With Kp below one code the limit cycle is smaller
than before, and the noiseless run fell from 2.75 to 1.43 ps at ss.

## Budget at the slow corner

Bench model at ss (`signoff sim signoff/annlock.toml model --corner ss`), schematic, in a scratch
copy of the working tree with the sigma-delta loop, N = 16, the slowest alignment of div_fb and div8
(latency 17.0 ns), every source on (`rj_ps` 7.94 ps):

| block | white, an edge | flicker, 10 kHz to 25 MHz | largest part |
|---|---|---|---|
| ref_buf | 896 fs | 202 fs | the Schmitt input, 902 fs |
| pd | 162 fs | 22 fs | fbb, 100 fs (the sense amplifier has 104 nV/rtHz at its input, 64 ps of integration, in_a less in_b at 102 V/ns) |
| div_fb | 202 fs | 28 fs | fbb, 110 fs |
| out_buf | 80 fs | 16 fs | n1, 69 fs |

| source alone | ps rms, Kp = 3/4 | ps rms, Kp = 1 (release) |
|---|---|---|
| ring, thermal noise of the stages | 2.65 | 3.71 |
| ring, flicker noise of the stages | 1.44 | 2.77 |
| bias and arrays, noise current into vr (vbp included) | 5.38 | 4.86 |
| reference crystal oscillator | 1.45 | 2.83 |
| ref_buf | 1.52 | 3.01 |
| pd | 1.42 | 2.75 |
| div_fb | 1.42 | 2.76 |
| out_buf | 1.43 | 2.75 |
| none (noiseless run, not random jitter) | 1.43 | 2.75 |
| every source, worst of the fractions (`rj_ps`) | 7.94 | 6.30 |

The release column is the release's own bench run at ss. Every run includes quantization, so the
sources do not add in quadrature to the total, and the noiseless run is the limit cycle and its
dither alone, which is never random jitter. With the smaller step the loop tracks less of the bias
and array noise, which is why `rj_ps` rises by 1.6 ps while every other source alone falls with the
limit cycle. The detector-input rms rose from 6.14 to 7.73 ps. Of the four blocks, ref_buf counts,
and nearly all of it is the Schmitt input on the reference's 1 ns edge.

## Other corners

The row is judged at ss alone. At tt and ff (`--corner tt`, `--corner ff`, the same copy):

| figure | tt | ff |
|---|---|---|
| final gear at N = 16 | coarse 97, Kp = 5/8 | coarse 60, Kp = 1/2 |
| `rj_ps`, every source, worst fraction | 5.95 ps (release 5.00) | 5.75 ps (release 5.41) |
| ref_buf, pd, div_fb, out_buf, white an edge | 740, 111, 144, 56 fs | 666, 116, 159, 45 fs |
| the same, flicker from 10 kHz to 25 MHz | 176, 15, 16, 10 fs | 160, 14, 11, 7 fs |
| ring thermal, ring flicker alone | 2.03, 1.51 ps | 2.12, 1.61 ps |
| bias and arrays, reference alone | 4.91, 1.42 ps | 4.77, 1.64 ps |
| ref_buf, pd, div_fb, out_buf alone | 1.60, 1.26, 1.26, 1.23 ps | 1.73, 1.64, 1.64, 1.62 ps |
| noiseless run | 1.23 ps (release 3.63) | 1.62 ps (release 4.63) |

At ff the release's limit cycle set nearly the whole figure. With Kp = 1/2 it falls from 4.63 to
1.62 ps, and the bias and array noise now sets `rj_ps` at every corner.

## Phase noise

![phase noise by source](phase_noise.png)

The plot (`make phase-noise`, bench model at ss) shows the free-running oscillator's phase noise by
source, the reference scaled to 800 MHz, and the closed loop's output with every source on. It is
an estimate from simulated sensitivities and device noise, and says so in its title. The copy here
is from the clean-clone CI run and predates the edge noise of ref_buf, pd, div_fb and out_buf,
which the bench now draws as dotted lines, and the final gear below one fine code. The bench's own
plot of a run at ss with the sigma-delta loop shows the closed loop near -90 dBc/Hz from 20 kHz to
1 MHz.

## Against the plan

| source | plan, ps rms | model, ss |
|---|---|---|
| oscillator thermal noise in the loop | 5 | 2.65 (ring alone) |
| oscillator flicker noise in the loop | 5 | 1.44 (ring alone), 5.38 (bias and arrays alone) |
| quantization and bang-bang dither | 6 | 1.43 (noiseless run) |
| reference, ref_buf and pd | 3 | 1.45, 1.52 and 1.42 alone; ref_buf adds 0.9 ps white an edge |
| dividers | 1 | 1.42 alone; div_fb adds 0.2 ps white an edge |

Each model figure holds the noiseless limit cycle, so a source's own part is smaller than its
figure alone.

## Not in the figure

- Supply noise, which the stretch row ripple_jitter covers with its own bench.
- div8, which chooses the capturing edge of a decision but times none.
