# Run time of the transistor loop

## What was seen

The whole loop on transistors holds about 1000 devices: the nine blocks, 32 kit buffers at the
logic outputs and four kit clock buffers at its inputs. The first version of the bench took about
5.7 CPU seconds a simulated nanosecond at reltol 1e-4 with device bypass on. A profile of 60 ns of
the frozen run at tt showed 11730 accepted and 4521 rejected time points, an average step of 5 ps
against the 25 ps allowed: the step is set by the truncation error of the many fast edges
(detector, dividers, out_buf), not by the limit. Against that run (421 s), KLU saved 13 %, bypass
off cost 17 % and reltol 1e-3 saved 48 %. The two-run form then took about 40 minutes a corner in
CI, against a budget of 28: three oscillator runs, one or two frozen runs of 200 ns on transistors
(12 minutes each) and a second transistor run of the setup and ten cycles (20 minutes).

## Changes

- The frozen run and the ten cycles are one transistor run. It stops when the first aligned
  feedback edge has come, places the reference and goes on (Closed-loop bench, Placing the
  reference), so the setup is simulated once and no second frozen run corrects the preset.
- The reference runs at 200 MHz until the edge that releases align.
- The loop decks use KLU, except the settling run (the note on the settling run under KLU).
- The settling run has ref_buf and pd on transistors. osc.va bounds its time step near each edge
  of ck_dco to 2 ps: at 0.1 ps the run took 1.4 CPU seconds a simulated nanosecond, at 0.5 ps
  0.62 and at 2 ps 0.21 (30 ns at tt).

## Where it stands

Bench loop in scratch copies of this release on a machine shared with other runs
(`signoff sim signoff/annlock.toml loop --corner CORNER`), ngspice CPU time of each run:

| part | simulated | tt | ff |
|---|---|---|---|
| oscillator sweep | 130 ns | 1.3 min | 1.5 min |
| band runs, two at each corner | 190 ns each | 4.2 min | 4.8 min |
| transistor run, setup, 12 cycles, the step and 10 cycles | 690 ns | 15.4 min | 17.7 min |
| settling run, setup, 12 cycles, the step and 72 cycles | 1.9 us | 5.5 min | 5.5 min |
| the whole bench, wall and CPU | | 26.5 min, 26.3 min | 30.3 min, 29.4 min |

The budget is 28 minutes a run. The setup took about 220 ns of the transistor run where 130 ns
would do: the logic's preset sequence first started a band search on the mode that the dsp_ck
side had been sent before enable, and set the codes to (0, 0) for 40 ns before preset mode arrived,
which also kicked the oscillator 100 ns before the reference was placed. That was about 3.5
minutes of the transistor run. The ref_ck side now sends nothing while the dsp_ck side is held,
so the first word after enable carries the mode written with it, and align comes at 128 ns in
place of 178 ns (shell alone in Icarus). A second band run at every corner, because the sweep's
interpolation lands one or two coarse codes off, costs about 2 minutes more.

At ss the transistor run was stopped after 44 CPU minutes without having finished, on the logic
with the detour. With the detour gone the bench finished at ss in 23.2 min wall and 23.1 min CPU
(transistor run 13.2 min, settling run 4.9 min, oscillator runs 5 min; scratch copy of this
release, `signoff sim signoff/annlock.toml loop --corner ss`), and met every row there.
