# Loop logic

The logic of annlock is one SystemVerilog module, annlock_logic in rtl/annlock_logic.sv, synthesised
on sky130_fd_sc_hd. It holds the look-ahead loop filter, the start-up sequencer with its band search,
acquisition gears, drift tracking and lock detection, two watchdogs and the register block. It has
two clock domains:

- ref_ck (50 MHz, present from power-up) holds the register port, the bias timer, the reference
  window timer, the align pulse, the dsp_ck watchdog and the LOCK pin.
- dsp_ck (DCO/8) holds the filter, the sequencer, the window counter, lock detection and drift
  tracking.

Each domain has its own reset synchroniser on rst_n. The dsp_ck domain is also held in reset while
CTRL.enable is 0 and after the watchdog has found dsp_ck stopped, and the ref_ck ends of its
handshakes are cleared with it. A re-enabled or restarted oscillator therefore always starts the
sequence from RESET with fresh state.

## Ports

| port | width | dir | domain | function |
|---|---|---|---|---|
| rst_n | 1 | in | async | reset, asserted low |
| ref_ck | 1 | in | | reference clock |
| dsp_ck | 1 | in | | filter clock, DCO/8 |
| bb_d | 1 | in | dsp_ck fall | detector decision, 1 when ref led fb (speed up) |
| bb_t | 1 | in | dsp_ck fall | toggles once per decision |
| addr, wdata, we | 3, 16, 1 | in | ref_ck | register write port |
| rdata | 16 | out | ref_ck | read data, one ref_ck cycle after addr |
| coarse | 8 | out | dsp_ck | coarse array code |
| fine_t | 15 | out | dsp_ck | fine code bits 5..2 as a thermometer |
| fine_b | 2 | out | dsp_ck | fine code bits 1..0 |
| div_p, div_ext | 4, 1 | out | ref_ck | div_fb modulus, N = 8 + p with div_ext, else 16 + p |
| align | 1 | out | ref_ck | holds div_fb while high |
| bias_en | 1 | out | ref_ck | CTRL.enable |
| lock | 1 | out | mixed | LOCK pin |

## Registers

A write takes effect on the ref_ck edge that samples we. Bits not listed read 0 and ignore writes.

| addr | name | bits | reset | contents |
|---|---|---|---|---|
| 0 | CTRL | [0] | 0 | enable (drives bias_en) |
| | | [2:1] | 0 | mode: 0 auto, 1 DCO, 2 preset, 3 as DCO |
| | | [3] | 0 | restart, self-clearing, reads 0 |
| | | [15:8] | 75 | BIAS_WAIT length in reference cycles, 0 the least |
| 1 | DIV | [4:0] | 16 | N, 12 to 18 with every other bit zero |
| 2 | GAIN | [2:0] | 0 | final-gear Kp as log2 with kp_auto 0, Kp = 1 to 64 codes |
| | | [3] | 1 | kp_auto: 1 for the fractional final gear (Kp and Ki from the coarse code), 0 for [2:0] and [6:4] |
| | | [6:4] | 7 | final-gear Ki shift with kp_auto 0, Ki = 2^-shift code |
| | | [10:8] | 5 | acquisition Kp as log2 |
| | | [14:12] | 0 | acquisition Ki shift |
| 3 | BAND | [7:0] | 128 | coarse code |
| | | [8] | 0 | override: auto mode skips the band search and starts at this code |
| 4 | PRESET | [5:0] | 32 | fine code |
| 5 | STATUS | [2:0] | 0 | sequencer state, read only |
| | | [3] | 0 | lock |
| | | [4] | 0 | cal_fail |
| | | [5] | 0 | no_clock |
| | | [6] | 0 | error (refused DIV word) |
| | | [7] | 0 | no_ref |
| | | [8] | 0 | CAL_FAIL end: 1 when the target lies above f(255, 63) |
| 6 | CODES | [7:0] | 128 | coarse code, read only |
| | | [13:8] | 32 | fine code |
| 7 | RATIO | [2:0] | 0 | write: carry depth to read |
| | | [11:0] | 2048 | read: R_c of that depth in fine codes, 6 fraction bits (32.0), kept to a quarter code so [3:0] read 0 |
| | | [14:12] | 0 | read: the depth that R_c belongs to |
| | | [15] | 0 | read: R_c has been learned |

Notes on the map:

- A write to DIV (accepted), BAND or PRESET restarts the sequence, and so does a CTRL write with
  restart set or with a new enable or mode. LOCK falls on the write itself.
- A DIV word other than 12 to 18 with every other bit zero is refused whole. It changes nothing but
  STATUS.error, which the next accepted DIV write clears.
- no_clock and no_ref stay set until the next restart or until enable falls.
- STATUS, CODES and RATIO reach ref_ck through a handshake that repeats every few cycles of the
  slower clock. RATIO gives the depth beside R_c because a read just after a new selection can
  still return the previous depth.
- The reset values of BAND, PRESET and R_c are module parameters (BAND_RESET, PRESET_RESET,
  RATIO_RESET). RATIO_RESET is meant to be set from the coarse step that the oscillator bench
  measures in fine steps.

## Filter

The integrator I holds 6 integer and 10 fraction bits (0 to 63.999 codes). Each gear sets Kp and Ki.
The final gear with GAIN.kp_auto = 1, the reset default, is the fractional gear, and the two bridge
gears that run just before it are fractional too. The acquisition pair, the gears 8, 4 and 2 after a
first carry, and the final gear with kp_auto = 0 are integer gears.

### Fractional gear

Kp = kp8 / 8 and Ki = kp8 / 1024 fine codes a decision, so Ki stays at Kp / 128. kp8 comes from the
coarse code c that the loop is on:

| coarse code c | kp8 | Kp, fine codes |
|---|---|---|
| 0 to 31 | 2 | 1/4 |
| 32 to 55 | 3 | 3/8 |
| 56 to 89 | 4 | 1/2 |
| 90 to 119 | 5 | 5/8 |
| 120 to 169 | 6 | 3/4 |
| 170 to 255 | 7 | 7/8 |

At tt, ss and ff the relative fine step at the operating point is close to 21440 ppm / (c + 64), so
kp8 near (c + 64) / 36 holds Kp times the relative fine step near 75 ppm at every corner and N. The
reasons and the model figures are in Jitter-transfer peaking at N = 12 (Choice of kp8). The table is
kept in one function of the RTL, kp_eighths, which the model's tests read.

The filter holds the target T (register target, 6.10 fine codes) from one decision to the next:

    I_e = sat(I + e Ki)
    T_e = I_e + e Kp, clamped to 0 to 63

On every rising edge of dsp_ck, decision or not, a first-order sigma-delta renders T into the 6-bit
fine code. It renders T cut to four fraction bits, T' = floor(16 T) / 16, with an accumulator
(sd_acc) of four fraction bits:

    code = floor(T' + acc)
    acc  = frac(T' + acc)

The code therefore dithers by one LSB at dsp_ck, and its mean over n filter cycles without a
decision is T' within 1/n. A decision loads I_e, T_e and floor(T_e' + acc) on the same edge. A
clamped target is a whole code, so the accumulator keeps its value there and the code stays inside
0 to 63.

Four rendered fraction bits are enough for these reasons:

- Kp is a multiple of 1/8 code, so the proportional step is rendered exactly.
- Only the bits of I below 1/16 code are left out of the render. T' lies up to 1/16 code below T,
  and the error changes only as I moves, so the loop sees it as a small static frequency offset
  that the integrator absorbs by settling up to 1/16 code higher.
- I keeps its 10 fraction bits and Ki its value (kp8 / 1024), so the integral path still moves the
  rendered code by 1/16 after 64 / kp8 one-signed decisions, and Ki stays Kp / 128.
- 1/16 of a fine code is 6 to 16 ppm of the output at the table's operating points, a fifth or less
  of the 75 ppm that one proportional step moves, so the coarser grid adds little to the wander
  that the bang-bang dither already leaves.

Cutting the render to four bits shortened the render paths by about 0.25 to 0.45 ns in the flow,
not yet enough to meet the slow corner (Fractional gear first missed the filter period). In a scratch run of budget.simulate_batch with synthetic noise (a random
walk of 0.4 ps a cycle, 4 ps rms white at the detector, 8 records of 32768 cycles at random ideal
code fractions, not the model bench's sources) the output time error went from 2.19 to 2.21 ps rms
at N = 16 with a 100 ppm fine step and kp8 = 6, and from 2.32 to 2.44 ps rms at N = 12 with 255 ppm
and kp8 = 2, between the 10-bit and the 4-bit render. Bench model has not been rerun on the 4-bit
render here.

### Bridge gears

Two bridges run before the fractional final gear, GEAR_BRIDGE and then GEAR_LEVEL, after GEAR_8 in
ACQUIRE and after GEAR_2 behind a first drift step, and never with kp_auto = 0. Each moves the target
by the final gear's Kp + Ki but puts a larger share Ki_b of it into I:

    I_e = sat(I + e Ki_b)
    T_e = I_e + e (Kp + Ki - Ki_b), clamped to 0 to 63

| gear | Ki_b, fine codes | at kp8 = 2 | at kp8 = 7 |
|---|---|---|---|
| GEAR_BRIDGE | 16 max(kp8, 4) / 1024 | 1/16 | 7/64 |
| GEAR_LEVEL | 4 max(kp8, 4) / 1024 | 1/64 | 7/256 |

Kp and Ki are those of the final gear. T_e is I + e (Kp + Ki) as in the final gear, so the held
fraction sums below serve all three gears and only the registered Ki differs. The integer gears
leave I up to about a code from the value the final gear needs, since only floor(I) reaches the
code. At kp8 = 2 the final gear takes 512 decisions to move I by a code, more than TRACK allows
(Hand-over to the final gear at kp8 = 2). GEAR_BRIDGE takes out most of that error in a few short
swings of I, and GEAR_LEVEL hands I over to the final gear with a quarter of its step noise (Bridge
swing at kp8 = 2 under noise). kp8 is taken as at least 4 for Ki_b because a swing loses only about
2 Kp at each reversal, so at kp8 = 2 and 3 a smaller Ki_b lets the swing last for microseconds.

### Integer gears

The integer gears keep the earlier filter:

    I_e    = sat(I + e Ki)
    p_e    = min(Kp, floor(I_e), 63 - floor(I_e))
    code_e = floor(I_e) + e p_e

The proportional step is limited to the distance from floor(I_e) to the nearer end of the fine
range, so the mean of the two codes stays at I even at Kp = 32 (see First acquisition gear clipped
at the ends of the fine range). At Kp = 1 this only differs from a clipped code when floor(I_e) is 0
or 63.

We chose not to render the fraction of I in these gears. The target holds code_e as a whole code,
so the sigma-delta passes it to the pins unchanged and the accumulator keeps its value. The
acquisition and carry gears then behave exactly as before, and their lock, slip and drift results
still hold. When the fractional gear hands over to an integer gear, its last target is still
rendered until the first decision of the new gear.

Outside ACQUIRE, TRACK and LOCKED, I and T follow the sequencer's fine code and the accumulator is
cleared, so every run starts from the same state. A drift step moves I by R_c and restarts T at the
new floor(I).

### Look-ahead

pd launches bb_d and bb_t on the falling edge of dsp_ck. A decision is fresh when bb_t differs from
the value registered on the previous rising edge, and it is taken when the filter accepts decisions
(ACQUIRE after align, TRACK, LOCKED, never while the reference is missing). On the next rising edge
I, T, the accumulator, the code and the thermometer load the candidates selected by bb_d. The
half-cycle path from bb_d and bb_t is two selects long:

- Ki is at most one code, so floor(I_e) is floor(I) or a neighbour. The codes and thermometers of
  floor(I) and both neighbours are formed from the I register beside the 10-bit fraction adder,
  whose carry only selects.
- In the fractional gear I + e (Kp + Ki) equals T_e wherever I_e saturates, because T_e is then
  clamped. Kp + Ki and the accumulator are below one code, so T_e and T_e' + acc are fraction sums
  of registers whose carries select floor(I) - 1 to floor(I) + 2. The down sums add 1 - Kp - Ki so
  that they stay positive.
- frac(I) + Kp + Ki and frac(I) + 1 - Kp - Ki are held in registers, formed a cycle ahead for
  each outcome of the decision being loaded (and with the gains of coarse + 1 and coarse - 1 for a
  drift step), so only the 4-bit sum with the accumulator and selects remain before fine and
  fine_t. Since the target is exactly 63 where the clamp and the unclamped sum meet, the clamps
  need only the carry of the sum.
- The gear and the clamp are chosen among the codes of each carry before the carry arrives, so the
  carry only selects. The thermometers of floor(I) - 1 to floor(I) + 2 are the thermometer of
  floor(I) shifted by one place at most, chosen by bits 1..0 of floor(I), so no adder sits in front
  of them. They differ from the thermometers of the wrapped codes only at floor(I) = 0 below and
  62 or 63 above, where the clamps decide.
- In the integer gears Kp is a power of two, so the end tests of p_e are masks and equalities on
  floor(I), and the neighbours use floor(I) against constants shifted by one.
- Kp, Ki, kp8, Kp + Ki and the choice of gear are decoded from the gear and the coarse register a
  cycle ahead, and accept is registered.
- Without a decision the code is rendered from the T and acc registers through one fraction adder.
  A drift step moves I by R_c (rounded to whole codes) and the coarse code by one in a filter cycle
  without a decision, through the same next-state registers.

The fraction sums are registered, but one is formed for every outcome of the decision being
loaded, so none goes stale when two decisions arrive on adjacent filter cycles. The fine code leaves as fine_t (fine_t[k] = 1 when bits 5..2 exceed k) and fine_b
(bits 1..0), both registered.

## Sequencer

| state | code | codes driven | leaves for |
|---|---|---|---|
| RESET | 0 | BAND, PRESET | BIAS_WAIT in auto and preset mode |
| BIAS_WAIT | 1 | BAND, PRESET | BAND_SEARCH (auto), ACQUIRE (preset, or auto with the override) |
| BAND_SEARCH | 2 | search codes | ACQUIRE, CAL_FAIL |
| ACQUIRE | 3 | filter | TRACK, BAND_SEARCH, CAL_FAIL |
| TRACK | 4 | filter | LOCKED, ACQUIRE, BAND_SEARCH, CAL_FAIL |
| LOCKED | 5 | filter | ACQUIRE |
| CAL_FAIL | 6 | last search codes | restart only |

DCO mode (and mode 3) stays in RESET, where the codes follow BAND and PRESET and decisions are
ignored.

### Auto mode

1. BIAS_WAIT ends CTRL[15:8] reference cycles after enable rose, timed in ref_ck because dsp_ck only
   runs once the bias does. A restart with the bias already on passes it at once.
2. The band search counts filter cycles in windows of reference cycles. ref_ck toggles a window
   mark every 32 reference cycles and restarts the window on request after each code change, so
   every window that is counted runs wholly at its code. Counts are compared at M = 128 scale,
   where the target is M N / 8 = 16 N.
   - The ends (0, 0) and (255, 63) are counted at M = 32. The target outside them by more than one
     count at M = 32 is CAL_FAIL, and STATUS[8] gives the end.
   - The coarse code at fine 32 is interpolated between the end counts, the ends being positions
     -1 and 256.
   - Two corrections follow at M = 64 and M = 128. Each moves the coarse code by the count error over
     the slope of the measured points that bracket the target, or over the slope of the ends where
     that bracket is narrower than 16 codes or 8 counts.
   - The arithmetic (a 9-cycle multiply and an 18-step division) is spread over filter cycles.
     The spans and the count error that feed it are 10-bit differences, each formed in two cycles
     with bits 4..0 and their borrow first.
3. ACQUIRE asks for the align pulse, so div_fb restarts on a reference edge, and accepts decisions
   from the first feedback edge after it (align seen high in dsp_ck). The gears are the acquisition
   pair of GAIN (32, 1), then (8, 2^-2), then the two bridges (with kp_auto = 1), then the final
   gear. A gear ends after 64 decisions or more once the sum of e over the last 64 is within 16. The
   bridges also need the sum within 32 at each of their last 64 decisions, so that they never end on
   a window across one reversal of a long swing of I. The last gear is TRACK.
4. TRACK becomes LOCKED when, over two windows (64 reference cycles), floor(I) spans 8 codes or less
   (within 4 of the middle of its range), the sum of e stays within 56 and ends within 48, and the
   count at M = 128 is within one of 16 N at each window edge. The sum's limits leave room for the
   detector and oscillator noise, under which a locked final gear holds the sum near 50 for several
   windows, and still refuse a slipping loop, which pins it at 64 (Lock test held off by the
   noise).
5. LOCKED is lost on any of the tests in Loss of lock. LOCK falls and the sequencer goes back to
   ACQUIRE at the first gear.

Failures before lock:

- ACQUIRE that has not reached the last gear in 1024 decisions goes back to BAND_SEARCH.
- TRACK with a count error of 3 or more, I at a rail with the coarse code at its end, or 512
  decisions without lock goes back to BAND_SEARCH (see Slip in the last gears). TRACK counts the
  512 on a counter of its own, cleared at every gear change and drift step, so the gears of a first
  drift step neither expire a healthy TRACK nor keep a slipping one there (TRACK time-out shared
  with the drift gears).
- The second such return without a lock in between is CAL_FAIL.

### Loss of lock

| test | fires when | judged |
|---|---|---|
| count | count error of 3 or more at M = 128 | at each window edge |
| rail | I at a rail with the coarse code at its end | every filter cycle |
| slip | sum of e over a block of 512 decisions above 320 in magnitude (416 or more of one sign) | at the end of each block |
| slipped cycles | count error of 3 or more filter cycles, summed over every window since LOCKED was entered | at each window edge |

The blocks of the slip test restart with the sum of e wherever acquisition starts (start_acquire
and every restart), and they run on through TRACK and LOCKED. The test was a sum over the last 64
decisions above 48, which fires in steady state with the fractional gains (Slip test with Kp below
one code). The gear tests keep the 64-decision window.

A loop that slips cycles steadily reverses e at every half slip, so with a frequency error between
about 0.13 % and the count test's 1.2 % neither the blocks nor the count at M = 128 would see it.
In lock every window holds exactly 4 N filter cycles and the summed error stays within one, while
every slipped reference cycle adds N / 8 to it, so the summed count catches such a loop within a few
slips (Slip blocks miss a slipping loop).

All four tests are held while a first drift step at an unlearned depth settles.

### Preset mode

Preset mode runs RESET, BIAS_WAIT, ACQUIRE (align only) and TRACK in the final gear with I loaded
from PRESET and the coarse code from BAND. It has no band search, no gears and no drift tracking.
Lock detection works as in auto mode. A count error of 3 or more or a rail in TRACK, and every loss
of lock, realigns through ACQUIRE.

### Drift tracking

Drift tracking runs in auto mode in ACQUIRE, TRACK and LOCKED, and tests I:

- When floor(I) stays below 8 or above 55 for 16 decisions, the coarse code steps by one and I moves
  by R_c the other way. A step back therefore needs I to cross the whole band.
- R_c is kept for each carry depth, the number of trailing ones of the lower of the two coarse codes
  (eight entries, reset to RATIO_RESET). After a step in TRACK or LOCKED, once the last gear has
  settled, R_c of that depth is learned as the step applied plus the distance the settled I moved.
- The first step at a depth not yet learned gears Kp through 8, 4, 2, the two bridges (with
  kp_auto = 1) and the final gear (Ki 2^-2, 2^-4, 2^-5, the bridges' Ki_b and the final gear's),
  with the loss test held until the last gear has settled. A step at a learned depth keeps the final
  gear.
- A step that has not settled after 1024 decisions releases the loss test and learns nothing.
- The slip test bounds the drift that LOCKED follows with the fractional gear. From the gains alone,
  without noise, the bound is about 0.06 fine code a microsecond at kp8 = 2 and 0.21 at kp8 = 7.
  With the loop's noise LOCK falls at lower rates: a ramp of 0.12 fine code a microsecond at kp8 = 5
  (tt) fails, with LOCK falling repeatedly (Drift rate that LOCKED can follow).

## Watchdogs and LOCK

- dsp_ck toggles an alive mark every fourth filter cycle. Once the bias timer has run out, 16
  reference cycles without a change drop LOCK, set no_clock and hold the dsp_ck domain in reset
  until the next restart or until enable falls.
- The dsp_ck domain counts filter cycles since the last window mark. More than 16 N (four windows
  at the target) sets ref_missing: LOCK falls at once through the pin's gate, the codes freeze at
  the values of the filter cycle in which ref_missing rose, and no_ref is set. When the marks
  return, the sequence restarts from BIAS_WAIT.
- The LOCK pin is locked (from dsp_ck, synchronised), AND no restart write pending, AND the
  dsp_ck domain running (ref_ck), AND the reference present (from dsp_ck directly).

## Clock-domain crossings

Every crossing is a two-flop synchroniser on a toggle or a slow level, with multi-bit words held
while they cross:

| signal | direction | kind |
|---|---|---|
| settings: restart, mode, kp_auto, gains, BAND, override, PRESET, RATIO select, N (39 bits) | ref_ck to dsp_ck | word held in config_hold until acknowledged |
| status: state, codes, CAL_FAIL end, no_ref, RATIO (35 bits) | dsp_ck to ref_ck | word held in status_hold until acknowledged |
| align request and align done, align pin | both ways | toggles, and the pin as a level |
| bias ready | ref_ck to dsp_ck | level |
| window mark and window restart acknowledge | ref_ck to dsp_ck | toggles |
| window restart request, alive mark, locked | dsp_ck to ref_ck | toggles and a level |
| dsp_hold | ref_ck to dsp_ck | asynchronous reset through the dsp_ck reset synchroniser |
| ref_missing | dsp_ck to the LOCK pin | gate, no ref_ck timing |

flow/constraint.sdc bounds every synchroniser input and held word to one filter period and drops
hold across the clocks.

## Co-simulation shell

model/annlock_cosim.sv resets the logic and writes its registers from parameters, for the ngspice
runs in d_cosim.

| parameter | default | use |
|---|---|---|
| DIVIDE | 16 | N |
| COARSE, FINE | 128, 32 | BAND and PRESET, and the codes out of reset |
| KP_AUTO | 1 | GAIN[3], the fractional final gear |
| KP_LOG2, KI_SHIFT | 0, 7 | GAIN, final gear with KP_AUTO = 0 |
| KP_ACQ_LOG2, KI_ACQ_SHIFT | 0, 7 | acquisition pair, 5 and 0 for auto mode |
| MODE | 2 | mode written after the frozen cycles |
| RESET_CYCLES | 1 | reference cycles in reset |
| FROZEN_CYCLES | 4 | reference cycles in DCO mode before MODE, 0 to write MODE with enable |
| BIAS_PRESET | 1 | bias on from power-up, 0 to hold it off until enable |
| BIAS_WAIT | 0 | CTRL[15:8], 75 for a cold start |
| BAND_OVERRIDE | 1 | BAND[8], 0 for a band search in auto mode |

The shell also brings out the held target (target_probe, 6.10 fine codes), because the fine pins
dither at every filter edge in the fractional gear.

## Verification

tb/logic_bench.py compiles both testbenches with the RTL in Icarus (iverilog -g2012), runs them with
seed 1, and prints failures, cases and reset_unknown. It exits non-zero when a tool is missing, a
compile or a run fails, or a transcript lacks its closing line. A case that fails stays in the run
and counts as a failure.

tb/logic_tb.sv closes the loop around a behavioural oscillator, divider and detector:

- The frequency is scale (480 + 0.12 x - 2.467e-6 x^2) MHz with x = 32 coarse + fine, so f(0, 0) is
  480 MHz and f(255, 63) 1300 MHz at scale 1. A carry error adds fine codes to every code from a
  chosen coarse code up, and an offset or a ramp can be added. The bias settles with a 200 ns time
  constant after bias_en, and the ring starts at a third of its current.
- Only rising DCO edges are events. div8 and div_fb count them, div_fb is held by align, and the
  detector adds 10 ps rms of seeded jitter to the phase of fb against the nearest reference edge.
  Its decision and toggle are retimed on the falling edge of dsp_ck. The codes reach the oscillator
  after a set delay, which makes the latency.
- A reference filter written from the equations of both gears above in real arithmetic takes every
  decision from a feedback edge after align fell, never the design's state. It steps its own
  sigma-delta on every rising edge of dsp_ck (T cut to four fraction bits), takes kp8 from its own
  copy of the table for the coarse code of the previous filter cycle, as the registered decode
  does, and in the drift cases applies each drift step with R_c read from RATIO. It is compared
  with I, T and the decoded code after each rising edge. Each mismatch is counted once.
- The detector can be held, so that no decision reaches the filter while the loop runs on, or its
  decisions can be drawn at random with a set share up in place of the phase.
- A few cases force a register of the design (the window restart request, the high test of drift
  tracking, the gear test) to set up a timing that the loop would reach only by chance.
- Every check uses case equality, and every wait has a bound and is checked.

| case | checks |
|---|---|
| register_map | reset values, field widths, CODES and RATIO read paths |
| lost_updates_n12 to _n16 | 1500 reference cycles in preset mode in the integer final gear (kp_auto = 0), no integrator, target or code mismatch, 50 or more adjacent decisions below N = 16 |
| div_range | 11, 19, 0, 31, 0xffeb, 44, 0xfff0 and 0x8010 refused with error set and nothing else changed, 12 to 18 accepted, a restart seen |
| preset_start_slow, _fast | codes equal BAND and PRESET at align, one align pulse released on a reference edge, I moves 3 codes the right way |
| dco_frozen | mode 1 with decisions arriving, codes stay at BAND and PRESET and follow new values |
| saturation | integer final gear: I and the code at both rails exactly as the reference filter |
| lock_n12_latency, lock_n16, lock_n18 | lock from power-up in auto mode, mean frequency within 0.4 MHz, N = 12 with a latency of 1.2 T_ref, the fractional gear in force at lock with kp8 of the table for the coarse code |
| lock_n12_fast_2p5mhz, _5mhz, _10mhz, _15mhz | N = 12 from power-up in auto mode with the oscillator 2.5, 5, 10 and 15 MHz fast and the latency of lock_n12_latency, so the band has kp8 = 2: lock after a single band search, no CAL_FAIL, mean frequency within 0.4 MHz, the fractional gear with kp8 2 at lock |
| cal_fail_high, cal_fail_low | CAL_FAIL with the right end, no lock |
| reach_above_fine32 | N = 18 with the target between f(255, 32) and f(255, 63) locks at coarse 255 |
| offset_after_search | oscillator 5 % below the target at f(255, 63) after the search: no lock, CAL_FAIL high |
| slip_no_lock | preset mode 8 MHz beyond the fine reach: 100 STATUS reads and the pin never show lock |
| div_reserved_locked | 0xfff0 and 44 written while locked: refused, LOCK stays |
| div_while_locked | DIV = 12 while locked: LOCK falls within 8 cycles, relock at 600 MHz |
| oscillator_stopped | LOCK falls within 24 reference cycles, no_clock, relock after a restart |
| reference_stopped | LOCK falls with no reference edge within 3 us (the NO_REF watchdog), codes frozen, no_ref read afterwards, relock |
| supply_step | 23 fine codes of frequency step while locked, which slips a cycle every 320 reference cycles or so: LOCK falls within two blocks of 512 decisions, relock |
| slip_noise_90, slip_noise_70 | decisions drawn at random while locked, 90 % and 70 % up, up to 1100 of them (at least one whole block): LOCK falls at 90 % and holds at 70 % |
| drift_carry_first, _learned | ramp through the 127/128 carry with a carry error of 10 codes, first at an unlearned depth, then back at the learned depth: LOCK held, no slip, R_c(7) learned within 2 codes of 42, no gear change at the learned depth |
| reset_mid_search | rst_n in the band search: no unknown output, no align pulse, STATUS 0, relock |
| enable_cycle | enable off and on while locked: no no_clock, STATUS RESET while off, search starts after BIAS_WAIT, relock |
| bias_off_start | preset mode from bias off: no code move, align or state past BIAS_WAIT before 75 reference cycles |
| window_restart | window restarts forced at ten phases next to the window's wrap: every first window is 64 filter cycles |
| lost_updates_fractional_n12, _n14 | as lost_updates in the fractional gear at coarse 40 (kp8 = 3) and 150 (kp8 = 6) |
| kp_table | preset mode at coarse 31, 32, 55, 56, 89, 90, 119, 120, 169 and 170: the first decision moves T by 129 kp8 / 1024 with kp8 of the table, then 100 reference cycles without a mismatch |
| sigma_delta_hold | eight holds of the detector of 64 filter cycles each: T unchanged, the code only on floor(T) and floor(T) + 1 and changing where T' has a fraction, mean code within 1/64 of T' |
| saturation_fractional | fractional gear at both ends: I reaches 63.999 and 0, T 63 and 0, the code stays at 63 at the top and at 1 or less at the bottom, no mismatch |
| lock_integer_n16 | auto mode with kp_auto = 0: lock, then over 2048 filter cycles T has no fraction and the code equals T |
| drift_kp_boundary | auto mode at coarse 119 with a carry error of 10 codes at 120 and the ramps of drift_carry, a first step to 120 at depth 3 (kp8 5 to 6) and a step back at the learned depth: both steps, LOCK held, kp8 of the table within two filter cycles of each step and after, phase within the bounds of drift_carry (2 ns and 0.5 ns peak to peak), R_c(3) learned within 2 codes of 42, no gear change at the learned step, and no mismatch with the reference filter, which steps with the coarse code, takes kp8 from the code of the previous filter cycle as the registered decode does, and follows the design uncompared while the first step's gears run |
| track_step_late_gears | auto mode at coarse 191 with a carry error of 10 codes at 192, a first step to 192 in TRACK (the high test forced just after TRACK is entered), the final gear's test held off until 480 decisions after the step: the gears end after decision 448, and the loop locks with no band search |
| track_step_slipping | the same step with the decisions drawn 90 % up from it on: TRACK is left for the band search within 520 decisions of the step while GEAR_8 still runs, and the loop relocks |
| search_counts | every band-search count of the run within one count (at its M) plus one of the model's frequency |

tb/reset_tb.sv drives both clocks, a decision every third filter cycle and a cycling address,
asserts reset, releases it and enters preset mode and then DCO mode. It samples every output bit on
each falling clock edge from the first edges under reset onward and counts the bits that were ever x
or z.

| figure | result (python3 tb/logic_bench.py, Icarus 13) |
|---|---|
| failures | 0 |
| cases | 47 |
| reset_unknown | 0 |

With the two bridge gears and the lock test of Lock test held off by the noise, lock from power-up
took 16.15 to 16.57 us at seed 1 (lock_n12_latency, lock_n16, lock_n18 and reach_above_fine32,
behavioural model, 1.5 us of it BIAS_WAIT), 17.19 to 20.41 us at N = 12 with the oscillator fast
(lock_n12_fast), 16.23 us with the oscillator ramping by 0.03 MHz/us (lock_ramp, the sum of e at
-40 at lock) and 13.67 us with the integer final gear (lock_integer_n16). The drift cases learned
R_c(7) = 41.75 codes against 42 at both steps and held the detector phase within 62 ps peak to peak
at the first step and 25 ps at the learned one. drift_kp_boundary stepped from 119 to 120 and back
with kp8 following the code (6, then 5), held 70 and 27 ps peak to peak and learned R_c(3) = 41.75
codes against 42. The first decision after a
drift step still takes the previous code's kp8, because kp8 is decoded into a register from the
code, so one decision gets Kp off by 1/8 code. In supply_step LOCK fell 8.92 us (447 decisions)
after the step, through the summed count. slip_noise_90 lost lock after 426 forced decisions and
slip_noise_70 held it over 1100. track_step_late_gears locked 11.27 us after its step, with the
gears ended 481 decisions after it, and track_step_slipping left TRACK 513 decisions after its
step. slip_no_lock and offset_after_search never raised LOCK. Only seed 1 was run in the bench on
this RTL (python3 tb/logic_bench.py, 22 s wall on a loaded machine). The starts at N = 12 were also run alone at seeds 1 to 16 (Hand-over to the final
gear at kp8 = 2).

The slip_noise cases stand in for a case at 80 % up over 600 decisions. That case cannot be a
must-lose case with these blocks: 80 % of 512 is 410 decisions, below the 416 that the threshold
needs, and 600 decisions hold a whole block only when a block starts in their first 88.

The fault tests/faults/stale_candidates.patch registers the candidates one filter edge early. With
it the logic bench reports 14 failures: the four lost-update cases at N = 12 to 15 in the integer
gear and the two at N = 12 and 14 in the fractional gear, both drift_carry cases, kp_table,
sigma_delta_hold, saturation_fractional, drift_kp_boundary and both track_step cases. drift_kp_boundary is also the case
that exercises the sums formed with the gains of coarse + 1 and coarse - 1: it fails when the
step's sums take the gains of the old code (an edited copy of the RTL, run outside the project).

## Synthesis and flow

The stock flow (signoff sim signoff/annlock.toml flow, four cores, 13.1 min wall and 37.6 CPU
minutes, a run of this branch outside CI) gives these figures for the routed logic with the two
bridge gears and the lock test of Lock test held off by the noise:

| figure | result | limit |
|---|---|---|
| slack_slow_ns | 0.117 (setup, from ki_step[4] to fraction_next_down[4]; hold 0.197) | 0 min |
| slack_fast_ns | 0.141 (hold; setup 1.292) | 0 min |
| violations | 0 | 0 max |
| logic_mw | 10.330 (activity of the logic bench in lock, N = 16) | 22 max |

Synthesis gives 1094 flip-flops (61724 um^2). The run before this change, with one bridge gear,
gave 0.190 ns (hold, from wdata[10] to bias_wait[2]; setup 0.300, from ki_step[0] through the render
to fine_t[10]), 0.149 ns, no violation and 10.130 mW. The worst setup path now starts at
ki_step[4], a bit that the first bridge's Ki of 16 kp8 / 1024 sets. The 0.18 ns lost on it has not
been traced further.

With one bridge gear, synthesis gave 6563 cells and 1093 flip-flops (61310 um^2), against 6429 and 1076 (60474 um^2)
for the sequencer before the bridge and the counter (the flow's synthesis step alone, on a scratch
copy). The routed block has 9574 cells, 2325 of them tap cells. The release before this change gave
0.125 ns (setup, from integrator[10] through the qualification-span compare to whole_max[2]),
0.147 ns, no violation and 10.168 mW in CI 2bff8e6.

Fractional gear first missed the filter period gives the earlier runs of the fractional gear, from
-0.615 to -0.164 ns before the fraction sums were held a cycle ahead. The release before it (integer
final gear) gave 0.205 ns, 0.146 ns, no violation and 8.197 mW in its clean-clone CI run, placed at
a density of 0.50 (One li1 violation after the router).

The power step takes its switching activity from 4 us of the logic bench's case lock_n16 after LOCK
rises (800 MHz, dsp_ck at 100 MHz), as the flow notes describe. The fine pins now dither at every
filter edge in lock, which that activity includes. Sequencer timing and power at the slow corner
records what was changed earlier for timing and power.
