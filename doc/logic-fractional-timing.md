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

The render sums are held in registers that are formed a cycle ahead, one for each outcome of the
decision being loaded. Only the 4-bit sum with the accumulator and selects remain between registers
and the fine and fine_t flops:

- fraction_sum_up and fraction_sum_down hold frac(I) + Kp + Ki and frac(I) + 1 - Kp - Ki with the
  gains of the next decision. Bit 10 is the carry into floor(I). It picks floor(I) - 1 to
  floor(I) + 2 and decides the clamps before the accumulator's carry arrives, and bits 9..6 are
  added to the accumulator.
- After a decision the new sum is the held one plus or minus Ki, with bit 10 flipped by the carry
  that floor(I) takes up, so each candidate is one 12-bit add of two registers. A saturated
  integrator gives 1023 + Kp + Ki or Kp + Ki instead, as I_e does.
- The decoded gains follow the coarse code one cycle late, so the sums for the decision after next
  are kept in a second pair (fraction_next_up and fraction_next_down) with the gains of the coarse
  code being loaded (gain_now). The two pairs differ only in the cycle after the coarse code
  changes. A drift step changes it by one in a cycle without a decision, and the gains of both
  neighbouring codes are registered while the code is steady, so that step adds frac(I) to a
  registered gain. Outside tracking frac(I) is zero and the sums are the gains themselves. The
  kp_ki register is gone.
- The end tests of the band search (an end more than four counts beyond the target) are registered
  with end_low and end_high, and R_c learning forms the difference of I in two halves, the whole
  codes with R_c a cycle after the fraction. Both give their results on the same cycles as before.

Earlier steps of this fix cut the render to four fraction bits, split the fraction sums at bit 6,
decoded the neighbours' thermometers by shifting and reset the fractional gains to zero, because
flops with an asynchronous set are over a nanosecond slower at this corner.

The logic bench passes unchanged on the RTL kept (python3 tb/logic_bench.py, 39 cases, 0 failures,
reset_unknown 0, 14 to 26 s wall). A lockstep copy of the logic bench, kept outside the project, ran
the RTL before this step beside it on the same inputs. It compared every output pin, I, T, the
accumulator, the fine code, the state and the R_c entry of the present carry depth at every edge of
both clocks and found no difference, with the kp8 table as it is at seed 1 and with a table that
changes kp8 at every coarse code at seeds 1, 2 and 3, so that each drift step of the bench (4 to 8 a
run) crosses a table edge. With the drift step's sums formed from the old gains the same copy
reported the difference.

With tests/faults/stale_candidates.patch (the same slip, its hunk moved by the new lines) the logic
bench fails 11 cases: the six lost-update cases, both drift cases, kp_table, sigma_delta_hold and
saturation_fractional.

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
| as above, fraction sums held a cycle ahead, search end tests registered, R_c difference in halves | 0.125 | 0.147 | 0 | 10.168 | 30.4 min |

The fourth form removed logic levels in the RTL but routed worse, with its worst path from
integrator[0] to fine[1] and two li1 violations of the same kind as in One li1 violation after the
router, so it was set aside. The 4-bit render took the render paths from -0.466 to -0.015 ns (fifth
run), and the worst path moved to the band search, which the sixth run splits over two cycles. Its
worst paths were render paths again, from integrator[6] through the carry-save stage, the 4-bit sum
and the low-carry select to fine[3] (-0.213 ns), fine_t[10] (-0.177 ns) and fine[2] (-0.151 ns).

We timed the routed netlist of the sixth run again with OpenSTA, its slow-corner parasitics and the
flow's constraints, to list every dsp_ck endpoint. Besides fine and fine_t, the band search's
measured_point and measured_count (0.00 to 0.11 ns, through the end tests), learn_sum (0.02 ns)
and target[10] (0.09 ns) had less than the 0.1 ns wanted, which is why the seventh step also
registers the end tests and splits the R_c difference.

The seventh form is the RTL kept, and build/ holds its run (30.4 min wall and 54.7 CPU minutes on
two cores, longer than before because the rest of the machine was busy). Its three worst setup paths
at ss_100C_1v60 are:

| path | slack_ns |
|---|---|
| integrator[10] through the 6-bit compare of the qualification span to whole_max[2] | 0.125 |
| integrator[10] to whole_max[1], the same compare | 0.133 |
| integrator[10] through the integer gears' code and thermometer to fine_t[5] | 0.155 |

The same OpenSTA listing of this run puts the fraction sums at 0.32 ns or more, target at 0.38 ns
or more and no band-search or learning path among the 40 worst. The logic power rose by 0.7 mW,
because the fraction sums and the gains of the neighbouring codes are registered and the sums are
formed again at every filter edge.

## Still open

slack_slow meets the 0.1 ns wanted with 0.025 ns to spare in one run. The fifth and sixth runs show
that placement alone can move a path by 0.1 ns or more, so the margin is thin. The next paths to
shorten are the qualification span's compares of floor(I) with whole_min and whole_max and the
integer gears' thermometers, which are decoded after the 6-bit sum of floor(I) and Kp. No period,
derate or margin was changed.
