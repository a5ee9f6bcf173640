# Oscillator at the corner crossings

The three corners of the sign-off pair slow devices with a hot, low supply and fast devices with a
cold, high one, and move the resistors and capacitors with the devices. We ran the oscillator
benches once, outside CI, at the crossings that the specification's ranges allow:

| crossing | devices | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ss_low_rc | ss | 1.71 V | 125 C | low |
| ff_high_rc | ff | 1.89 V | -40 C | high |

The runs used a scratch configuration kept out of signoff/, with the oscillator rows at their
locked limits and the own rows osc_vr_top and osc_span_check, each row at the crossing's own
temperature and without mismatch (schematic). osc_fine ran first with the crossings in one
`signoff sim CROSSINGS.toml osc_range osc_fine -j 2`, and osc_range again on its own after its
transient at the band gained 40 ns of settling and reltol 2e-4. The loads on ck_dco came from
the div8 and pd netlists before their latest redraw, with 17 fF behind pd's clock inverter where
the decks now hold 6 fF. The restoring stage isolates the ring from ck_dco, so neither moves an
oscillator figure.

## Results

| row (limit) | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|
| osc_low, f(0, 0) (600 MHz max) | 323.6 MHz | 458.2 MHz | 440.7 MHz | 371.2 MHz |
| osc_high, f(255, 63) (900 MHz min) | 1107.2 MHz | 1343.2 MHz | 1294.8 MHz | 1219.9 MHz |
| fine_span, least over the bands (1.5 min) | 1.916 | 1.881 | 1.992 | 1.801 |
| osc_vr_top (1.31 V max) | 0.947 V | 0.920 V | 1.024 V | 0.845 V |
| fine_step (0.25 MHz max) | 0.091 MHz | 0.125 MHz | 0.125 MHz | 0.099 MHz |
| fine_monotonic, least step (0 MHz min) | 0.089 MHz | 0.111 MHz | 0.111 MHz | 0.097 MHz |
| osc_span_check (0.05 max) | 0.002 | 0.004 | 0.004 | 0.010 |
| band nearest 800 MHz at fine 32 | 138 | 77 | 85 | 110 |

The block works at every crossing and meets every row. Two crossings go beyond the three corners
of CI, because the ring's speed follows its devices while the array currents follow the resistors:

- Low resistors with slow devices raise every branch current. ss_low_rc runs about 25 % faster than
  ss at 125 C, and vr at the top code rises to 1.024 V, against 0.947 V at most in CI (ss, -40 C).
  That is still 0.29 V below the headroom limit.
- High resistors with fast devices lower the branch currents. ff_high_rc has the least fine span of
  any run, 1.801 against 1.817 at ff, -40 C, and its top frequency (1220 MHz) is 20 % below that of
  ff at -40 C.
- ss_cold is the ss corner at its cold end, which CI already runs, and gives the same figures.
  ff_hot_low is close to ff at 125 C (458 and 468 MHz at code 0).

The extracted core runs slower than its schematic, so the top frequency at ss_cold (1107 MHz) is
the crossing to watch once the core is drawn. It is already covered by the ss corner at -40 C in CI.

## Run time

CPU time is ngspice's analysis time, with other work on the machine.

| crossing | osc_range, s | osc_fine, s |
|---|---|---|
| ss_cold | 103.5 | 54.3 |
| ff_hot_low | 95.5 | 45.7 |
| ss_low_rc | 77.7 | 38.2 |
| ff_high_rc | 172.6 | 63.1 |

The four osc_range runs took 7.7 minutes wall one at a time, and the osc_fine runs came from a
set of eight runs two at a time (5.1 minutes wall).
