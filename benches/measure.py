"""Waveform measurements shared by the benches and the loop script."""

import numpy as np


class MeasureError(ValueError):
    """A measurement that found nothing to measure, or read a garbled input."""


# READING

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as arrays: 't' and one per name, in the order written."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")

    # wrdata writes a time column before every vector
    time = data[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise MeasureError(f"{path}: time does not increase")
    columns = {"t": time}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


# EDGES

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated, rising or falling."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise MeasureError("waveform is empty, unequal in length, or not finite")

    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) * (t[index + 1] - t[index]) / (v1 - v0)


def _window(edges, start, stop, least):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least:
        raise MeasureError(f"{inside.size} edges between {start:g} and {stop:g} s, {least} needed")
    return inside


def frequency(t, v, level, start, stop):
    """Mean frequency over whole periods between the first and last rising crossings in the window."""
    edges = _window(crossings(t, v, level, "rise"), start, stop, 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level, start, stop):
    """High time over period in percent, averaged over whole periods in the window."""
    rises = _window(crossings(t, v, level, "rise"), start, stop, 2)
    falls = crossings(t, v, level, "fall")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasureError(f"{fall.size} falling edges in the period from {first:g} s")
        high.append((fall[0] - first) / (second - first))
    return 100.0 * float(np.mean(high))


def phase_errors(ref_edges, fb_edges):
    """fb edge minus the nearest ref edge, one value per ref edge that has an fb edge within half a period.

    Positive means the feedback is late, so the oscillator must speed up.
    """
    ref_edges = np.asarray(ref_edges, float)
    fb_edges = np.asarray(fb_edges, float)
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise MeasureError("too few edges for a phase error")
    half = 0.5 * float(np.median(np.diff(ref_edges)))

    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < half:
            errors.append(nearest - edge)
    if not errors:
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return np.array(errors)


def peak_to_peak(values):
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("peak to peak needs two or more finite values")
    return float(values.max() - values.min())


# POWER

def average_power(t, current, vdd, start, stop):
    """Mean of vdd times the current drawn from the supply over the window, in W.

    ngspice gives a source's current flowing into its positive node, so the drawn current is its negative.
    """
    t = np.asarray(t, float)
    current = np.asarray(current, float)
    if stop <= start or t[0] > start or t[-1] < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the power window")
    drawn = -current[inside]
    times = t[inside]
    energy = np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(times))
    return vdd * energy / (times[-1] - times[0])


# LOOP RESPONSE

def phase_errors_at(ref_edges, fb_edges):
    """Reference edge times and the phase error at each, as phase_errors gives it."""
    ref_edges = np.asarray(ref_edges, float)
    fb_edges = np.asarray(fb_edges, float)
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise MeasureError("too few edges for a phase error")
    half = 0.5 * float(np.median(np.diff(ref_edges)))

    nearest = fb_edges[np.argmin(np.abs(fb_edges[None, :] - ref_edges[:, None]), axis=1)]
    keep = np.abs(nearest - ref_edges) < half
    if not np.any(keep):
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return ref_edges[keep], (nearest - ref_edges)[keep]


def settling_time(times, values, start, band, final):
    """Time from start to the first sample after which every value stays within final +- band.

    The response must leave the band after start and be back inside it at the last sample.
    """
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    if times.shape != values.shape or not np.all(np.isfinite(values)) or band <= 0:
        raise MeasureError("settling needs equal, finite samples and a positive band")
    after = times >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"fewer than two samples after {start:g} s")
    times, values = times[after], values[after]

    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        raise MeasureError("the response never left the band, so there is no settling to measure")
    if outside[-1] == values.size - 1:
        raise MeasureError("the response is still outside the band at the last sample")
    return float(times[outside[-1] + 1] - start)


def merged_crossings(t, columns, level, within):
    """Crossings of level, either way, on any of the columns, with those closer than within merged."""
    if len(columns) == 0:
        raise MeasureError("no waveforms to search for crossings")
    edges = np.sort(np.concatenate([crossings(t, v, level, edge)
                                    for v in columns for edge in ("rise", "fall")]))
    if edges.size == 0:
        return edges
    first = np.concatenate(([True], np.diff(edges) > within))
    return edges[first]


def latencies(fb_edges, toggle_edges, change_times):
    """Delay from the feedback edge behind each code change to that change.

    A change is traced to the last decision toggle before it, and the toggle to the last
    feedback edge before the toggle.
    """
    fb_edges = np.sort(np.asarray(fb_edges, float))
    toggle_edges = np.sort(np.asarray(toggle_edges, float))
    change_times = np.asarray(change_times, float)
    if change_times.size == 0:
        raise MeasureError("no code change to trace")

    delays = []
    for change in change_times:
        toggles = toggle_edges[toggle_edges < change]
        if toggles.size == 0:
            raise MeasureError(f"no decision toggle before the change at {change:g} s")
        fbs = fb_edges[fb_edges < toggles[-1]]
        if fbs.size == 0:
            raise MeasureError(f"no feedback edge before the toggle at {toggles[-1]:g} s")
        delays.append(change - fbs[-1])
    return np.array(delays)


def samples_after(times, values, start, count, what):
    """The first count samples at or after start, as arrays of times and values."""
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    if times.shape != values.shape or not np.all(np.isfinite(values)) or count < 2:
        raise MeasureError(f"{what} needs equal, finite samples and two or more of them")
    after = np.nonzero(times >= start)[0][:count]
    if after.size < count:
        raise MeasureError(f"{after.size} samples after {start:g} s, {count} needed")
    return times[after], values[after]


def slope(times, values, start, count):
    """Least-squares slope of the first count values at or after start, per unit of time."""
    return float(np.polyfit(*samples_after(times, values, start, count, "a slope"), 1)[0])


# CLOSED-LOOP GATE

def cycle_counts(clock_rises, fb_rises):
    """Clock rising edges inside each feedback period, from one fb rise to the next."""
    clock_rises = np.sort(np.asarray(clock_rises, float))
    fb_rises = np.sort(np.asarray(fb_rises, float))
    if fb_rises.size < 2 or clock_rises.size < 2:
        raise MeasureError("too few edges to count feedback periods")
    return np.diff(np.searchsorted(clock_rises, fb_rises))


def code_steps(t, codes, changes, settle=0.5e-9):
    """Signed change of the code across each change time, read settle before and after."""
    t = np.asarray(t, float)
    codes = np.asarray(codes)
    changes = np.asarray(changes, float)
    if t.shape != codes.shape or t.size < 2:
        raise MeasureError("codes and times differ in length")
    if np.any(changes - settle < t[0]) or np.any(changes + settle > t[-1]):
        raise MeasureError("a code change lies too close to the end of the run")
    after = codes[np.searchsorted(t, changes + settle)].astype(int)
    before = codes[np.searchsorted(t, changes - settle)].astype(int)
    return after - before


def lock_gate(counts, divide, steps_before, steps_after, errors_after, flip=0.0):
    """Figures of a run started in lock, and the reasons it fails as a loop that tracks.

    Every feedback period must hold divide clock cycles, the filter must move both ways before the
    step, and every move after it must have the sign of the phase error behind it (positive, a
    late feedback edge, calls for a higher code). The error is taken from flip, the detector's
    flip point in the same run, since a loop holds there and its dither crosses mid-rail at the
    pins on either side of it. The moves are those of the filter's held target, which moves at
    every decision, so a filter that stops after the step shows as too little recovered phase
    rather than here.
    """
    counts = np.asarray(counts)
    steps_before = np.asarray(steps_before)
    steps_after = np.asarray(steps_after)
    errors_after = np.asarray(errors_after, float) - flip
    if steps_after.shape != errors_after.shape:
        raise MeasureError("every move after the step needs the phase error behind it")
    if not np.isfinite(flip):
        raise MeasureError("the detector's flip point is not finite")
    figures = {
        "count_errors": int(np.count_nonzero(counts != divide)),
        "moves_up": int(np.count_nonzero(steps_before > 0)),
        "moves_down": int(np.count_nonzero(steps_before < 0)),
        "corrections": int(steps_after.size),
        "sign_errors": int(np.count_nonzero(np.sign(steps_after) != np.sign(errors_after))),
    }
    failures = []
    if counts.size == 0:
        failures.append("no feedback period to count")
    if figures["count_errors"]:
        failures.append(f"{figures['count_errors']} feedback periods without {divide} cycles")
    if not figures["moves_up"] or not figures["moves_down"]:
        failures.append(f"the code moved {figures['moves_up']} times up and {figures['moves_down']} times "
                        "down before the step, so the loop was not tracking")
    if figures["sign_errors"]:
        failures.append(f"{figures['sign_errors']} moves after the step against the phase error")
    return figures, failures


def recovered_phase(times, errors, start, count):
    """Phase error taken back towards zero over count samples from start, along a fitted line."""
    times, errors = samples_after(times, errors, start, count, "a recovery")
    slope, intercept = np.polyfit(times, errors, 1)
    first = slope * times[0] + intercept
    last = slope * times[-1] + intercept
    if first == 0:
        raise MeasureError("the error starts at zero, so nothing is recovered")
    return float((first - last) * np.sign(first))


def agreement(model, reference):
    """Difference of model from reference in percent of reference."""
    if not np.isfinite(model) or not np.isfinite(reference) or reference <= 0:
        raise MeasureError(f"cannot compare {model:g} against a reference of {reference:g}")
    return float(abs(model - reference) / reference * 100)


def flip_point(errors, late):
    """Phase error at which the detector's decisions turn from early to late.

    The midpoint between neighbouring errors that misjudges the fewest decisions, the middle one
    where several do equally well.
    """
    errors = np.asarray(errors, float)
    late = np.asarray(late, bool)
    if errors.shape != late.shape or not np.all(np.isfinite(errors)):
        raise MeasureError("decisions and errors differ in length or are not finite")
    if late.all() or not late.any():
        raise MeasureError("the decisions never change, so there is no flip point")
    order = np.sort(errors)
    candidates = np.concatenate(([order[0] - 1e-15], 0.5 * (order[:-1] + order[1:]), [order[-1] + 1e-15]))
    wrong = np.array([np.count_nonzero((errors > c) != late) for c in candidates])
    best = np.nonzero(wrong == wrong.min())[0]
    return float(candidates[best[best.size // 2]])


# DIVIDER TIMING

def launch_delays(clock_rises, edges):
    """Delay of each edge from the last clock rise before it, and that rise's index."""
    clock_rises = np.sort(np.asarray(clock_rises, float))
    edges = np.asarray(edges, float)
    if edges.size == 0:
        raise MeasureError("no edge to time")
    index = np.searchsorted(clock_rises, edges) - 1
    if np.any(index < 0):
        raise MeasureError("an edge comes before the first clock rise")
    return edges - clock_rises[index], index


def launch_phase(clock_rises, fb_rises, dsp_rises, cycle=8):
    """Clock rises from the one that launches each fb edge to the one that launches the next dsp_ck rise.

    The same for every fb edge where N is a multiple of cycle; otherwise the most common value.
    """
    _, fb_index = launch_delays(clock_rises, fb_rises)
    _, dsp_index = launch_delays(clock_rises, dsp_rises)
    following = np.searchsorted(dsp_index, fb_index)
    keep = following < dsp_index.size
    if not np.any(keep):
        raise MeasureError("no filter clock rise after a feedback edge")
    phases = (dsp_index[following[keep]] - fb_index[keep]) % cycle
    values, counts = np.unique(phases, return_counts=True)
    return int(values[np.argmax(counts)]), phases


def edge_time(t, v, vdd, edge="rise"):
    """Median 20-80 % time of the edges of v."""
    low = crossings(t, v, 0.2 * vdd, edge)
    high = crossings(t, v, 0.8 * vdd, edge)
    first, second = (low, high) if edge == "rise" else (high, low)
    times = []
    for start in first:
        later = second[second > start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise MeasureError(f"no complete {edge} edge")
    return float(np.median(times))


# CODE-STEP RESPONSE

def fit_lag(rises, step, stop, f_before, f_after, skip=3e-9, group=8):
    """First-order lag of the frequency after a code step, from the oscillator's rising edges.

    The frequency is taken over windows of group periods from step to stop and fitted as
    f_end + share (f_before - f_end) exp(-(t - step) / tau), where f_end is fitted too and
    f_after only says which way the step went.
    Windows are whole filter-clock cycles, so div8's load pattern drops out. The time constant is
    sought from 1 to 50 ns, since a slower one is a drift within the span. Periods that start
    within skip of the step are left out: the drivers and the ring itself take two or three
    periods to follow a code. A lag faster than skip is over before the first window and cannot
    be told from the drivers' own delay, so the search starts at skip. Gives share, tau and the
    rms residual.
    """
    rises = np.sort(np.asarray(rises, float))
    if f_after == f_before:
        raise MeasureError("the code step does not move the frequency")
    inside = rises[(rises >= step + skip) & (rises <= stop)]
    windows = (inside.size - 1) // group
    if windows < 4:
        raise MeasureError(f"{windows} windows of {group} periods after the code step, 4 needed")
    bounds = inside[: windows * group + 1: group]
    middle = 0.5 * (bounds[:-1] + bounds[1:]) - step
    excess = group / np.diff(bounds) - f_after

    # Below skip, the windows leave the share unbounded: a fit at 1 ns took 94 times the step.
    best = None
    taus = np.geomspace(1e-9, 50e-9, 300)
    for tau in taus[taus >= skip]:
        basis = np.column_stack([np.ones_like(middle), np.exp(-middle / tau)])
        (offset, amplitude), *_ = np.linalg.lstsq(basis, excess, rcond=None)
        residual = float(np.sqrt(np.mean((excess - basis @ [offset, amplitude]) ** 2)))
        if best is None or residual < best[2]:
            best = (float(amplitude / (f_before - f_after - offset)), tau, residual)
    share, tau, residual = best
    if not -1 < share < 1:
        raise MeasureError(f"a lagged share of {share:.2f} of the step is outside -1 to 1")
    return share, tau, residual


# OSCILLATOR BENCHES

def read_table(path, names, rows=None):
    """Vectors that a deck wrote with wrdata outside a transient, one row per point.

    The first vector named is the table's scale, and every value must be finite.
    """
    columns = read_wrdata(path, names)
    if rows is not None and columns["t"].size != rows:
        raise MeasureError(f"{path}: {columns['t'].size} rows, {rows} expected")
    for name in names:
        if not np.all(np.isfinite(columns[name])):
            raise MeasureError(f"{path}: {name} is not finite")
    return columns


def current_gain(frequencies, currents):
    """Least-squares slope of frequency against the current into vr over neighbouring codes."""
    frequencies = np.asarray(frequencies, float)
    currents = np.asarray(currents, float)
    if frequencies.shape != currents.shape or frequencies.size < 2:
        raise MeasureError("a gain needs two or more codes with a frequency and a current each")
    if np.ptp(currents) <= 0:
        raise MeasureError("the codes of a gain carry the same current")
    gain = float(np.polyfit(currents, frequencies, 1)[0])
    if not gain > 0:
        raise MeasureError(f"frequency falls as the current into vr rises (gain {gain:g})")
    return gain


def fine_steps(fine_currents, gain):
    """Frequency step of every fine code to the next, from the fine array's current into vr."""
    fine_currents = np.asarray(fine_currents, float)
    if fine_currents.size != 64 or not np.all(np.isfinite(fine_currents)):
        raise MeasureError(f"{fine_currents.size} fine currents, 64 expected")
    return gain * np.diff(fine_currents)


def step_extremes(steps):
    """Largest and least step, and the code each starts from."""
    steps = np.asarray(steps, float)
    if steps.size < 1 or not np.all(np.isfinite(steps)):
        raise MeasureError("no finite steps to pick from")
    largest = int(np.argmax(steps))
    least = int(np.argmin(steps))
    return float(steps[largest]), largest, float(steps[least]), least


def span_ratios(coarse_top, coarse_next, fine_top, fine_next):
    """Fine range over coarse step of each band, from the arrays' currents into vr at DC.

    Each band c has a point at (c, 63), the top, and one at (c + 1, 0), the next band's bottom.
    """
    arrays = [np.asarray(values, float) for values in (coarse_top, coarse_next, fine_top, fine_next)]
    if any(values.shape != arrays[0].shape for values in arrays) or arrays[0].size < 1:
        raise MeasureError("span ratios need four currents for every band")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise MeasureError("a band current is not finite")
    coarse_top, coarse_next, fine_top, fine_next = arrays
    coarse_step = coarse_next - coarse_top
    if np.any(coarse_step <= 0):
        raise MeasureError("a coarse step does not raise the current into vr")
    return (fine_top - fine_next) / coarse_step


def bands_counted(first_code, low_estimates, high_estimates, low=600.0, high=900.0, last_code=254):
    """Bands that meet low to high MHz, with one band of margin each side of the estimate.

    low_estimates and high_estimates are each band's frequency at fine 0 and fine 63. A band that
    meets the range at either end of those measured fails unless it is the first or last code.
    """
    low_estimates = np.asarray(low_estimates, float)
    high_estimates = np.asarray(high_estimates, float)
    if low_estimates.shape != high_estimates.shape or low_estimates.size < 1:
        raise MeasureError("band estimates need a low and a high frequency for every band")
    meets = (high_estimates >= low) & (low_estimates <= high)
    if not np.any(meets):
        raise MeasureError(f"no band measured meets {low:g} to {high:g} MHz")
    if (meets[0] and first_code > 0) or (meets[-1] and first_code + meets.size - 1 < last_code):
        raise MeasureError(f"the bands measured do not cover {low:g} to {high:g} MHz")
    counted = meets.copy()
    counted[1:] |= meets[:-1]
    counted[:-1] |= meets[1:]
    return counted


def least_span(ratios, counted):
    """Least fine span over the counted bands, and the index of its band."""
    ratios = np.asarray(ratios, float)
    counted = np.asarray(counted, bool)
    if ratios.shape != counted.shape or not np.any(counted) or not np.all(np.isfinite(ratios)):
        raise MeasureError("no counted band with a finite span")
    index = np.nonzero(counted)[0]
    worst = int(index[np.argmin(ratios[index])])
    return float(ratios[worst]), worst


def transient_span(band_mhz, top_mhz, next_mhz):
    """Fine range over coarse step from frequencies at (c, 0), (c, 63) and (c + 1, 0)."""
    coarse_step = next_mhz - band_mhz
    if not coarse_step > 0:
        raise MeasureError(f"the next band is not faster ({band_mhz:g} then {next_mhz:g} MHz)")
    return (top_mhz - band_mhz) / coarse_step


def carry_steps(codes, currents):
    """Unit current Ic and the 63/64 and 127/128 steps in Ic, from the coarse array's current.

    Ic is the mean unit of the same array, (I(255) - I(0)) / 255, so process and bias cancel.
    """
    codes = [int(round(code)) for code in np.asarray(codes, float)]
    currents = np.asarray(currents, float)
    if len(codes) != currents.size or not np.all(np.isfinite(currents)):
        raise MeasureError("carry steps need one finite current per code")
    table = dict(zip(codes, currents))
    missing = {0, 63, 64, 127, 128, 255} - set(table)
    if missing or len(table) != len(codes):
        raise MeasureError(f"carry codes missing or repeated: {sorted(missing)}")
    unit = (table[255] - table[0]) / 255
    if not unit > 0:
        raise MeasureError("the coarse array's current does not rise from code 0 to 255")
    return unit, (table[64] - table[63]) / unit, (table[128] - table[127]) / unit


def crossing_near(t, v, level, start, within):
    """The one time v crosses level, either way, between start and start + within."""
    times = np.concatenate([crossings(t, v, level, edge) for edge in ("rise", "fall")])
    times = times[(times > start) & (times <= start + within)]
    if times.size != 1:
        raise MeasureError(f"{times.size} crossings of {level:g} V within {within:g} s of {start:g} s, one expected")
    return float(times[0])


def _edge_line(index, rises, start, stop, origin, least):
    inside = (rises >= start) & (rises <= stop)
    if np.count_nonzero(inside) < least:
        raise MeasureError(f"{np.count_nonzero(inside)} edges between {start:g} and {stop:g} s, {least} needed")
    period, offset = np.polyfit(index[inside], rises[inside] - origin, 1)
    residual = rises[inside] - origin - (offset + period * index[inside])
    return period, offset, float(np.sqrt(np.mean(residual ** 2)))


def phase_hit(rises, change, before, settled, peak_span, least=8):
    """Time error of a clock's rising edges after a code change, against the ideal response.

    The ideal edges keep the phase fitted over the window before (start, stop) up to change, and
    from there advance at the period fitted over the window settled (start, stop), so only the
    phase that the change itself adds or loses is left. An error is positive where the edge comes
    late. Gives the error of largest magnitude within peak_span after the change (peak), the mean
    error over the settled window (settled), the error of largest magnitude up to the end of that
    window (worst), both frequencies and the rms residual of the fit before the change.
    """
    rises = np.sort(np.asarray(rises, float))
    if not np.all(np.isfinite(rises)) or not all(np.isfinite([change, *before, *settled, peak_span])):
        raise MeasureError("edges and windows of a phase hit must be finite")
    if not before[0] < before[1] <= change < settled[0] < settled[1] or peak_span <= 0:
        raise MeasureError("the windows must run before, change, settled, in that order")

    # edges are numbered by position, so a lost or extra edge must fail
    used = (rises >= before[0]) & (rises <= settled[1])
    if np.count_nonzero(used) < 2 * least:
        raise MeasureError(f"{np.count_nonzero(used)} edges from {before[0]:g} to {settled[1]:g} s")
    periods = np.diff(rises[used])
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.25):
        raise MeasureError("a period differs from the median by over 25 %, an edge is missing or extra")
    index = np.arange(rises.size, dtype=float)

    period_before, offset_before, residual = _edge_line(index, rises, *before, change, least)
    period_after, _, _ = _edge_line(index, rises, *settled, change, least)
    phase = -offset_before / period_before

    after = (rises > change) & (rises <= settled[1])
    errors = rises[after] - change - (index[after] - phase) * period_after
    times = rises[after]
    early = errors[times <= change + peak_span]
    if early.size == 0:
        raise MeasureError(f"no edge within {peak_span:g} s of the change")
    return {"peak": float(early[np.argmax(np.abs(early))]),
            "settled": float(np.mean(errors[times >= settled[0]])),
            "worst": float(errors[np.argmax(np.abs(errors))]),
            "f_before": 1.0 / period_before, "f_after": 1.0 / period_after, "residual": residual}


# DETECTOR AND DIVIDER BENCHES

def value_at(t, v, when):
    """v linearly interpolated at the time when, which must lie inside the run."""
    t = np.asarray(t, float)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(when, t, v))


def _first_after(edges, when, before=np.inf):
    later = edges[(edges > when) & (edges < before)]
    return float(later[0]) if later.size else None


def _level(columns):
    vdd = np.asarray(columns["vdd"], float)
    if not np.all(np.isfinite(vdd)) or vdd.min() < 0.5 * vdd.max() or vdd.max() <= 0:
        raise MeasureError("the supply column is missing, garbled or not steady")
    return float(np.median(vdd))


def detector_offset(runs, read_after=0.5e-9):
    """Offset of the detector from the runs of a bisection, each with one fb edge.

    Each run is a dict of arrays t, vdd, fb, ref and q. The skew is the ref crossing less the fb
    crossing at mid-rail, and q read read_after past fb tells the decision (high means ref was
    early). The flip lies between the latest early skew and the earliest late one, and the
    offset is their midpoint, positive when ref may be late. Returns None for the offset when
    every run decided the same way, since the flip is then outside the bracket.
    """
    if len(runs) < 2:
        raise MeasureError(f"{len(runs)} search runs, two or more needed")

    early, late, settle = [], [], []
    for run in runs:
        vdd = _level(run)
        half = 0.5 * vdd
        t = run["t"]
        fb_edges = crossings(t, run["fb"], half, "rise")
        ref_edges = crossings(t, run["ref"], half, "rise")
        if fb_edges.size != 1 or ref_edges.size != 1:
            raise MeasureError(f"{fb_edges.size} fb and {ref_edges.size} ref edges in a search run, one each expected")
        t_fb = float(fb_edges[0])
        skew = float(ref_edges[0]) - t_fb
        q_before = value_at(t, run["q"], t_fb)
        q_read = value_at(t, run["q"], t_fb + read_after)
        decided_early = q_read > half
        (early if decided_early else late).append(skew)

        # settling of q, where it moved
        if (q_before > half) != decided_early:
            target, edge = (0.9 * vdd, "rise") if decided_early else (0.1 * vdd, "fall")
            settled = _first_after(crossings(t, run["q"], target, edge), t_fb)
            if settled is None:
                raise MeasureError(f"q moved after the fb edge at {t_fb:g} s and never settled")
            settle.append(settled - t_fb)

    result = {"offset": None, "resolution": None, "fb_to_q_flip": max(settle) if settle else None}
    if not early or not late:
        return result
    if max(early) >= min(late):
        raise MeasureError("the decisions do not change sign once along the skew")
    result["offset"] = 0.5 * (max(early) + min(late))
    result["resolution"] = min(late) - max(early)
    return result


def toggle_timing(columns, least_skew=25e-12):
    """Decisions and timing of the toggle t at each fb edge of a run with a known skew.

    columns holds t, vdd, fb, ref, q, toggle, dsp, bb_d and bb_t. For each fb edge, t must move
    once before the next, the falling edge of dsp_ck after it captures q and t, and the logic
    reads bb_d and bb_t at the rising edge of dsp_ck after that. Setup is the time from t to its
    capturing edge and hold the time from the capturing edge before it to t. The first fb edge is
    judged on its decision and setup alone, since div8 starts from an arbitrary state. Margins
    are None where t never moved.
    """
    vdd = _level(columns)
    half = 0.5 * vdd
    t = columns["t"]
    fb_edges = crossings(t, columns["fb"], half, "rise")
    ref_edges = crossings(t, columns["ref"], half, "rise")
    toggles = np.sort(np.concatenate([crossings(t, columns["toggle"], half, edge) for edge in ("rise", "fall")]))
    dsp_falls = crossings(t, columns["dsp"], half, "fall")
    dsp_rises = crossings(t, columns["dsp"], half, "rise")
    if fb_edges.size < 2 or ref_edges.size < 1:
        raise MeasureError(f"{fb_edges.size} fb and {ref_edges.size} ref edges, too few to judge")

    wrong = missed = judged = 0
    setup, hold, fb_to_t, fb_to_q, q_to_t = [], [], [], [], []
    for index, t_fb in enumerate(fb_edges):
        following = fb_edges[index + 1] if index + 1 < fb_edges.size else np.inf
        skew = float(ref_edges[np.argmin(np.abs(ref_edges - t_fb))]) - t_fb
        if abs(skew) < least_skew or abs(skew) > 1e-9:
            raise MeasureError(f"skew {skew * 1e12:.1f} ps at the fb edge at {t_fb:g} s, the bench is not aligned")
        ref_early = skew < 0

        # a toggle that never came is a lost decision
        t_toggle = _first_after(toggles, t_fb, following)
        if t_toggle is None:
            if following == np.inf:
                break
            judged += 1
            missed += 1
            continue
        capture = _first_after(dsp_falls, t_toggle)
        read = _first_after(dsp_rises, capture) if capture is not None else None
        if read is None:
            break
        judged += 1
        wrong += (value_at(t, columns["bb_d"], read) > half) != ref_early

        # margins of t at the flops that capture it
        setup.append(capture - t_toggle)
        fb_to_t.append(t_toggle - t_fb)
        earlier = dsp_falls[dsp_falls < t_toggle]
        if index == 0 or earlier.size == 0:
            continue
        hold.append(t_toggle - float(earlier[-1]))
        toggled = (value_at(t, columns["bb_t"], capture) > half) != (value_at(t, columns["bb_t"], read) > half)
        missed += not toggled

        # q against t, where the decision changed
        target, edge = (0.9 * vdd, "rise") if ref_early else (0.1 * vdd, "fall")
        settled = _first_after(crossings(t, columns["q"], target, edge), t_fb, following)
        if settled is not None:
            fb_to_q.append(settled - t_fb)
            q_to_t.append(t_toggle - settled)

    if judged < 9:
        raise MeasureError(f"{judged} fb edges judged, nine needed to cover the slots of dsp_ck after the first")
    return {"edges": judged, "decisions_wrong": int(wrong), "toggles_missed": int(missed),
            "setup": min(setup) if setup else None, "hold": min(hold) if hold else None,
            "fb_to_t": min(fb_to_t) if fb_to_t else None,
            "fb_to_q": max(fb_to_q) if fb_to_q else None, "q_to_t": min(q_to_t) if q_to_t else None}


def divided_clock(columns, modulus, least=5):
    """Periods of a divided clock counted in input clock cycles, and its duty.

    columns holds t, vdd, ck and out. The first rising edge of out is dropped, since the divider
    starts from an arbitrary state, and each later period is the number of rising edges of ck
    after one rising edge of out up to the next.
    """
    half = 0.5 * _level(columns)
    t = columns["t"]
    ck_rises = crossings(t, columns["ck"], half, "rise")
    out_rises = crossings(t, columns["out"], half, "rise")[1:]
    out_falls = crossings(t, columns["out"], half, "fall")
    if out_rises.size < least + 1:
        raise MeasureError(f"{max(out_rises.size - 1, 0)} whole periods of the divided clock, {least} needed")

    cycles, duty = [], []
    for start, stop in zip(out_rises[:-1], out_rises[1:]):
        cycles.append(int(np.count_nonzero((ck_rises > start) & (ck_rises <= stop))))
        fall = out_falls[(out_falls > start) & (out_falls < stop)]
        if fall.size == 1:
            duty.append(100.0 * (fall[0] - start) / (stop - start))
    cycles = np.array(cycles)
    return {"periods": int(cycles.size), "count_errors": int(np.count_nonzero(cycles != modulus)),
            "cycles": cycles, "duty_min": min(duty) if duty else None, "duty_max": max(duty) if duty else None}


def restart_cycles(columns, clock_to_q=None):
    """Input clock cycles from the release of align to the edge that launches the first fb edge.

    columns holds t, vdd, ck, align and fb. Cycle 0 is the first rising edge of ck after align
    falls. Without clock_to_q the launching edge is the last one before the fb edge, which holds
    only where the clock-to-q is shorter than a period, and the clock-to-q found is returned for
    the runs at higher frequencies. Also returns the fb periods in ck cycles.
    """
    half = 0.5 * _level(columns)
    t = columns["t"]
    ck_rises = crossings(t, columns["ck"], half, "rise")
    released = crossings(t, columns["align"], half, "fall")
    if released.size != 1:
        raise MeasureError(f"align fell {released.size} times, once expected")
    ck_after = ck_rises[ck_rises > released[0]]
    fb_rises = crossings(t, columns["fb"], half, "rise")
    fb_rises = fb_rises[fb_rises > released[0]]
    if ck_after.size < 4 or fb_rises.size < 2:
        raise MeasureError(f"{ck_after.size} ck and {fb_rises.size} fb edges after align fell, too few")

    period = float(np.median(np.diff(ck_after)))
    elapsed = fb_rises[0] - ck_after[0]
    if clock_to_q is None:
        cycles = int(np.floor(elapsed / period))
        clock_to_q = float(elapsed - cycles * period)
    else:
        cycles = int(np.floor((elapsed - clock_to_q) / period + 0.5))
    counts = [int(np.count_nonzero((ck_rises > start) & (ck_rises <= stop)))
              for start, stop in zip(fb_rises[:-1], fb_rises[1:])]
    return {"cycles": cycles, "clock_to_q": clock_to_q, "periods": counts}



# MODEL PIN

def ideal_code(mean_code, error_start, error_stop, span, step_fraction):
    """Fractional code at which the oscillator runs at N times the reference, from a tracking span.

    Over span the phase error (fb minus ref) moves by span times step_fraction (the fine step over
    the frequency) times the ideal code less the mean code, so a loop that has not yet settled
    still gives it.
    """
    if span <= 0 or step_fraction <= 0 or not np.all(np.isfinite([mean_code, error_start, error_stop])):
        raise MeasureError("an ideal code needs a positive span and step and finite readings")
    return float(mean_code + (error_stop - error_start) / (span * step_fraction))
