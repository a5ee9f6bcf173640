import math
from collections import deque
from dataclasses import dataclass, field

import numpy as np

REF_FREQUENCY = 50e6
REF_PERIOD = 1 / REF_FREQUENCY
CYCLES = 2 ** 16
WARMUP = 2 ** 12
SEED = 1
BAND = (10e3, 25e6)

# reference crystal oscillator, as the datasheet states it
REF_NOISE_NEAR = -140.0         # dBc/Hz at 10 kHz, falling 20 dB a decade
REF_NOISE_FLOOR = -155.0        # dBc/Hz far out

# jitter transfer
TRANSFER_RANGE = (100e3, 20e6)
TRANSFER_POINTS = 16
TRANSFER_SHARE = 0.1            # sinusoid amplitude over the detector-input rms

# drift tracking, as the sequencer does it
DRIFT_LOW, DRIFT_HIGH = 8, 55
DRIFT_HOLD = 16
GEAR_DECISIONS = 64
GEAR_BALANCE = 16
LOSS_BLOCK = 512                # decisions a block of the slip test
LOSS_SUM = 320                  # |sum of e| over a block above which lock is lost
FIRST_STEP_GEARS = ((8, 2.0 ** -2), (4, 2.0 ** -4), (2, 2.0 ** -5))   # then the final gear
BRIDGE_KI = (16, 4)             # the bridges before a rendered final gear: Ki 16 Ki and 4 Ki
BRIDGE_KP8 = 4                  # least kp8 of the bridges' Ki
BRIDGE_STEADY = 32              # and it ends only with |sum of e| within this over its last 64
FINE_CODES = 64
FRACTION_BITS = 10              # integrator and target
RENDER_BITS = 4                 # fraction bits of the target that the sigma-delta renders
DSP_DIVIDE = 8

# final gear in auto mode: highest coarse code of each band and its kp8 (Kp = kp8 / 8)
KP8_BANDS = ((31, 2), (55, 3), (89, 4), (119, 5), (169, 6), (255, 7))


class BudgetError(ValueError):
    pass


# SPECTRA

def spectrum(samples, rate):
    """Single-sided power spectral density of a sampled sequence, Hann window, in units^2/Hz."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or samples.size < 16 or not np.all(np.isfinite(samples)):
        raise BudgetError("a spectrum needs 16 or more finite samples in one row")
    if rate <= 0:
        raise BudgetError("the sample rate must be positive")
    window = np.hanning(samples.size)
    transform = np.fft.rfft((samples - samples.mean()) * window)
    density = 2 * np.abs(transform) ** 2 / (rate * np.sum(window ** 2))
    density[0] /= 2
    if samples.size % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(samples.size, 1 / rate), density


def band_power(frequencies, density, low=BAND[0], high=BAND[1]):
    """Integral of a density over low to high, trapezoidal on the given points."""
    frequencies = np.asarray(frequencies, float)
    density = np.asarray(density, float)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise BudgetError("frequencies and density must be equal rows of two or more")
    if not (np.all(np.isfinite(density)) and np.all(np.isfinite(frequencies))):
        raise BudgetError("the density is not finite")
    if np.any(np.diff(frequencies) <= 0) or np.any(density < 0):
        raise BudgetError("frequencies must rise and the density must not be negative")
    if low < frequencies[0] or high > frequencies[-1] or high <= low:
        raise BudgetError(f"band {low:g} to {high:g} Hz lies outside {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    inside = (frequencies > low) & (frequencies < high)
    points = np.concatenate(([low], frequencies[inside], [high]))
    values = np.interp(points, frequencies, density)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def band_rms(samples, rate, low=BAND[0], high=BAND[1]):
    return math.sqrt(band_power(*spectrum(samples, rate), low, high))


def synthesize(frequencies, density, count, rate, generator):
    """A real sequence whose single-sided density follows the given one (log interpolation)."""
    frequencies = np.asarray(frequencies, float)
    density = np.asarray(density, float)
    if frequencies.size < 2 or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise BudgetError("a noise density needs two or more positive, finite points")
    bins = np.fft.rfftfreq(count, 1 / rate)[1:]
    level = np.exp(np.interp(np.log(bins), np.log(frequencies), np.log(density)))
    # a density given only from a higher frequency is extended at its first slope
    below = bins < frequencies[0]
    if np.any(below):
        slope = math.log(density[1] / density[0]) / math.log(frequencies[1] / frequencies[0])
        level[below] = density[0] * (bins[below] / frequencies[0]) ** slope
    amplitude = np.sqrt(level * rate * count / 2)
    phases = generator.normal(size=bins.size) + 1j * generator.normal(size=bins.size)
    transform = np.concatenate(([0], amplitude * phases / math.sqrt(2)))
    if count % 2 == 0:
        transform[-1] = transform[-1].real * math.sqrt(2)
    return np.fft.irfft(transform, count)


def reference_density(frequencies):
    """Time-error density of the reference crystal oscillator edges, s^2/Hz."""
    frequencies = np.asarray(frequencies, float)
    ssb = 10 ** (REF_NOISE_NEAR / 10) * (10e3 / frequencies) ** 2 + 10 ** (REF_NOISE_FLOOR / 10)
    return 2 * ssb / (2 * math.pi * REF_FREQUENCY) ** 2


# OSCILLATOR PHASE NOISE

def ring_density(frequencies, sensitivity, white, flicker, f_out, stages=3):
    """Time-error density of the free-running ring from its stage noise, s^2/Hz (white, flicker).

    sensitivity: phase shift per injected charge (rad/C) at evenly spaced points of the cycle.
    white: noise current density (A^2/Hz) at those points; flicker: a row of densities for each
    point, one column per frequency, already less the white level.
    """
    sensitivity = np.asarray(sensitivity, float)
    white = np.asarray(white, float)
    flicker = np.asarray(flicker, float)
    if sensitivity.shape != white.shape or flicker.shape != (sensitivity.size, np.size(frequencies)):
        raise BudgetError("sensitivity, white and flicker do not share the cycle's points")
    if np.any(white < 0) or np.any(flicker < 0):
        raise BudgetError("a noise current density is negative")
    omega = 2 * math.pi * np.asarray(frequencies, float)
    to_time = 1 / (2 * math.pi * f_out) ** 2
    white_phase = stages * np.mean(sensitivity ** 2 * white) / omega ** 2
    flicker_phase = stages * np.mean(sensitivity[:, None] * np.sqrt(flicker), axis=0) ** 2 / omega ** 2
    return white_phase * to_time, flicker_phase * to_time


def current_density(frequencies, density, hertz_per_amp, f_out):
    """Time-error density of the ring from noise current into vr (frequency modulation), s^2/Hz."""
    frequencies = np.asarray(frequencies, float)
    frequency_noise = hertz_per_amp ** 2 * np.asarray(density, float)
    return frequency_noise / frequencies ** 2 / (2 * math.pi * f_out) ** 2


# LOOP PER REFERENCE CYCLE

def kp8(coarse):
    """Proportional gain of the final gear in auto mode, in eighths of a fine code, on a coarse code."""
    if isinstance(coarse, bool) or not isinstance(coarse, (int, np.integer)) or not 0 <= coarse <= 255:
        raise BudgetError(f"coarse code {coarse!r} is not a whole number from 0 to 255")
    return next(value for top, value in KP8_BANDS if coarse <= top)


def final_gains(coarse):
    """Kp and Ki of the final gear in auto mode, in fine codes (Ki = Kp / 128)."""
    value = kp8(coarse)
    return value / 8, value * 2.0 ** -FRACTION_BITS


def render(target, accumulator):
    """One dsp_ck edge of the first-order sigma-delta: the fine code and the next accumulator.

    The target is cut to RENDER_BITS fraction bits before the sum, as the logic does.
    """
    scale = 2 ** RENDER_BITS
    total = np.floor(target * scale) / scale + accumulator
    code = np.floor(total)
    return code, total - code


@dataclass
class Loop:
    divide: int
    fine_step: float                # Hz per fine code at the output frequency
    latencies: tuple                # s, from the feedback edge to the array input, decision by decision
    lag_share: float = 0.0          # part of a code step that arrives through the lag
    lag_tau: float = 20e-9
    kp: float = 1
    ki: float = 2.0 ** -7
    ideal_code: float = 32.3        # fine code, fractional, that holds N times the reference
    sigma_delta: bool = True        # final gear held as I + e Kp and rendered at dsp_ck, else floor(I) + e Kp

    @property
    def f_out(self):
        return self.divide * REF_FREQUENCY

    @property
    def code_shift(self):
        """Feedback edge shift per fine code and reference cycle, s."""
        return REF_PERIOD * self.fine_step / self.f_out


def check_gains(kp, ki, sigma_delta):
    scale = 2 ** FRACTION_BITS
    for name, value in (("Kp", kp), ("Ki", ki)):
        if not (value >= 0 and math.isfinite(value) and float(value * scale).is_integer()):
            raise BudgetError(f"{name} {value!r} is not a whole number of 2^-{FRACTION_BITS} codes")
    if not sigma_delta and not float(kp).is_integer():
        raise BudgetError(f"Kp {kp!r} below whole codes needs the sigma-delta")


def dsp_schedule(loop):
    """dsp_ck edges in each reference cycle of a repeating group, and the decision each one loads.

    The edges come every 8 DCO periods on the grid of the loads, which must all fall on it. Each
    cycle is a row of (span from the previous event, decision index less the cycle's, or None) and
    the span left to the cycle's end, both in seconds.
    """
    pattern = [float(value) for value in loop.latencies]
    if not pattern or min(pattern) <= 0 or max(pattern) >= 2 * REF_PERIOD:
        raise BudgetError("latencies must lie between 0 and two reference periods")
    divide, f_out, length = loop.divide, loop.f_out, len(pattern)
    repeat = DSP_DIVIDE // math.gcd(divide, DSP_DIVIDE)
    group = length * repeat // math.gcd(length, repeat)
    tolerance = 1e-3                # DCO periods

    # load times in DCO periods from feedback edge 0
    def load(m):
        return m * divide + pattern[m % length] * f_out

    origin = load(0)
    for m in range(group + 1):
        ticks = (load(m) - origin) / DSP_DIVIDE
        if abs(ticks - round(ticks)) > tolerance:
            raise BudgetError(f"decision {m} loads {(ticks - round(ticks)) * DSP_DIVIDE:+.3f} DCO periods off "
                              f"the dsp_ck edges of decision 0")
        if load(m + 1) <= load(m):
            raise BudgetError(f"decision {m + 1} loads before decision {m}")

    rows, loaded = [], 0
    for cycle in range(group):
        start, end = cycle * divide, (cycle + 1) * divide
        tick = origin + math.ceil((start - origin) / DSP_DIVIDE - tolerance) * DSP_DIVIDE
        events, last = [], start
        while tick < end - tolerance:
            relative = next((m - cycle for m in (cycle - 1, cycle) if abs(load(m) - tick) < tolerance), None)
            loaded += relative is not None
            events.append(((max(tick, start) - last) / f_out, relative))
            last = max(tick, start)
            tick += DSP_DIVIDE
        rows.append((events, (end - last) / f_out))
    if loaded != group:
        raise BudgetError(f"{loaded} loads fell on dsp_ck edges in {group} reference cycles")
    return rows


def first_integrator(ideal):
    scale = 2 ** FRACTION_BITS
    return np.clip(np.floor(np.asarray(ideal, float) * scale) / scale, 0.0, FINE_CODES - 1 / scale)


@dataclass
class Noise:
    oscillator: np.ndarray = None   # free-running time error at each feedback edge, s
    reference: np.ndarray = None    # reference edge time error, s

    def at(self, name, index):
        row = getattr(self, name)
        return 0.0 if row is None else row[index]


@dataclass
class Drift:
    """A ramp of the ideal code that turns once, with coarse steps whose true size differs from R_c."""
    rate: float                     # ideal code change per reference cycle, up first
    step_codes: float               # true fine codes of one coarse step at this carry
    ratio: float                    # R_c the logic holds for the carry before it learns
    turn_after: int = 4096          # cycles after the first step at which the ramp turns down


@dataclass
class Run:
    output: np.ndarray              # oscillator time error at each feedback edge, s
    detector: np.ndarray            # feedback minus reference at the detector, s
    codes: np.ndarray               # fine code on the array at each feedback edge
    decisions: np.ndarray
    targets: np.ndarray = None      # held target at each feedback edge
    steps: list = field(default_factory=list)
    lock_lost: list = field(default_factory=list)
    ratio: float = 0.0              # R_c at the end of the run


def simulate(loop, cycles, noise=None, modulation=None, drift=None):
    """The loop, one reference cycle at a time, with every dsp_ck edge placed inside the cycle.

    A decision made at feedback edge n loads the filter latencies[n % len] later, on a dsp_ck edge.
    The filter holds its target from one load to the next and the sigma-delta renders it into the
    fine code at every dsp_ck edge. The oscillator follows a code step at once by 1 - lag_share and
    through a first-order lag by lag_share. With a drift, the integrator is watched as the sequencer
    does it: a first step at a carry gears the gains down with the loss test held, and learns R_c
    once the final gear has settled. The gears before it keep whole-code gains without the
    sigma-delta.
    """
    noise = noise or Noise()
    schedule = dsp_schedule(loop)
    check_gains(loop.kp, loop.ki, loop.sigma_delta)
    t_ref, shift = REF_PERIOD, loop.code_shift
    share, tau = loop.lag_share, loop.lag_tau
    top = FINE_CODES - 2.0 ** -FRACTION_BITS

    # The integer gears limit the step to the distance to the nearer end of the fine range, as the
    # logic does, so that a clipped step does not pull the mean code away from I.
    def hold(integrator, sign, kp, rendered):
        if rendered:
            return min(max(integrator + sign * kp, 0.0), FINE_CODES - 1.0)
        whole = math.floor(integrator)
        return float(whole + sign * min(kp, whole, FINE_CODES - 1 - whole))

    ideal = loop.ideal_code
    integrator = float(first_integrator(ideal))
    kp, ki = loop.kp, loop.ki
    target = hold(integrator, 0, kp, loop.sigma_delta)
    code = float(math.floor(integrator))
    accumulator = 0.0
    lagged = code
    error = 0.0
    pending = deque()

    output = np.empty(cycles)
    detector = np.empty(cycles)
    codes = np.empty(cycles)
    targets = np.empty(cycles)
    decisions = np.empty(cycles)
    reference = np.zeros(cycles) if modulation is None else np.asarray(modulation, float)

    # DRIFT TRACKING STATE
    history = deque(maxlen=GEAR_DECISIONS)
    block_count = block_sum = 0
    high_count = low_count = 0
    gears, gear_count, learned = [], 0, False
    steady = 0
    rendered = loop.sigma_delta
    ratio = drift.ratio if drift else 0.0
    rate = drift.rate if drift else 0.0
    pre_step = 0.0
    steps, lost = [], []

    def advance(span, level_code):
        nonlocal lagged, error
        if tau > 0 and share != 0:
            decay = math.exp(-span / tau)
            mean_lag = level_code + (lagged - level_code) * tau * (1 - decay) / span
            lagged = level_code + (lagged - level_code) * decay
        else:
            mean_lag, lagged = level_code, level_code
        level = (1 - share) * level_code + share * mean_lag
        error -= span * (level - ideal) * shift / t_ref

    for n in range(cycles):
        # FEEDBACK EDGE AND DECISION
        total = error + noise.at("oscillator", n)
        seen = total - reference[n] - noise.at("reference", n)
        decision = 1 if seen >= 0 else -1
        output[n], detector[n], codes[n], targets[n], decisions[n] = total, seen, code, target, decision
        pending.append((n, decision))

        # DSP_CK EDGES UP TO THE NEXT FEEDBACK EDGE
        events, rest = schedule[n % len(schedule)]
        for span, relative in events:
            if span > 0:
                advance(span, code)
            if relative is not None and n + relative >= 0:
                index, sign = pending.popleft()
                if index != n + relative:
                    raise BudgetError(f"decision {index} loaded in place of {n + relative}")
                integrator = min(max(integrator + sign * ki, 0.0), top)
                target = hold(integrator, sign, kp, rendered)
                if drift is not None:
                    history.append(sign)

                    # DRIFT TRACKING
                    high_count = high_count + 1 if integrator > DRIFT_HIGH else 0
                    low_count = low_count + 1 if integrator < DRIFT_LOW else 0
                    direction = 1 if high_count >= DRIFT_HOLD else -1 if low_count >= DRIFT_HOLD else 0
                    if direction and not gears:
                        pre_step = integrator
                        integrator -= direction * ratio
                        ideal -= direction * drift.step_codes
                        steps.append((n, direction))
                        high_count = low_count = 0
                        if not learned:
                            gears = [(kp, ki, False) for kp, ki in FIRST_STEP_GEARS]
                            if loop.sigma_delta:
                                # Ki of kp8 below 4 is taken at 4, the target still moving by Kp + Ki
                                floor = max(loop.ki, BRIDGE_KP8 / 1024)
                                for share in BRIDGE_KI:
                                    gears.append((loop.kp + loop.ki - share * floor, share * floor, True))
                            gears.append((loop.kp, loop.ki, loop.sigma_delta))
                            kp, ki, rendered = gears[0]
                            gear_count = steady = 0
                        # the logic restarts the target at floor(I), without a proportional step
                        target = float(math.floor(integrator))
                    elif gears:
                        gear_count += 1
                        steady = steady + 1 if abs(sum(history)) <= BRIDGE_STEADY else 0
                        bridge = rendered and len(gears) > 1
                        if (gear_count >= GEAR_DECISIONS and abs(sum(history)) <= GEAR_BALANCE
                                and (not bridge or steady >= GEAR_DECISIONS)):
                            gears.pop(0)
                            gear_count = steady = 0
                            if gears:
                                kp, ki, rendered = gears[0]
                            else:
                                ratio = abs(pre_step - integrator)
                                learned = True

                    # SLIP TEST
                    block_count += 1
                    block_sum += sign
                    if block_count == LOSS_BLOCK:
                        if not gears and abs(block_sum) > LOSS_SUM:
                            lost.append(n)
                        block_count = block_sum = 0
            code, accumulator = render(target, accumulator)
            code, accumulator = float(code), float(accumulator)

        advance(rest, code)
        if drift is not None:
            if steps and n == steps[0][0] + drift.turn_after:
                rate = -drift.rate
            ideal += rate
    return Run(output, detector, codes, decisions, targets, steps, lost, ratio)


def simulate_batch(loop, cycles, oscillator=None, reference=None, ideal=None, keep_seen=True):
    """simulate for many records at once, without drift tracking.

    Each noise argument is an array of shape (records, cycles) or None. The dsp_ck edges fall at
    the same times in every record, so the records run in step. Returns the output time error and
    the detector input, each (records, cycles); the second is None without keep_seen.
    """
    rows = [row for row in (oscillator, reference) if row is not None]
    records = rows[0].shape[0] if rows else 1
    for row in rows:
        if row.shape != (records, cycles):
            raise BudgetError(f"a noise record has shape {row.shape}, not {(records, cycles)}")
    schedule = dsp_schedule(loop)
    check_gains(loop.kp, loop.ki, loop.sigma_delta)
    t_ref, shift = REF_PERIOD, loop.code_shift
    share, tau = loop.lag_share, loop.lag_tau
    ideal = np.full(records, loop.ideal_code) if ideal is None else np.asarray(ideal, float)
    if ideal.shape != (records,):
        raise BudgetError(f"{ideal.size} ideal codes for {records} records")

    # SEGMENT CONSTANTS
    # Over a span s with the code held, the error moves by s (code - ideal) shift / t_ref and by
    # the decay of the lagged part x = lagged - code, which falls by exp(-s / tau).
    lagging = tau > 0 and share != 0
    constants = {}

    def segment(span):
        if span not in constants:
            decay = math.exp(-span / tau) if lagging else 0.0
            constants[span] = (span * shift / t_ref, share * tau * (1 - decay) * shift / t_ref if lagging else 0.0,
                               decay)
        return constants[span]

    # Records run along the second axis, so that every cycle reads and writes contiguous rows.
    noise = np.zeros((cycles, records))
    if oscillator is not None:
        noise += oscillator.T
    detector_noise = None if reference is None else np.ascontiguousarray(reference.T)
    output = np.empty((cycles, records))
    seen_all = np.empty((cycles, records)) if keep_seen else None

    integrator = first_integrator(ideal)
    target = integrator.copy() if loop.sigma_delta else np.floor(integrator)
    code = np.floor(integrator)
    accumulator = np.zeros(records)
    offset = code - ideal
    lagged = np.zeros(records)
    error = np.zeros(records)
    seen = np.empty(records)
    step = np.empty(records)
    work = np.empty(records)
    top = FINE_CODES - 2.0 ** -FRACTION_BITS
    pending = deque()

    def advance(span):
        slope, pull, decay = segment(span)
        error_step = offset * slope
        if lagging:
            error_step += lagged * pull
            np.multiply(lagged, decay, out=lagged)
        np.subtract(error, error_step, out=error)

    for n in range(cycles):
        total = output[n]
        np.add(error, noise[n], out=total)
        if detector_noise is not None:
            np.subtract(total, detector_noise[n], out=seen)
        else:
            seen[:] = total
        if keep_seen:
            seen_all[n] = seen
        pending.append(np.where(seen >= 0, 1.0, -1.0))

        events, rest = schedule[n % len(schedule)]
        for span, relative in events:
            if span > 0:
                advance(span)
            if relative is not None and n + relative >= 0:
                sign = pending.popleft()
                np.add(integrator, sign * loop.ki, out=integrator)
                np.clip(integrator, 0.0, top, out=integrator)
                if loop.sigma_delta:
                    np.add(integrator, sign * loop.kp, out=target)
                    np.clip(target, 0.0, FINE_CODES - 1, out=target)
                else:
                    np.floor(integrator, out=target)
                    np.minimum(target, FINE_CODES - 1 - target, out=work)
                    np.minimum(work, loop.kp, out=work)
                    target += sign * work

            # first-order sigma-delta, as render does it
            np.multiply(target, 2 ** RENDER_BITS, out=work)
            np.floor(work, out=work)
            work *= 2.0 ** -RENDER_BITS
            np.add(work, accumulator, out=work)
            np.floor(work, out=step)
            np.subtract(work, step, out=accumulator)
            if lagging:
                np.add(lagged, code, out=lagged)
                np.subtract(lagged, step, out=lagged)
            code, step = step, code
            np.subtract(code, ideal, out=offset)
        advance(rest)
    return output.T, (seen_all.T if keep_seen else None)


# FIGURES FROM RUNS

def transfer_frequencies(count=CYCLES, rate=REF_FREQUENCY, low=TRANSFER_RANGE[0], high=TRANSFER_RANGE[1],
                         points=TRANSFER_POINTS):
    """Log-spaced frequencies moved to the nearest bins of a record of count samples."""
    width = rate / count
    bins = np.unique(np.round(np.geomspace(low, high, points) / width).astype(int))
    return bins * width


def tone(frequency, amplitude, count, start=0):
    n = np.arange(start, start + count)
    return amplitude * np.sin(2 * np.pi * frequency * n / REF_FREQUENCY)


def transfer_gain(response, base, stimulus, frequency, rate=REF_FREQUENCY):
    """Gain at one frequency from a run with a sinusoidal input and the same run without it.

    Both runs hold the same noise, so their difference is mostly the response to the sinusoid.
    The frequency must sit on a bin of the record. Rows of runs (response and base of equal
    shape, one stimulus) give one gain a row.
    """
    response, base, stimulus = (np.asarray(row, float) for row in (response, base, stimulus))
    if response.shape != base.shape or response.ndim not in (1, 2) or stimulus.ndim != 1 \
            or response.shape[-1] != stimulus.size or stimulus.size < 16:
        raise BudgetError("transfer needs equal records of response, base and stimulus")
    difference = response - base
    if not np.all(np.isfinite(difference)) or not np.all(np.isfinite(stimulus)):
        raise BudgetError("a transfer record is not finite")
    count = stimulus.size
    index = frequency * count / rate
    if abs(index - round(index)) > 1e-6 or not 0 < round(index) < count // 2:
        raise BudgetError(f"{frequency:g} Hz is not on a bin of {count} samples at {rate:g} Hz")
    phasor = np.exp(-2j * np.pi * round(index) * np.arange(count) / count)
    drive = np.sum(stimulus * phasor)
    if abs(drive) < 0.5 * math.sqrt(2) * np.std(stimulus) * count / 2 or np.std(stimulus) == 0:
        raise BudgetError(f"the stimulus has nothing at {frequency:g} Hz")
    gains = difference @ phasor / drive
    return complex(gains) if response.ndim == 1 else gains


def peaking_db(frequencies, gains):
    """Largest gain in dB over the gain at the lowest frequency."""
    frequencies = np.asarray(frequencies, float)
    gains = np.abs(np.asarray(gains, complex))
    if frequencies.shape != gains.shape or frequencies.size < 2:
        raise BudgetError("peaking needs two or more frequencies with one gain each")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise BudgetError("a gain is zero or not finite")
    decibels = 20 * np.log10(gains)
    return float(decibels.max() - decibels[np.argmin(frequencies)])


def slowest(cases):
    """Name and value of the largest figure among named cases; every case must have a finite one."""
    if not cases:
        raise BudgetError("no cases to pick from")
    for name, value in cases.items():
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"case {name} has no finite figure ({value!r})")
    name = max(cases, key=lambda key: cases[key])
    return name, cases[name]


def excursion(run, start, stop):
    """Peak-to-peak detector phase error over cycles start to stop."""
    window = run.detector[max(start, 0):stop]
    if window.size < 2:
        raise BudgetError("no cycles in the excursion window")
    return float(window.max() - window.min())


# BUDGET

# Each source acts at one place: the free-running oscillator, the detector (a time error of the
# reference edge against the feedback edge) or the output buffer, which the loop never sees.
OSCILLATOR_SOURCES = ("ring thermal", "ring flicker", "bias and arrays")
DETECTOR_SOURCES = ("reference", "ref_buf", "pd", "div_fb")
OUTPUT_SOURCES = ("out_buf",)
SOURCES = ("ring thermal", "ring flicker", "bias and arrays", "reference", "ref_buf", "pd", "div_fb", "out_buf")
FEEDBACK_SOURCES = ("div_fb",)     # a late feedback edge moves the detector input the other way


def edge_density(frequencies, white, rate, flicker=None):
    """Time-error density of an edge train, s^2/Hz: white of the given variance an edge at rate
    edges a second, plus a flicker density already in s^2/Hz."""
    frequencies = np.asarray(frequencies, float)
    if not (math.isfinite(white) and white >= 0) or not rate > 0:
        raise BudgetError(f"an edge variance of {white!r} s^2 at {rate!r} edges a second")
    density = np.full(frequencies.shape, white / (rate / 2))
    if flicker is not None:
        flicker = np.asarray(flicker, float)
        if flicker.shape != frequencies.shape or np.any(flicker < 0) or not np.all(np.isfinite(flicker)):
            raise BudgetError("the flicker density does not fit the frequencies")
        density = density + flicker
    return density


@dataclass
class Sources:
    frequencies: np.ndarray         # grid of the densities, Hz
    oscillator: dict                # source name: free-running time-error density, s^2/Hz
    edges: dict = field(default_factory=dict)   # detector and output sources but the reference

    def records(self, names, seeds, cycles):
        """Noise records for each seed, each source drawn from its own fixed stream: the oscillator's,
        the detector's and the output buffer's time error."""
        unknown = set(names) - set(SOURCES)
        if unknown:
            raise BudgetError(f"unknown noise sources: {sorted(unknown)}")
        oscillator = np.zeros((len(seeds), cycles))
        detector = np.zeros((len(seeds), cycles))
        output = np.zeros((len(seeds), cycles))
        grid = np.geomspace(REF_FREQUENCY / cycles / 2, REF_FREQUENCY / 2, 200)
        for row, seed in enumerate(seeds):
            for index, name in enumerate(SOURCES):
                if name not in names:
                    continue
                generator = np.random.default_rng([SEED, seed, index])
                if name == "reference":
                    detector[row] += synthesize(grid, reference_density(grid), cycles, REF_FREQUENCY, generator)
                    continue
                density = self.oscillator.get(name) if name in OSCILLATOR_SOURCES else self.edges.get(name)
                if density is None:
                    raise BudgetError(f"no density for noise source {name}")
                record = synthesize(self.frequencies, density, cycles, REF_FREQUENCY, generator)
                if name in OSCILLATOR_SOURCES:
                    oscillator[row] += record
                elif name in OUTPUT_SOURCES:
                    output[row] += record
                else:
                    detector[row] += -record if name in FEEDBACK_SOURCES else record
        # every record starts from zero time error, as a loop that has just locked does
        return oscillator - oscillator[:, :1], detector - detector[:, :1], output - output[:, :1]


def jitter(loop, sources, fractions=(0.0, 0.25, 0.5, 0.75)):
    """Random jitter with every source on, worst over the ideal code's fraction, and each source alone.

    Returns the worst figure, the fraction that gave it, a breakdown by source at the loop's own
    fraction, and the detector-input rms of that run.
    """
    cycles = WARMUP + CYCLES
    mixes = [SOURCES] * (len(fractions) + 1) + [(name,) for name in SOURCES] + [()]
    base = math.floor(loop.ideal_code)
    ideal = [base + fraction for fraction in fractions] + [loop.ideal_code] * (len(SOURCES) + 2)
    records = [sources.records(mix, [0], cycles) for mix in mixes]
    oscillator, detector, buffer = (np.vstack([record[k] for record in records]) for k in range(3))
    output, seen = simulate_batch(loop, cycles, oscillator, detector, ideal=ideal)
    output = output + buffer
    figures = [band_rms(row[WARMUP:], REF_FREQUENCY) for row in output]

    worst = int(np.argmax(figures[:len(fractions) + 1]))
    breakdown = {"all sources": figures[len(fractions)]}
    for index, name in enumerate(SOURCES):
        breakdown[name] = figures[len(fractions) + 1 + index]
    breakdown["no noise"] = figures[-1]
    spectra = {"all sources": spectrum(output[len(fractions)][WARMUP:], REF_FREQUENCY)}
    fraction = (ideal[worst] - base)
    return figures[worst], fraction, breakdown, float(np.std(seen[len(fractions)][WARMUP:])), spectra


def latency_patterns(divide, base, f_out):
    """Latency rows for every alignment of div_fb against div8.

    The capturing edge of dsp_ck falls every 8 DCO periods while feedback edges come every N, so
    decision n waits (alignment - n N) mod 8 periods more than the least latency, base, and every
    load falls on one grid of dsp_ck edges.
    """
    patterns = {}
    for alignment in range(8):
        length = 8 // math.gcd(divide, 8)
        waits = tuple(((alignment - n * divide) % 8) for n in range(length))
        key = min(waits[k:] + waits[:k] for k in range(length))
        patterns.setdefault(key, tuple(base + wait / f_out for wait in waits))
    return list(patterns.values())


def peaking(loop, sources, patterns, seeds=16, frequencies=None):
    """Worst jitter-transfer peaking over the latency patterns, every source on.

    Every tone has a tenth of the detector-input rms, and each is compared with a run of the same
    noise without it. Returns the worst peaking, its pattern, the gains and the tone amplitude.
    """
    cycles = WARMUP + CYCLES
    frequencies = transfer_frequencies() if frequencies is None else np.asarray(frequencies)
    # The output buffer's record is left out: it adds the same to a tone run and to its base.
    oscillator, reference, _ = sources.records(SOURCES, range(seeds), cycles)

    # detector-input rms with the first pattern
    first = Loop(**{**loop.__dict__, "latencies": patterns[0]})
    _, seen = simulate_batch(first, cycles, oscillator, reference)
    amplitude = TRANSFER_SHARE * float(np.mean(np.std(seen[:, WARMUP:], axis=1)))

    tones = np.array([tone(frequency, amplitude, cycles) for frequency in frequencies])
    count = len(frequencies) + 1
    stacked_reference = np.repeat(reference, count, axis=0)
    stacked_reference += np.tile(np.vstack([np.zeros(cycles), tones]), (seeds, 1))
    stacked_oscillator = np.repeat(oscillator, count, axis=0)

    results = []
    for pattern in patterns:
        trial = Loop(**{**loop.__dict__, "latencies": pattern})
        output, _ = simulate_batch(trial, cycles, stacked_oscillator, stacked_reference, keep_seen=False)
        output = np.ascontiguousarray(output[:, WARMUP:])
        base = output[0::count]
        gains = np.array([np.mean(transfer_gain(output[1 + index::count], base, tones[index, WARMUP:], frequency))
                          for index, frequency in enumerate(frequencies)])
        results.append((peaking_db(frequencies, gains), pattern, gains))
    worst = max(results, key=lambda result: result[0])
    return worst[0], worst[1], frequencies, worst[2], amplitude, results
