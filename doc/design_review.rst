Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the
requirements and the plan (R1 to R14). A second reading of the plan and the specification added
cases S1 to S5. The first closed loop on transistors was then reviewed against the specification
and the plan (F1 to F17), the revised plan once more (P1 to P6), and the logic, model and corners
release, with runs outside CI at N = 12 and 18, at two crossings of the corners and at start
cases that the benches do not use (G1 to G12). A reading of the documents against a behavioural
loop around the logic, run outside the project, added G13. Each row gives the failing
case, its severity, the change made, and the test or run that covers it. A cover that is not built
yet, or a row that is not met, stands in the pending list of the sign-off configuration (listed).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At N = 12 half of the retimed decisions land on adjacent filter edges, and candidates
       registered one edge earlier drop the earlier integral step (51 % of updates lost).
     - serious
     - Candidates are formed combinationally from the I register, with drift and gear writes
       merged into the same next state.
     - Logic bench, lost-update cases at N = 12, 13, 14, 15 and 16 (none may be lost); the fault
       stale_candidates registers the candidates one filter edge early and fails six cases.
   * - R2
     - Jitter-transfer peaking grows with g_p and latency. g_p = 0.35 at 1.4 T_ref peaks at 2 dB.
     - serious
     - bb_d and bb_t retimed on the falling edge of dsp_ck (latency 1.1 T_ref at N = 12),
       Ki = 2^-7, fine step 0.08 to 0.14 MHz, peaking taken as the worst of N = 12, 16 and 18.
     - Model bench prints peaking at N = 12, 16 and 18 at every corner, at each alignment of div_fb
       and div8, with the measured least latency and the fitted lag. N = 12 peaks at 2.60 to 6.00 dB
       (unmet, listed), see Jitter-transfer peaking at N = 12.
   * - R3
     - pd retimes on raw dsp_ck while the logic sees dsp_ck after its clock tree, so hold slack is
       about zero and a fresh decision can be a glitch.
     - serious
     - bb_d and bb_t are launched on the falling edge of dsp_ck and sampled on the next rising edge.
     - bb_d and bb_t launched on the falling edge of dsp_ck (detector bench). Flow slack rows at
       slow and fast with those input delays: 0.164 and 0.133 ns on the whole sequencer.
   * - R4
     - A drift-tracking coarse step drops lock. The step error against a fixed R has a sigma of 11
       fine codes at the 127/128 carry, and bit 7 switches 0.75 ns after bit 0.
     - serious
     - R_c learned per carry depth, acquisition gains and a held loss test for 128 decisions
       around a step, a step back only after the opposite threshold, one driver per bit.
     - Carry bench (osc_carry, 20 samples): sigma of the 127 to 128 step 0.073, 0.067 and 0.077 Ic
       at tt, ss and ff in the clean-clone CI run, and 0.092, 0.084 and 0.098 in the bench's own
       runs made before the bias changed (why they differ was not looked into). Logic bench
       drift_carry_first and drift_carry_learned with a 10-code step error. Model drift ramp across
       the 63/64 and 127/128 carries. Carry hit bench (osc_carry_hit, own row carry_phase_hit,
       10 ps max): 10.35, 17.93 and 16.07 ps at tt, ss and ff on the schematic, unmet and listed.
       Drivers with equal output stages and narrow dump switches met it in bench runs, on both
       arrays (6.02, 6.68 and 6.32 ps) and on the coarse array alone (6.46, 6.74 and 6.51 ps). They
       are not in this release: at ss the loop's transistor run then finds its operating point only
       through ngspice's transient fallback and exceeds the loop bench's time-out (see Oscillator:
       phase hit of the 127 to 128 carry).
   * - R5
     - The binary band search ends up to 108 fine codes away and nothing recovers it.
     - serious
     - End counts at (0, 0) and (255, 63), a redundant search with two-count overlaps,
       Kp_acq = 32 and Ki_acq = 1 geared down.
     - Model cold start in auto mode over three start cases at every corner (row cold_start); logic
       bench search_counts, cal_fail_high, cal_fail_low and reach_above_fine32.
   * - R6
     - Acquisition starts from an arbitrary divider phase with up to 10 ns error, and winds I up.
     - serious
     - div_fb restarts on a reference edge at the start of tracking (align), drift tracking tests
       I, gear-down waits for I to settle.
     - div_fb bench, first fb edge N cycles after align is released, at N = 12 and 18; logic bench
       preset_start cases.
   * - R7
     - LOCK is indicated on a slipping loop, and stays through a DIV write.
     - serious
     - The window counter runs in every state, lock also needs a count within one of M N / 8,
       a write to DIV, BAND or PRESET restarts.
     - Logic bench slip_no_lock, offset_after_search, div_while_locked and div_reserved_locked.
   * - R8
     - If the ring stops, dsp_ck stops and LOCK freezes at 1.
     - serious
     - A ref_ck watchdog on a dsp_ck toggle drops LOCK, LOCK driven from ref_ck, BIAS_WAIT
       timed in ref_ck.
     - Logic bench oscillator_stopped (NO_CLOCK, LOCK falls) and bias_off_start.
   * - R9
     - The headroom rule left no room for extraction at the slow corner.
     - serious
     - Branch drop budget 0.40 V, the ring reaching its top frequency with vr at 1.31 V or less,
       schematic top of 1050 MHz.
     - Oscillator benches print vr at the top code (row osc_vr_top, 0.947 V at ss, -40 C). osc_high
       on the extracted core comes with the layout (listed).
   * - R10
     - Dividers and logic see frequencies far above 900 MHz during the search.
     - serious
     - Dividers count right from f(0, 0) to f(255, 63) at every corner, logic timed at
       f(255, 63) / 8.
     - div_fb bench at 300 and 1500 MHz at every corner, and the top-frequency divider bench
       (div_fb_top) at 1600 MHz, 4.6 % above f(255, 63) at ff and -40 C, at ff at -40 and 125 C:
       no count or align error. div8 at 300, 800 and 1550 MHz, detector at 550 and 1550 MHz,
       every corner. The flow's periods are not yet taken from the oscillator's top (listed under
       F10).
   * - R11
     - CAL_FAIL refused reachable targets at N = 18, slow corner.
     - minor
     - End counts at (0, 0) and (255, 63) with a one-count guard.
     - Logic bench reach_above_fine32 (locks) and cal_fail_high, cal_fail_low (CAL_FAIL).
   * - R12
     - Drift tracking could not fire in ACQUIRE, because the code swings by Kp around I.
     - minor
     - The drift rule tests I.
     - Logic bench drift cases, where the rule tests I in every gear; model cold start with drift
       tracking on.
   * - R13
     - CI time of about 80 minutes.
     - minor
     - 300 devices or fewer in the core, 16 cycles a code, transistor loop within 15 minutes a
       corner.
     - Bench times and the CI wall time in the README. The transistor loop is one placed run of
       about 530 ns a corner. The model bench's kicks run at 50 steps a period and its latency run
       over six reference cycles. Over-budget benches are listed.
   * - R14
     - The quantization budget holds only for small fine steps (11 ps at 0.25 MHz).
     - minor
     - Fine step 0.14 MHz or less at the slow corner.
     - Row jitter at ss on the schematic fine step, with ref_buf, pd, div_fb and out_buf among the
       sources: 6.15 ps rms in the model (scratch run before the loop decks' wires), of which
       2.74 ps is the noiseless limit cycle.
   * - S1
     - A 5 to 10 mV supply step moves the oscillator by 23 fine codes while locked. The loop then
       slips cycles, e reverses every half slip, the count error stays near one count, and LOCK
       stays high.
     - serious
     - In LOCKED, the count error of every 32-reference-cycle window, summed since LOCKED was
       entered, reaching 3 filter cycles in magnitude is loss of lock, and so is a sum of e above
       320 over a block of 512 decisions; the sequencer returns to ACQUIRE. The earlier test (a
       sum of e over 64 decisions above 48) fired in steady state with Kp below one code (Slip test
       with Kp below one code).
     - Logic bench supply_step: LOCK falls within two blocks of 512 decisions through the summed
       count, and the loop relocks. slip_noise_90 loses lock and slip_noise_70 keeps it.
   * - S2
     - A 127 to 128 step of 1.6 Ic (51 fine codes, allowed by a sigma of 0.35 Ic) makes drift
       tracking step up and back for ever.
     - serious
     - Coarse step sigma at the major carries held near 0.10 Ic, benched with mismatch.
     - Carry bench osc_carry, row carry_128_sigma (0.10 Ic max over 20 fixed-seed samples).
   * - S3
     - A decision toggle made from latch completion can go metastable in the retiming flop, and a
       partial load corrupts I.
     - serious
     - t is made from fb retimed on ck_dco, toggling one DCO period after fb on the ck_dco edge
       opposite to the one that clocks div8, so it never changes near the falling edge of dsp_ck.
     - t moves on the rising edge of ck_dco (see F4). Row pd_toggle_margin.
   * - S4
     - Every drift step puts 128 decisions at Kp = 32 on a locked clock, about 150 ps peak to peak.
     - serious
     - In LOCKED, step gains that keep the phase error within 50 ps.
     - Logic bench drift_carry_learned: a learned step keeps Kp and Ki and holds the detector phase
       within 36 to 40 ps peak to peak.
   * - S5
     - With the reference stopped, the LOCK pin, driven from ref_ck, can never fall.
     - serious
     - A dsp_ck watchdog on reference toggles clears LOCK asynchronously and freezes the codes.
     - Logic bench reference_stopped: NO_REF, LOCK cleared without a reference edge, codes frozen
       (no code change after the stop, with the sigma-delta's dither; Codes swapped while the
       reference was missing).
   * - F1
     - CI took 84 min wall and 436 CPU min, with osc_fine alone at 234 CPU min and the loop bench
       starting 40 min in.
     - serious
     - Locked rows start the loop and model first. osc_fine places its band from two short
       transients and takes its gain from neighbouring codes, osc_range reads both ends and the
       grid in one transient, pd's mismatch samples run the offset search alone, and the loop's
       frozen run and ten cycles are one transistor run. The model bench runs its independent
       runs side by side after the band fit (three processes at most), and the flow runs on four
       cores.
     - Run-time table of the README from the clean-clone CI run: 39 min 19 s wall and 234 CPU
       minutes in CI 2bff8e6, within 45 and 320.
   * - F2
     - The settling run had an XSPICE detector with fixed delays, no ref_buf, fixed divider delays
       and 2 ps reference edges.
     - serious
     - Only osc.va and the dividers are behavioural. ref_buf and pd are on transistors, and the
       divider delays, edge rates and the fb to dsp_ck phase come from the transistor run at the
       corner.
     - Loop bench at every corner (settling run reproduces the measured divider timing within about
       1 ps).
   * - F3
     - The ten cycles on transistors passed a loop that corrects once and then freezes.
     - serious
     - The transistor run tracks in lock for 8 cycles before the step, and the filter's held target
       must move both ways there. The fine pins dither by one code at dsp_ck under the sigma-delta,
       so the gate reads the target through a probe of the co-simulation shell. The sign of every
       move after the step is judged from the run's own detector flip point. The model is pinned to
       the ideal code tracked before the step, and agree_pct compares the phase recovered over the
       ten cycles.
     - Loop bench gate and row model_agreement. Tests of the gate with a frozen target whose pins
       still dither, a count error, one-way moves and a wrong-sign move. The whole loop on
       transistors at ss (make whole, this release) passed the same gate over 64 settling and 32
       held cycles, all 95 moves after the step of the right sign, and settled in 961 ns against
       the settling run's 841 ns with 5.10 against 4.80 ps held peak to peak.
   * - F4
     - t moved on a falling edge of ck_dco, so its distance to the capturing edge of dsp_ck moved
       with the DCO period.
     - serious
     - t toggles on a rising edge of ck_dco, as div8 is clocked, two DCO periods after the edge
       that launches fb.
     - Row pd_toggle_margin (150 ps min) at 550 and 1550 MHz at every corner: 235 to 296 ps.
   * - F5
     - div8 had no keepers, and an undriven TSPC node droops at the fast corner when hot.
     - serious
     - Keepers on the two slower stages, with clocked pull-downs (see Keeper fight in div8).
     - Row div8_count at -40 and 125 C, 300 to 1550 MHz, every corner. Corner crossings.
   * - F6
     - DIV accepted 44 as 12 and 0xFFF0 as 16.
     - serious
     - A DIV word other than 12 to 18 with every other bit zero is refused whole and sets the error
       bit.
     - Logic bench div_range and div_reserved_locked.
   * - F7
     - The first decision after align was lost, and the bench's reference lost it too.
     - serious
     - Decisions count from the first feedback edge after align.
     - Logic bench reference follows the detector, not the design's state (lost_updates,
       preset_start).
   * - F8
     - Preset mode tracked before the bias settled.
     - serious
     - BIAS_WAIT in every mode that runs the loop, its length a CTRL field.
     - Logic bench bias_off_start. The loop bench starts from a settled operating point with
       BIAS_WAIT at its least.
   * - F9
     - A stopped filter clock left stale state and could give an unrequested align.
     - serious
     - The dsp_ck side is held in reset while disabled or after NO_CLOCK, both ends of each
       handshake reset together, and nothing is sent across while it is held.
     - Logic bench oscillator_stopped, enable_cycle and reset_mid_search.
   * - F10
     - The flow's periods were constants with 0.040 ns of slow slack.
     - serious
     - Decoded gains, kp8, R_c sums, the fractional render's fraction sums (one for each outcome
       of the decision being loaded), the band search's end tests and the R_c learning difference
       are registered a cycle ahead.
     - Rows slack_slow and slack_fast on the whole sequencer with the fractional gear (0.125 and
       0.147 ns; Fractional gear first missed the filter period). Periods from the oscillator's
       measured top, both slow libraries and the duty allowance are not built yet (listed).
   * - F11
     - Some logic-bench checks could not fail.
     - minor
     - Case equality, a bounded and checked wait, a reference from the plan's equations in real
       arithmetic.
     - Logic bench; the fault stale_candidates fails six cases.
   * - F12
     - Benches loaded blocks with a linear 28 fF or a controlled source.
     - minor
     - ck_dco is loaded by out_buf into 1 pF and div8 whole and the clock inputs of div_fb and pd,
       the bias bench by the arrays and the ring.
     - Oscillator, bias and loop benches. The divider benches load fb with pd's fb input devices,
       and the loop decks carry the wires between blocks that the block benches estimate.
   * - F13
     - The oscillator gain was never cross-checked.
     - minor
     - osc_fine takes its gain from neighbouring coarse codes, and osc_range compares its DC fine
       span with a transient.
     - Row osc_span_check (0.05 coarse steps max): 0.018 at ss, -40 C.
   * - F14
     - The transistor loop held 10 ps above zero and recovered 8 to 10 % faster than the model.
     - minor
     - osc.va carries the fitted lag of the fine code (-2 to 5 % of a step). The held error is the
       detector's flip point in the loop (see Held phase error of about 10 ps).
     - Row model_agreement at every corner. The 7 to 11 ps between the detector bench and the in-
       loop flip point was the loop deck's missing wire on fb: pd is centred for 7 fF and the loop
       had 3 fF, so a 40 ps fb edge. With the block benches' wires between the blocks the in-loop
       flip point is +0.96, -0.27 and +2.83 ps at tt, ss and ff (loop bench, scratch runs), and
       the pd bench with 2 fF on fb reads +9.61 ps at tt.
   * - F15
     - f(255, 63) of the schematic is 1038 MHz at ss and 125 C, short of 1050 MHz.
     - minor
     - The ring is resized if the extracted core misses 900 MHz.
     - osc_high on the extracted core, with the layout (listed). Schematic 1036.6 MHz.
   * - F16
     - Two reference sources in the benches.
     - minor
     - One source in every bench: 1 ns 20-80 % edges through 50 ohm into 10 fF at the pin.
     - pd, ref_buf, oscillator and loop benches.
   * - F17
     - Measurement tests had gaps.
     - minor
     - Worst and sign picks move into the Python measurement code, tested on synthetic and recorded
       cases.
     - pytest in CI (tests/, cases in tests/cases).
   * - P1
     - Acquisition never left its first gear.
     - serious
     - A gear ends after 64 decisions once the sum of e over 64 is within 16. ACQUIRE returns to
       BAND_SEARCH after 1024 decisions, a second return is CAL_FAIL.
     - Logic bench lock_n12_latency (1.2 T_ref), lock_n16, lock_n18; model cold start.
   * - P2
     - The ten cycles and the slew comparison could pass a frozen loop and fail a good one.
     - serious
     - Code moves both ways in lock before the step, and the model is pinned to the tracked ideal
       code.
     - Loop bench gate and agree_pct (see F3).
   * - P3
     - Peaking at N = 12 exceeds 1 dB.
     - serious
     - The model takes the latency decision by decision on the dsp_ck grid and the fitted lag. The
       final gear's Kp is kp8/8 of a fine code with kp8 decoded from the coarse code, so Kp times
       the relative fine step stays near 75 ppm at every corner and N, and Ki = Kp/128. A
       first-order sigma-delta at dsp_ck renders the fractional target into the fine array.
     - Row peaking at every corner, worst of N = 12, 16 and 18 over every alignment (see
       Jitter-transfer peaking at N = 12). Logic bench kp_table, sigma_delta_hold,
       saturation_fractional and drift_kp_boundary (drift steps 119 to 120 and back, kp8 5 to 6
       and back, LOCK held, 91 and 24 ps peak to peak, seed 1).
   * - P4
     - The cold-start budget did not close.
     - serious
     - End counts at M = 32, an interpolated start and two corrections at M = 64 and 128.
     - Row cold_start, slowest of three start cases at every corner.
   * - P5
     - The transistor run could not start in lock, and the CI budget did not add up.
     - serious
     - Preset mode goes from align to TRACK with I from PRESET, and BIAS_WAIT has a CTRL length.
     - Loop bench transistor run, one run a corner; the README's run-time table.
   * - P6
     - The middle gear at an unlearned carry broke lock by itself.
     - serious
     - Gains step through 8, 4, 2 and 1 with the loss test held until the last has settled.
     - Logic bench drift_carry_first and drift_kp_boundary (a first step at depth 3 gears down
       and back with LOCK held); model drift ramp at a first and a learned step.
   * - G1
     - agree_pct read the bang-bang dither at the step. The decision before the step holds the code
       2 Kp apart for most of the first cycle, about 9 % of the recovered phase at ss, drawn
       independently in each run. At tt the release read 3.80 % with +100 ps and 18.79 % with
       -100 ps.
     - serious
     - The settling run takes its step after a decision equal to the transistor run's last
       decision before its step, on an edge at the same phase of dsp_ck, and osc.va takes its fine
       step from the preset less and plus 8 codes (Agreement read from the dither at the step). The
       ring's response to the sigma-delta's dither, 14 to 18 % off the static step, is not in osc.va
       yet: open.
     - Row model_agreement at every corner. Loop bench outside CI: 0.97 % at ss and 4.36 % with the
       step one decision later, 5.04 % at tt and 14.15 % with a -100 ps step, 17.67 % at ff. The
       sign and ff spread is listed (agreement-dither).
   * - G2
     - The cold-start deck had fixed detector and divider delays and no noise at every corner. Its
       least latency was about 3 ns short of the latency run, and its lock test never saw the
       detector-input jitter that rj_ps integrates.
     - serious
     - The cold-start deck takes the delays of div_fb, div8, the toggle (on the edge of ck_dco the
       transistors show), the decision, the retiming and the code path from the same bench's
       latency run, and a behavioural copy of that run must agree with it before any start runs.
       The reference edges move by budget.py's detector noise for the start's seed (Cold start
       from the corner's own blocks).
     - Row cold_start, slowest of three starts a corner, from the corrected deck. make cold-starts,
       21 starts a corner over N, phase, offset and seed, outside CI: 21 of 21 locked at ss (slowest
       20.66 us) and at ff (slowest 20.42 us). A lock test sized for the detector noise and two
       bridge gears came with it (Lock test held off by the noise, Bridge swing at kp8 = 2).
   * - G3
     - TRACK's time-out shared decision_count with the drift gears. Gears ending after decision 448
       expired a healthy TRACK, and gears still running at 512 never expired a slipping one.
     - moderate
     - TRACK has a counter of its own, cleared at every gear change and drift step (TRACK time-out
       shared with the drift gears).
     - Logic bench track_step_late_gears and track_step_slipping, both failing on the earlier
       sequencer.
   * - G4
     - NO_REF during a first step's settling kept the step's state and stored a wrong R_c (24
       against 41.5 in a relock at PRESET 32).
     - moderate
     - Open. It goes with the reference watchdog in the dsp_ck domain (G6), where a missing
       reference will end the step without learning.
     - Listed (review-reference-watchdog).
   * - G5
     - At kp8 = 2 (N = 12) the integer gear handed I over up to a code off, the final gear pulled it
       in at 1/512 code a decision, TRACK expired and the band search ran twice. Starts with the
       oscillator 2.5 to 15 MHz fast locked after 35 to 42 us.
     - serious
     - A fractional bridge gear with eight times the final gear's Ki runs just before the final
       gear, after GEAR_8 in acquisition and after GEAR_2 behind a first drift step, and ends only
       once the sum of e has stayed within 32 for 64 decisions (Hand-over to the final gear at
       kp8 = 2).
     - Logic bench lock_n12_fast_2p5mhz, _5mhz, _10mhz and _15mhz (two failed on the earlier
       sequencer at seed 1, 32 of 128 starts over 16 seeds). Model cold start at N = 12 and
       make cold-starts at N = 12.
   * - G6
     - The reference watchdog of whole windows kept LOCK high through a reference stopped for 20 and
       40 cycles and never set NO_REF.
     - serious
     - Open. The plan now times every reference cycle in the dsp_ck domain and clears LOCK after four
       missing periods. It goes with the loop's disturbance cases.
     - Listed (review-reference-watchdog).
   * - G7
     - After the oscillator stopped, nothing relocked without a CTRL restart, and STATUS read LOCKED
       with LOCK 0.
     - moderate
     - Open. The plan now restarts from BIAS_WAIT when dsp_ck returns, with NO_CLOCK held until
       STATUS is read.
     - Listed (review-no-clock-recovery).
   * - G8
     - The model bench stopped at ss and -40 C with the held sense amplifier latched, and ran without
       a lag at ff, 125 C and 1.71 V after a fit that returned a share of 93.79.
     - moderate
     - A nodeset holds the sense amplifier balanced. The lag fit seeks its time constant from 3 ns,
       and a fit with no lag or a share outside 0 to 1 fails the bench (Model bench at ss -40 C
       and ff 125 C 1.71 V).
     - Model bench at ss and -40 C and at ff, 125 C and 1.71 V, outside CI: rj_ps 9.118 and 5.247 ps, peaking 0.260 and
       0.269 dB, lock_us 16.77 and 18.53 us, all met (Model bench at ss -40 C and ff 125 C 1.71 V).
   * - G9
     - The logic draws 10.2 mW, most of it clocking registers idle in lock.
     - moderate
     - Open. The search, calibration and register groups get the kit's clock-gating cells.
     - Row power_logic and goal power_mw are met without it (10.13 and 20.3 mW). Listed
       (review-logic-clock-gating).
   * - G10
     - A 20 mV supply step moved the oscillator by about 53 MHz/V and the loop lost phase at 27 ps a
       cycle.
     - serious
     - Open. The pushing is to be cut at its source, or the loop to follow a pinned sum of e with
       more gain, or both.
     - Listed (review-supply-step).
   * - G11
     - The loop bench's gate passed a loop that was losing phase, because a growing error gives only
       right-signed moves.
     - serious
     - Open. The gate is to require a bounded lead error and a shrinking error after the step.
     - Listed (review-loop-gate-phase).
   * - G12
     - The loop bench could not start at N = 12: the 200 MHz setup reference left the filter-clock
       watchdog 80 ns for a first toggle that comes after about 107 ns. With the phases of dsp_ck
       matched, agree_pct at N = 12 moved from 8.28 to 27.18 %.
     - moderate
     - The setup reference's period follows N (10 ns at N = 12), so the watchdog's 16 cycles cover
       1.5 times the first toggle. The settling run's div_fb and div8 are one machine, and the bench
       fails if its phases of dsp_ck differ from the transistor run's (Loop bench stalls before align
       at N = 12, Settling run's filter clock at N = 12 and 18).
     - Loop bench at tt with --divide 12 and --divide 18, outside CI: gate passed, agree_pct 2.23 and
       2.67 %.
   * - G13
     - LOCKED's drift rates ignored noise; out_edge named no levels.
     - minor
     - Rates marked noiseless; 20-80 % levels named.
     - Behavioural loop, tt, kp8 = 5, noise: 0.12 code/us ramps dropped LOCK 4 to 7 times in
       500 us.
