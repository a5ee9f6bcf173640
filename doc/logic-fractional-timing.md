# Fractional gear first missed the filter period

## Seen

The first RTL with the fractional gear passed the logic bench but missed dsp_ck at the slow corner
in the stock flow: slack_slow -0.587 ns, slack_fast 0.148 ns, 5 li1 violations (NS Metal, one row of
the core) and 8.975 mW of logic power (signoff sim signoff/annlock.toml flow, 17.3 min wall). The
three worst paths ran from kp_ki[8] to fine_t and fine, 5.6 ns of logic after a clock-to-q of
1.53 ns.

## Cause

That RTL formed T_e + acc as a 17-bit sum of three registers (I, Kp + Ki and acc) and clamped after
it, so a full-width carry chain sat in front of the thermometer and the selects. kp_ki also reset to
its decoded value, which gave it flops with an asynchronous set (dfstp), the slowest flops of the
library at this corner.

## Fix

- Kp + Ki and acc are below one code, so only the 10-bit fraction of I is added to them. The carry
  of that sum (0 to 2 codes up, or one down for the down candidate with 1 - Kp - Ki added) selects
  among floor(I) - 1 to floor(I) + 2, which are formed beside it, and the clamp tests use floor(I)
  equalities and the carry. The hold path renders T + acc in the same way.
- The fractional gains reset to zero. The filter takes no decision for many filter cycles after
  reset, so the decoded values are in place long before they are used.

The logic bench passes on both forms (37 cases, 0 failures). A short Python comparison of the two
forms, kept outside the project, found no difference over every kp8 with I in steps of 7 LSB and in
full within two codes of each end.

## Runs

Every run is one whole run of the stock flow (signoff sim signoff/annlock.toml flow) on the RTL of
that step, with the same constraints, placement density and seed:

| RTL | slack_slow_ns | slack_fast_ns | violations | logic_mw | wall |
|---|---|---|---|---|---|
| 17-bit sum of three registers, gains reset to their decoded values | -0.587 | 0.148 | 5 | 8.975 | 17.3 min |
| fraction sums with carry select, gains reset to zero | -0.498 | 0.131 | 0 | 9.203 | 14.6 min |
| as above, thermometers decoded ahead of the carry select, carry-save stage | -0.466 | 0.146 | 0 | 9.532 | 17.1 min |
| as above, gear and clamp chosen before the carry, neighbour thermometers by shifting | -0.615 | 0.137 | 2 | 9.406 | 22.9 min |
| third form with the render cut to 4 fraction bits, split at bit 6 with both low carries formed, slip blocks and summed count | -0.164 | 0.137 | 0 | 8.886 | 20.8 min |
| as above, band-search spans in two cycles, neighbour thermometers by shifting | -0.213 | 0.151 | 0 | 9.471 | 22.0 min |

The third form is the RTL kept. Its worst paths run from the integrator through the 10-bit render
sum and the carry select to fine_t (-0.466 and -0.367 ns). The fourth form removed logic levels in
the RTL but routed worse, with its worst path from integrator[0] to fine[1] and two li1 violations
of the same kind as in One li1 violation after the router, so it was set aside.

The 4-bit render took the render paths from -0.466 to -0.015 ns (fifth run, integrator[10] to
fine_t[14]), and the worst path moved to the band search: count_high to counts_negative at -0.164
ns and to denominator[8] at -0.049 ns, one 10-bit subtraction in one filter cycle. The sixth run
splits those subtractions over two cycles and drops the incrementers in front of the neighbour
thermometers. Its worst paths are render paths again, from integrator[6] through the carry-save
stage, the 4-bit sum and the low-carry select to fine[3] (-0.213 ns), fine_t[10] (-0.177 ns) and
fine[2] (-0.151 ns). The same render logic had met with 0.015 ns to spare in the fifth run, so the
two runs differ by placement as much as by logic. The sixth form is the RTL kept, and build/ holds
its run.

## Still open

slack_slow stays negative, at -0.213 ns on the RTL kept (best -0.164 ns in the fifth run), against
the 0.1 ns of margin wanted. The remaining step is to take the render sum off the decision path.
The sum of frac(I) and acc would be formed a cycle ahead for each outcome of the next decision, and
at N = 12 to 15, where decisions can fall on adjacent filter cycles, for each outcome of the
decision being loaded as well. No period, derate or margin was changed.
