#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import multiprocessing
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
from loop import COARSE_BITS, FINE_BITS, FINE_MID, REF_FREQUENCY, MeasureError, SimulationError  # noqa: E402

DIVIDES = (12, 16, 18)
JITTER_DIVIDE = 16
LATENCY_DIVIDE = 12
LAG_DIVIDE = 16
LATENCY_CYCLES = 6
LATENCY_FIRST_EDGE = 10e-9
WORKERS = 3                     # runs at once, ngspice and budget.py alike

# IMPULSE SENSITIVITY RUN
SETTLE_TIME = 30e-9
KICKS = 24
KICK_SPACING = 8                # DCO periods from one kick to the next
KICK_RECOVERY = 3               # periods after a kick left out of the edge fit
KICK_CHARGE = 10e-15            # about 1 % of the charge a ring node swings
KICK_WIDTH = 20e-12
PATTERN_PERIODS = 8             # div8's load on ck_dco repeats after this many periods
STEPS_PER_PERIOD = 50             # checked against 100 in Run time of the model bench

# DEVICE NOISE
BIAS_POINTS = 16
NOISE_SWEEP = "dec 10 100 1e9"
WHITE_FROM = 300e6              # the noise above this is taken as white

FOLLOW_DB = 1.0                 # gain at the lowest tone, from unity, for peaking to be judged

# COLD START CASES: label, N, reference phase, oscillator offset, noise seed
COLD_CASES = (("N = 16, reference phase 0", 16, 0.0, 0.0, 1),
              ("N = 16, reference phase 10 ns, oscillator +3 MHz", 16, 10e-9, 3e6, 2),
              ("N = 12, reference phase 5 ns, oscillator -3 MHz", 12, 5e-9, -3e6, 3))
COLD_LOGIC = {"MODE": 0, "FROZEN_CYCLES": 0, "BAND_OVERRIDE": 0, "BIAS_PRESET": 0, "BIAS_WAIT": 75,
              "KP_ACQ_LOG2": 5, "KI_ACQ_SHIFT": 0, "KP_LOG2": 0, "KI_SHIFT": 7}
COLD_FIRST_EDGE = 5e-9
COLD_STOP = 30e-6

# CARRY STEPS FOR THE DRIFT RAMP
# Typed in from a recorded run of the carry bench (osc_carry, 20 mismatch samples a corner, as the
# Oscillator design note gives them under Carries): mean and sigma of each step, in Ic.
CARRY_RUN = "osc_carry, 20 mismatch samples"
CARRY_STEPS = {"tt": {"63/64": (0.951, 0.040), "127/128": (0.922, 0.092)},
               "ss": {"63/64": (0.962, 0.037), "127/128": (0.933, 0.084)},
               "ff": {"63/64": (0.942, 0.043), "127/128": (0.911, 0.098)}}
RATIO_RESET = 32.0              # R_c of the logic at reset, fine codes
DRIFT_RATE = 1 / 1024           # ideal fine code per reference cycle
DRIFT_START_MARGIN = 24         # codes of ramp beyond the two steps


@dataclass
class Band:
    divide: int
    fit: loop.Fit
    coarse: int
    fine: int

    @property
    def target(self):
        return self.divide * REF_FREQUENCY

    @property
    def ideal_code(self):
        return FINE_MID + (self.target - self.fit.f_mid) / self.fit.k_f


def gain_text(band):
    """The final gear's gains on a band, as the logic decodes them from its coarse code in auto mode."""
    kp, ki = budget.final_gains(band.coarse)
    return f"coarse {band.coarse}, Kp {kp * 8:g}/8 code, Ki {ki * 1024:g}/1024 code"


# OSCILLATOR ON TRANSISTORS

def fit_bands(corner, log):
    """osc.va fits at the codes that give N = 12, 16 and 18, and the coarse sweep, from two or three runs.

    As in the loop bench, the step from fine 0 to 63 gives the lag of the frequency, which every
    band then takes, and the codes either side of each preset give its fine step.
    """
    sweep = [(coarse, FINE_MID) for coarse in loop.COARSE_SWEEP]
    swept = loop.oscillator_frequencies(corner, "osc_sweep", sweep)
    log("oscillator sweep at fine 32: " + ", ".join(f"coarse {c} {f / 1e6:.1f} MHz" for (c, _), f in zip(sweep, swept)))
    if not np.all(np.diff(swept) > 0):
        raise MeasureError("the oscillator is not monotonic in the coarse code")
    # a quadratic through the sweep starts each band closer than a straight line would
    curve = np.polyfit(swept, np.array(loop.COARSE_SWEEP, float), 2)
    coarse = {}
    for divide in DIVIDES:
        target = divide * REF_FREQUENCY
        if not swept[0] < target < swept[-1]:
            raise MeasureError(f"{target / 1e6:.0f} MHz is outside the swept {swept[0] / 1e6:.0f} to {swept[-1] / 1e6:.0f} MHz")
        coarse[divide] = int(round(np.polyval(curve, target)))

    # Only the N = 16 band holds fine 0 and 63 long enough for the lag fit; the others take the
    # loop bench's short hold, which keeps this run within a few minutes.
    bands = {}
    low, high = loop.FINE_POINTS
    for attempt in range(3):
        todo = [divide for divide in DIVIDES if divide not in bands]
        if not todo:
            break
        codes, holds = [], []
        for divide in todo:
            coarse[divide] = min(max(coarse[divide], 1), 254)
            codes += [(coarse[divide] + 1, FINE_MID), (coarse[divide], low), (coarse[divide], high)]
            holds += [loop.CODE_HOLD, *(loop.STEP_HOLDS if divide == LAG_DIVIDE else (loop.CODE_HOLD,) * 2)]
        frequencies, wave, starts = loop.oscillator_run(corner, f"osc_bands{attempt}", codes, holds)
        rises = measure.crossings(wave["t"], wave["v(ck_dco)"], corner.vdd / 2, "rise")
        for index, divide in enumerate(todo):
            above, bottom, top = frequencies[3 * index:3 * index + 3]
            k_f = (top - bottom) / (high - low)
            f_mid = bottom + k_f * (FINE_MID - low)
            fit = loop.Fit(coarse[divide], float(f_mid), float(above - f_mid), float(k_f), 0.0,
                           list(zip(codes[3 * index:3 * index + 3], (above, bottom, top))))
            if fit.k_c <= 0 or fit.k_f <= 0:
                raise MeasureError(f"N = {divide}: coarse step {fit.k_c / 1e6:.3f} MHz or fine step "
                                   f"{fit.k_f / 1e6:.4f} MHz is not positive")
            fine = fit.fine_for(divide * REF_FREQUENCY)
            if loop.FINE_LIMITS[0] <= fine <= loop.FINE_LIMITS[1]:
                bands[divide] = Band(divide, fit, coarse[divide], fine)
                if divide == LAG_DIVIDE:
                    step = starts[3 * index + 2]
                    lag = loop.step_lag(rises, step, bottom, top, log)
                log(f"band for N = {divide}: osc.va fitted at ({coarse[divide]}, {FINE_MID}) {f_mid / 1e6:.3f} MHz, "
                    f"coarse step {fit.k_c / 1e6:.3f} MHz, fine step {k_f / 1e6:.4f} MHz, preset fine {fine}")
            else:
                shift = int(round((divide * REF_FREQUENCY - f_mid) / fit.k_c))
                coarse[divide] += shift if shift else (1 if fine > FINE_MID else -1)
    missing = [divide for divide in DIVIDES if divide not in bands]
    if missing:
        raise MeasureError(f"no coarse code puts N = {missing} inside fine {loop.FINE_LIMITS}")
    if LAG_DIVIDE not in bands:
        raise MeasureError(f"the N = {LAG_DIVIDE} band gave no lag")
    for band in bands.values():
        band.fit.lag_share, band.fit.lag_tau = lag
    log(f"fine 0 to 63 at N = {LAG_DIVIDE}: {(1 - lag[0]) * 100:.0f} % at once, the rest with a time constant "
        f"of {lag[1] * 1e9:.1f} ns")

    # fine step around each preset, as the loop bench takes it
    order = sorted(bands)
    steps = loop.local_steps(corner, "osc_local", [(bands[divide].coarse, bands[divide].fine) for divide in order])
    for divide, (k_local, f_local) in zip(order, steps):
        band = bands[divide]
        log(f"band for N = {divide}: fine step around fine {band.fine} {k_local / 1e6:.4f} MHz, "
            f"{(k_local / band.fit.k_f - 1) * 100:+.1f} % against the step from fine 0 to 63")
        band.fit.localize(band.fine, k_local, f_local)
    return bands, swept


def code_sources(corner, steps):
    """PWL drives for the code pins, given as [(time, (coarse, fine))] from the all-zero state."""
    edge = 50e-12
    lines = []
    levels = [(time, loop.code_levels(*code)) for time, code in steps]
    for bit, pin in enumerate(COARSE_BITS + FINE_BITS):
        points, level = [(0, 0)], 0
        for time, code in levels:
            if code[bit] != level:
                points += [(time, level * corner.vdd), (time + edge, code[bit] * corner.vdd)]
                level = code[bit]
        lines.append(f"vdrive_{pin} drive_{pin} 0 {loop.pwl(points)}")
    lines.append(f"vdrive_en drive_en 0 {corner.vdd}")
    return lines


@dataclass
class KickRun:
    phases: np.ndarray              # kick times in cycles after a rising edge of ck_dco
    sensitivity: np.ndarray         # rad/C
    bias: np.ndarray                # rows of (phase, v(n3), v(n1), v(vr)) over one quiet cycle
    vr: float
    residual: float


def kick_run(corner, band, log):
    """Charge kicks on one ring node in one transient at the N = 16 codes."""
    period = 1 / band.fit.frequency(band.coarse, band.fine)
    kicks = np.array([SETTLE_TIME + (KICK_SPACING * k + (k + 0.5) / KICKS) * period for k in range(KICKS)])
    stop = kicks[-1] + KICK_SPACING * period

    # a triangle of current into n1 for each kick
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = [(0, 0)]
    for kick in kicks:
        points += [(kick - KICK_WIDTH / 2, 0), (kick, peak), (kick + KICK_WIDTH / 2, 0)]
    vectors = ["v(ck_dco)", "v(xring.n1)", "v(xring.n3)", "v(vr)"] + edge_vectors((OUT_BUF,))[1:]
    text = "\n".join([
        loop.deck_head(corner, f"impulse sensitivity and code-step lag at {corner.name}"),
        "", "* CODES", *code_sources(corner, [(0.2e-9, (band.coarse, band.fine))]),
        "", loop.oscillator_core(),
        "", "* KICKS", f"ikick 0 xring.n1 {loop.pwl(points)}",
        loop.control(corner, stop, period / STEPS_PER_PERIOD, vectors, corner.folder / "kicks.dat"),
    ])
    loop.run_deck(corner, "kicks", text)
    wave = loop.read_single(corner.folder / "kicks.dat", stop)
    edges = measure.crossings(wave["t"], wave["v(ck_dco)"], corner.vdd / 2, "rise")

    phases, shifts, measured_period, residual = kick_shifts(edges, kicks, period, stop)
    sensitivity = -2 * math.pi * shifts / measured_period / KICK_CHARGE
    log(f"impulse sensitivity: {KICKS} kicks of {KICK_CHARGE * 1e15:.0f} fC on n1, edge fit residual "
        f"{residual * 1e15:.1f} fs, phase shift {shifts.min() * 1e12:+.3f} to {shifts.max() * 1e12:+.3f} ps")

    # BIAS POINTS OVER ONE QUIET CYCLE before the first kick
    quiet = edges[edges < kicks[0] - period]
    first, second = quiet[-2], quiet[-1]
    grid = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    times = first + grid * (second - first)
    bias = np.column_stack([grid] + [np.interp(times, wave["t"], wave[name])
                                     for name in ("v(xring.n3)", "v(xring.n1)", "v(vr)")])
    window = (wave["t"] > quiet[-9]) & (wave["t"] < second)
    vr = float(np.mean(wave["v(vr)"][window]))

    return KickRun(phases, sensitivity, bias, vr, residual)


def kick_shifts(edges, kicks, period, stop):
    """Phase of each kick in the cycle and the edge shift it leaves, from rising edges up to stop.

    The edges are fitted with a slow quadratic trend, an offset for each phase of div8's load and
    one step per kick, leaving out the edges within KICK_RECOVERY periods after a kick.
    """
    edges = np.asarray(edges, float)
    kicks = np.asarray(kicks, float)
    start = kicks[0] - 2 * KICK_SPACING * period
    used = edges[(edges > start) & (edges < stop)]
    if used.size < 4 * kicks.size or np.any(np.diff(used) <= 0):
        raise MeasureError(f"{used.size} rising edges around {kicks.size} kicks")
    index = np.arange(used.size)
    after = (used[:, None] > kicks[None, :]).astype(float)
    since = np.array([edge - kicks[kicks < edge].max() if np.any(kicks < edge) else np.inf for edge in used])
    keep = since > KICK_RECOVERY * period
    bounds = np.append(kicks[1:], stop)
    for kick, following in zip(kicks, bounds):
        if np.count_nonzero(keep & (used > kick) & (used < following)) < 2:
            raise MeasureError(f"fewer than two settled edges after the kick at {kick * 1e9:.3f} ns")
    # div8 loads ck_dco in a pattern that repeats every 8 periods, so each phase of it gets an offset
    pattern = (index[:, None] % PATTERN_PERIODS == np.arange(1, PATTERN_PERIODS)[None, :]).astype(float)
    matrix = np.column_stack([np.ones(used.size), index, index ** 2, pattern, after])[keep]
    solution, *_ = np.linalg.lstsq(matrix, used[keep], rcond=None)
    residual = float(np.std(used[keep] - matrix @ solution))
    measured = float(solution[1])
    phases = np.array([((kick - used[used < kick].max()) / measured) % 1 for kick in kicks])
    return phases, solution[2 + PATTERN_PERIODS:], measured, residual


# DEVICE NOISE

def noise_commands(name, count, alters):
    """Control lines for one noise sweep a bias point, each written to its own file."""
    lines = []
    for point in range(count):
        lines += [f"alter {line}" for line in alters(point)]
        lines += [f"noise v(probe) vin {NOISE_SWEEP}", "setplot previous",
                  f"wrdata {name}_{point}.dat onoise_spectrum"]
    return lines


def read_noise(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, 1])):
        raise MeasureError(f"{path}: no noise spectrum")
    return data[:, 0], data[:, 1] ** 2


def stage_noise(corner, run):
    """Noise current of the stage that drives n1 at each bias point of the cycle, A^2/Hz."""
    rows = run.bias
    text = "\n".join([
        f"ring stage noise at the cycle's bias points at {corner.name}",
        f".include {corner.header}", f".include {corner.netlist}", "",
        "xstage out in vrs 0 osc_ring_stage",
        f"vin in 0 dc {rows[0, 1]:.6f} ac 1",
        f"vvr vrs 0 dc {rows[0, 3]:.6f}",
        f"vout out 0 dc {rows[0, 2]:.6f}",
        "hprobe probe 0 vout 1",
        "",
        ".control",
        "set num_threads=1",
        *noise_commands("stage", len(rows), lambda k: [f"vin dc={rows[k, 1]:.6f}", f"vout dc={rows[k, 2]:.6f}",
                                                      f"vvr dc={rows[k, 3]:.6f}"]),
        ".endc", ".end", ""])
    loop.run_deck(corner, "stage_noise", text)
    spectra = [read_noise(corner.folder / f"stage_{k}.dat") for k in range(len(rows))]
    return spectra[0][0], np.array([density for _, density in spectra])


def array_noise(corner, band, run):
    """Noise current of the bias and both arrays into vr held at its running level, and the current
    that four fine codes add."""
    step_bit = f"fine_t{band.fine >> 2}"
    if band.fine + 4 > 63:
        raise MeasureError("the N = 16 preset is too high for a four-code step")
    text = "\n".join([
        loop.deck_head(corner, f"array and bias noise into vr at {corner.name}"),
        "", "* CODES",
        *[f"vdrive_{pin} drive_{pin} 0 dc {level * corner.vdd}"
          for pin, level in zip(COARSE_BITS + FINE_BITS, loop.code_levels(band.coarse, band.fine))],
        f"vdrive_en drive_en 0 dc {corner.vdd}",
        "", "* BIAS AND ARRAYS", *loop.core_instances()[:3],
        *[f"xbuf_{pin} drive_{pin} 0 0 vio vio {pin} {loop.BUFFER}" for pin in COARSE_BITS + FINE_BITS + ["en"]],
        f"vin vr 0 dc {run.vr:.6f} ac 1",
        "hprobe probe 0 vin 1",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vin)",
        f"alter vdrive_{step_bit} dc={corner.vdd}",
        "op",
        "print i(vin)",
        f"alter vdrive_{step_bit} dc=0",
        f"noise v(probe) vin {NOISE_SWEEP}",
        "setplot previous",
        "wrdata vr_noise.dat onoise_spectrum",
        ".endc", ".end", ""])
    loop.run_deck(corner, "array_noise", text)
    log_text = (corner.folder / "array_noise.log").read_text()
    currents = [float(line.split("=")[1]) for line in log_text.splitlines()
                if line.strip().lower().startswith("i(vin) =")]
    if len(currents) != 2:
        raise MeasureError(f"the array noise run printed {len(currents)} currents into vr, two expected")
    frequencies, density = read_noise(corner.folder / "vr_noise.dat")
    unit = (currents[1] - currents[0]) / 4
    if unit <= 0:
        raise MeasureError(f"four fine codes add {unit * 4:g} A into vr")
    return frequencies, density, unit


def oscillator_sources(corner, band, run, stage, array, log):
    """Free-running time-error densities of the oscillator at the N = 16 codes, by source."""
    frequencies, stage_density = stage
    array_frequencies, array_density, unit = array
    if not np.allclose(frequencies, array_frequencies):
        raise MeasureError("the stage and array noise sweeps differ")
    f_out = band.fit.frequency(band.coarse, band.fine)

    # sensitivity at the bias points, periodic in the cycle
    order = np.argsort(run.phases)
    phases, values = run.phases[order], run.sensitivity[order]
    sensitivity = np.interp(run.bias[:, 0], np.concatenate([phases - 1, phases, phases + 1]),
                            np.tile(values, 3))

    high = frequencies >= WHITE_FROM
    if not np.any(high):
        raise MeasureError("the noise sweep stops below the white region")
    white = stage_density[:, high].mean(axis=1)
    flicker = np.clip(stage_density - white[:, None], 0, None)
    ring_white, ring_flicker = budget.ring_density(frequencies, sensitivity, white, flicker, f_out)

    hertz_per_amp = band.fit.k_f / unit
    bias = budget.current_density(frequencies, array_density, hertz_per_amp, f_out)
    log(f"vr: {unit * 1e6:.3f} uA a fine code, {hertz_per_amp * 1e-12:.4f} MHz/uA; noise current into vr "
        + ", ".join(f"{math.sqrt(np.interp(f, frequencies, array_density)) * 1e12:.0f} pA/rtHz at {label}"
                    for f, label in ((10e3, "10 kHz"), (1e6, "1 MHz"), (100e6, "100 MHz"))))
    # a floor keeps the log interpolation away from zero where a stage has no flicker
    densities = {"ring thermal": ring_white, "ring flicker": ring_flicker + 1e-60, "bias and arrays": bias}
    return frequencies, densities, f_out


# EDGE NOISE OF THE DETECTOR PATH, THE DIVIDER AND THE OUTPUT BUFFER

EDGE_LEAD = 2e-9                # a node's crossing is sought this far ahead of its group's timed edge
EDGE_LAG = 50e-12               # and this far after it, for the complementary path
RAIL_SHARE = 0.1                # a node starts its transition when it leaves this share of vdd from its rail
DRIVE_FLOOR = 1e-7              # A; less at a crossing means the node is not driven there
INPUT_STEP = 2e-3               # V, for the input transconductance of a threshold stage


@dataclass
class EdgeNode:
    node: str                   # node of the held deck (pin, or exposed node with _ for .)
    edge: str                   # its crossing ahead of the timed edge, rise or fall
    weight: float               # share of this node's time error in the block's timed edge
    threshold: str = ""         # input node of a threshold stage, whose noise is referred to it


@dataclass
class EdgeGroup:
    timed: str                  # node whose rising crossing is the timed edge
    nodes: tuple


@dataclass
class EdgeBlock:
    name: str                   # budget source
    subckt: str
    instance: str               # instance in the transient that gives the snapshot
    pins: tuple                 # top-level nodes on the subckt's ports, in order
    exposed: tuple              # internal nodes brought out, with . between levels
    held: tuple                 # pins and exposed nodes that the noise decks hold
    groups: tuple
    rate: str = "reference"     # edges a second: the reference's, or the output frequency

    def deck_node(self, name):
        return name.replace(".", "_")

    def wave_name(self, node):
        exposed = {self.deck_node(name): name for name in self.exposed}
        return f"v({self.instance}.{exposed[node]})" if node in exposed else f"v({node})"


# The detector sees ref less ref_b (in_a less in_b), so each of the two paths counts half.
REF_BUF = EdgeBlock(
    "ref_buf", "ref_buf", "xref_buf", ("ref_in", "ref", "ref_b", "ref_ck", "vdd", "0"),
    ("s", "a1", "a2", "a", "t", "c"), ("ref_in", "s", "a1", "a2", "a", "t", "c", "ref", "ref_b"),
    (EdgeGroup("ref", (EdgeNode("s", "fall", 1.0, "ref_in"), EdgeNode("a1", "rise", 1.0), EdgeNode("a2", "fall", 1.0),
                       EdgeNode("a", "rise", 1.0), EdgeNode("t", "fall", 0.5), EdgeNode("ref", "rise", 0.5),
                       EdgeNode("c", "rise", 0.5), EdgeNode("ref_b", "fall", 0.5))),))
PD = EdgeBlock(
    "pd", "pd", "xpd", ("ref", "ref_b", "fb", "ck_dco", "dsp_ck", "bb_d", "bb_t", "vdd", "0"),
    ("ra1", "ra2", "ra3", "in_a", "rb1", "rb2", "rb3", "in_b", "fbb", "clk", "sa_a", "sa_b"),
    ("ref", "ref_b", "fb", "ck_dco", "dsp_ck", "ra1", "ra2", "ra3", "in_a", "rb1", "rb2", "rb3", "in_b", "fbb", "clk"),
    (EdgeGroup("in_a", tuple(EdgeNode(node, edge, 0.5) for node, edge in (
        ("ra1", "fall"), ("ra2", "rise"), ("ra3", "fall"), ("in_a", "rise"),
        ("rb1", "rise"), ("rb2", "fall"), ("rb3", "rise"), ("in_b", "fall")))),
     EdgeGroup("clk", (EdgeNode("fbb", "fall", 1.0), EdgeNode("clk", "rise", 1.0)))))
# y3 and x3 are the stage-2 and stage-1 nodes of the first cell's modulus flop, which times fb.
DIV_FB = EdgeBlock(
    "div_fb", "div_fb", "xdiv_fb", ("ck_dco", "p3", "p2", "p1", "p0", "ext", "align", "fb", "vdd", "0"),
    ("ckb", "ckg", "hold", "qm1", "fbb", "xc1.y3", "xc1.x3"),
    ("ck_dco", "p3", "p2", "p1", "p0", "ext", "align", "fb", "ckb", "ckg", "hold", "qm1", "fbb", "xc1_y3", "xc1_x3"),
    (EdgeGroup("fb", tuple(EdgeNode(node, edge, 1.0) for node, edge in (
        ("ckb", "fall"), ("ckg", "rise"), ("xc1_y3", "fall"), ("qm1", "rise"), ("fbb", "fall"), ("fb", "rise")))),))
OUT_BUF = EdgeBlock(
    "out_buf", "out_buf", "xout_buf", ("ck_dco", "clk_out", "vdd", "0"), ("n1", "n2", "n3"),
    ("ck_dco", "n1", "n2", "n3", "clk_out"),
    (EdgeGroup("clk_out", tuple(EdgeNode(node, edge, 1.0) for node, edge in (
        ("n1", "fall"), ("n2", "rise"), ("n3", "fall"), ("clk_out", "rise")))),), rate="output")


def subckt_text(netlist, name):
    found = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends.*?$", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise MeasureError(f"no subckt {name} in the cell netlist")
    return found.group(0)


def open_subckt(netlist, name, nodes):
    """Copies of a subckt, and of those below it, with internal nodes brought out as extra ports.

    A node inside an instance is given as instance.node. Returns the text of the copies and the
    name of the top copy, whose extra ports follow its own in the order of nodes, dots as _.
    """
    text = subckt_text(netlist, name)
    lines = text.split("\n")
    header = lines[0].split()
    copies = []
    inner = {}
    for node in nodes:
        instance, _, rest = node.partition(".")
        if rest:
            inner.setdefault(instance, []).append(rest)
        elif node in header[2:] or not re.search(rf"(?<![\w.]){re.escape(node)}(?![\w.])", "\n".join(lines[1:-1])):
            raise MeasureError(f"{node} is not an internal node of {name}")
    body = []
    for line in lines[1:-1]:
        words = line.split("$")[0].split()
        if words and words[0].lower() in inner:
            instance = words[0].lower()
            position = next((k for k in range(len(words) - 1, 0, -1) if "=" not in words[k]), None)
            child = words[position]
            text_below, child_copy = open_subckt(netlist, child, inner.pop(instance))
            copies.append(text_below)
            extra = [node.replace(".", "_") for node in nodes if node.startswith(instance + ".")]
            words = words[:position] + extra + [child_copy] + words[position + 1:]
            line = " ".join(words)
        body.append(line)
    if inner:
        raise MeasureError(f"no instance {', '.join(inner)} in {name}")
    copy = f"{name}_open"
    ports = header[2:] + [node.replace(".", "_") for node in nodes]
    return "\n\n".join(copies + ["\n".join([f".subckt {copy} {' '.join(ports)}", *body, lines[-1]])]), copy


def node_window(t, v, crossing, vdd):
    """Time from where a node leaves its rail to its crossing of vdd / 2 at crossing."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    before = t < crossing
    if np.count_nonzero(before) < 2:
        raise MeasureError(f"no waveform ahead of the crossing at {crossing * 1e9:.3f} ns")
    rising = np.interp(crossing - 1e-12, t, v) < vdd / 2
    near = (v < RAIL_SHARE * vdd) if rising else (v > (1 - RAIL_SHARE) * vdd)
    left = np.nonzero(before & near)[0]
    if left.size == 0:
        raise MeasureError(f"the node crossing at {crossing * 1e9:.3f} ns never came within "
                           f"{RAIL_SHARE * 100:.0f} % of its rail")
    last = left[-1]
    level = RAIL_SHARE * vdd if rising else (1 - RAIL_SHARE) * vdd
    start = np.interp(level, *((v[last:last + 2], t[last:last + 2]) if rising else (v[last:last + 2][::-1], t[last:last + 2][::-1])))
    window = crossing - start
    if not window > 0:
        raise MeasureError(f"no transition ahead of the crossing at {crossing * 1e9:.3f} ns")
    return float(window)


def slope_at(t, v, time):
    """dv/dt at time, from the two samples around it."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    index = int(np.searchsorted(t, time))
    if not 0 < index < t.size:
        raise MeasureError(f"{time * 1e9:.3f} ns lies outside the waveform")
    return float((v[index] - v[index - 1]) / (t[index] - t[index - 1]))


def edge_vectors(blocks):
    """Waveforms that the snapshots of these blocks read, in a fixed order."""
    vectors = []
    for block in blocks:
        names = list(block.held) + [group.timed for group in block.groups]
        names += [node.node for group in block.groups for node in group.nodes]
        for name in names:
            if block.wave_name(name) not in vectors:
                vectors.append(block.wave_name(name))
    return vectors


def crossing_ahead(t, v, level, edge, timed):
    """The last crossing of level the given way from EDGE_LEAD ahead of timed to EDGE_LAG after it."""
    edges = measure.crossings(t, v, level, edge)
    inside = edges[(edges > timed - EDGE_LEAD) & (edges < timed + EDGE_LAG)]
    if inside.size == 0:
        raise MeasureError(f"no {edge} within {EDGE_LEAD * 1e9:.1f} ns ahead of the timed edge at {timed * 1e9:.3f} ns")
    return float(inside[-1])


def driven_jitter(white, flicker, window, drive):
    """Time error of a node that integrates its noise current from leaving its rail to its crossing.

    white: noise current density, A^2/Hz; flicker: the rest, a row over frequency. Returns the white
    variance an edge (s^2) and the flicker time-error density (s^2/Hz).
    """
    if not (window > 0 and drive > 0 and white >= 0) or np.any(np.asarray(flicker) < 0):
        raise MeasureError(f"window {window!r} s, drive {drive!r} A, white {white!r} A^2/Hz")
    return white * window / (2 * drive ** 2), np.asarray(flicker, float) * (window / drive) ** 2


def threshold_jitter(white, flicker, bandwidth, slew):
    """Time error of a threshold whose input-referred noise (V^2/Hz) is seen over bandwidth, crossed
    at slew (V/s). Returns the white variance an edge and the flicker time-error density."""
    if not (bandwidth > 0 and slew != 0 and white >= 0) or np.any(np.asarray(flicker) < 0):
        raise MeasureError(f"bandwidth {bandwidth!r} Hz, slew {slew!r} V/s, white {white!r} V^2/Hz")
    return white * bandwidth / slew ** 2, np.asarray(flicker, float) / slew ** 2


def white_and_flicker(frequencies, density):
    high = frequencies >= WHITE_FROM
    if not np.any(high):
        raise MeasureError("the noise sweep stops below the white region")
    white = float(density[high].mean())
    return white, np.clip(density - white, 0, None)


@dataclass
class Snapshot:
    node: EdgeNode
    time: float
    levels: dict                # held node: level at time
    window: float
    slew: float = 0.0           # of the threshold's input


def snapshots(block, wave, vdd, after):
    """The held levels at each node's crossing nearest the first timed edge after the given time."""
    t = wave["t"]
    found = []
    for group in block.groups:
        timed_edges = measure.crossings(t, wave[block.wave_name(group.timed)], vdd / 2, "rise")
        timed_edges = timed_edges[timed_edges > after]
        if timed_edges.size == 0:
            raise MeasureError(f"{block.name}: no rising edge of {group.timed} after {after * 1e9:.1f} ns")
        for node in group.nodes:
            v = wave[block.wave_name(node.node)]
            time = crossing_ahead(t, v, vdd / 2, node.edge, timed_edges[0])
            levels = {held: float(np.interp(time, t, wave[block.wave_name(held)])) for held in block.held}
            slew = slope_at(t, wave[block.wave_name(node.threshold)], time) if node.threshold else 0.0
            found.append(Snapshot(node, time, levels, node_window(t, v, time, vdd), slew))
    return found


def edge_deck(corner, block, shots, extra=(), nodesets=()):
    netlist = corner.netlist.read_text()
    copy_text, copy = open_subckt(netlist, block.subckt, block.exposed)
    nodes = [block.deck_node(name) for name in block.exposed]
    first = shots[0].levels
    lines = [f"edge noise of {block.name} at {corner.name}", f".include {corner.header}", f".include {corner.netlist}",
             "", copy_text, "",
             f"vsup vdd 0 {corner.vdd}", f"x{block.name} {' '.join(block.pins + tuple(nodes))} {copy}", ""]
    for index, held in enumerate(block.held):
        source = index == 0 or (block is PD and held == "in_a")
        lines.append(f"vhold_{held} {held} 0 dc {first[held]:.6f}" + (" ac 1" if source else ""))
    lines += [f"hprobe_{shot.node.node} probe_{shot.node.node} 0 vhold_{shot.node.node} 1"
              for shot in {shot.node.node: shot for shot in shots}.values()]
    lines += list(nodesets)
    control = ["", ".control", "set num_threads=1"]
    source = f"vhold_{block.held[0]}"
    for index, shot in enumerate(shots):
        node = shot.node.node
        control += [f"alter vhold_{held} dc={level:.6f}" for held, level in shot.levels.items()]
        control += ["op", f"let drive_{index} = i(vhold_{node})", f"print drive_{index}"]
        if shot.node.threshold:
            level = shot.levels[shot.node.threshold] + INPUT_STEP
            control += [f"alter vhold_{shot.node.threshold} dc={level:.6f}", "op",
                        f"let shifted_{index} = i(vhold_{node})", f"print shifted_{index}"]
        control += [f"noise v(probe_{node}) {source} {NOISE_SWEEP}", "setplot previous",
                    f"wrdata {block.name}_{index}.dat onoise_spectrum"]
    lines += control + list(extra) + [".endc", ".end", ""]
    return "\n".join(lines)


FALLBACK = re.compile(r"^Warning: (dynamic gmin|true gmin|source) stepping failed\n", re.IGNORECASE | re.MULTILINE)


def edge_run(corner, name, text):
    """run_deck for the held decks, where an operating point may need more than gmin stepping.

    With most nodes of a dynamic circuit held, a gmin or source stepping can fail where the next
    method that ngspice tries (true gmin stepping, the transient op) succeeds. Those warnings are
    passed over, and a failed operating point still fails the run by ngspice's own error and by
    the missing figures.
    """
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    output, cpu, *_ = loop.run_tool(["ngspice", "-b", str(deck)], corner.folder / f"{name}.log",
                                    f"ngspice {name}", cwd=corner.folder)
    found = loop.NGSPICE_ERRORS.search(FALLBACK.sub("", output))
    if found:
        line = output[output.rfind("\n", 0, found.start()) + 1:output.find("\n", found.end())]
        raise SimulationError(f"ngspice {name}: {line.strip()} (see {corner.folder / (name + '.log')})")
    with loop.TOOL_LOCK:
        corner.cpu[name] = cpu


def printed(log_text, name):
    values = [float(line.split("=")[1]) for line in log_text.splitlines()
              if line.strip().lower().startswith(f"{name} =")]
    if len(values) != 1:
        raise MeasureError(f"{len(values)} values of {name} in the edge noise run")
    return values[0]


def edge_results(corner, block, shots, frequencies):
    """White variance an edge and flicker density of the block's timed edge, with each node's share."""
    log_text = (corner.folder / f"edge_{block.name}.log").read_text()
    white_total, flicker_total, shares = 0.0, np.zeros(frequencies.size), {}
    for index, shot in enumerate(shots):
        spectrum_frequencies, density = read_noise(corner.folder / f"{block.name}_{index}.dat")
        if not np.allclose(spectrum_frequencies, frequencies):
            raise MeasureError(f"the {block.name} noise sweep differs from the ring's")
        white, flicker = white_and_flicker(frequencies, density)
        drive = abs(printed(log_text, f"drive_{index}"))
        if drive < DRIVE_FLOOR:
            raise MeasureError(f"{block.name}: node {shot.node.node} carries {drive:g} A at its crossing")
        if shot.node.threshold:
            gain = abs(printed(log_text, f"shifted_{index}") - printed(log_text, f"drive_{index}")) / INPUT_STEP
            if gain <= 0:
                raise MeasureError(f"{block.name}: {shot.node.threshold} does not move the current of {shot.node.node}")
            variance, flicker_time = threshold_jitter(white / gain ** 2, flicker / gain ** 2,
                                                      1 / (2 * shot.window), shot.slew)
        else:
            variance, flicker_time = driven_jitter(white, flicker, shot.window, drive)
        weight = shot.node.weight ** 2
        white_total += weight * variance
        flicker_total = flicker_total + weight * flicker_time
        shares[shot.node.node] = weight * (variance + budget.band_power(frequencies, flicker_time + 1e-60))
    return white_total, flicker_total, shares


def sense_noise(corner, wave, after):
    """The sense amplifier's sampling noise, referred to its input and over the slope of in_a less in_b.

    The amplifier is held balanced with clk high. Its input-referred noise is seen over the
    integration from the rising edge of clk to the fall of sa_a or sa_b.
    """
    t, vdd = wave["t"], corner.vdd
    clock = measure.crossings(t, wave["v(xpd.clk)"], vdd / 2, "rise")
    clock = clock[clock > after]
    falls = np.sort(np.concatenate([measure.crossings(t, wave[f"v(xpd.{node})"], vdd / 2, "fall")
                                    for node in ("sa_a", "sa_b")]))
    if clock.size == 0 or not np.any(falls > clock[0]):
        raise MeasureError("no decision of the sense amplifier after a rising edge of clk")
    integration = float(falls[falls > clock[0]][0] - clock[0])
    difference = wave["v(xpd.in_a)"] - wave["v(xpd.in_b)"]
    rises = measure.crossings(t, difference, 0.0, "rise")
    rises = rises[rises > after]
    if rises.size == 0:
        raise MeasureError("in_a never rises through in_b")
    slope = slope_at(t, difference, rises[0])
    level = float(np.interp(rises[0], t, wave["v(xpd.in_a)"]))
    return integration, slope, level


def sense_nodesets(vdd):
    """Both sides of the held sense amplifier start at vdd / 2. Without it, the operating point at ss
    and -40 C came out latched, and the amplifier's noise cannot be read at a latched point."""
    return [f".nodeset v(sa_a)={vdd / 2:.6g} v(sa_b)={vdd / 2:.6g}"]


def sense_control(level, vdd):
    return [f"alter vhold_in_a dc={level:.6f}", f"alter vhold_in_b dc={level:.6f}", f"alter vhold_clk dc={vdd}",
            "alter vhold_fbb dc=0", "op", "let balance = v(sa_a) - v(sa_b)", "print balance",
            f"noise v(sa_a, sa_b) vhold_in_a {NOISE_SWEEP}", "setplot previous", "wrdata pd_sense.dat inoise_spectrum"]


def edge_noise(corner, latency_wave, kick_wave, frequencies, f_out, log):
    """Time-error densities of ref_buf, pd, div_fb and out_buf at their timed edges, s^2/Hz."""
    settled = LATENCY_FIRST_EDGE + loop.REF_PERIOD
    densities = {}
    for block, wave, after in ((REF_BUF, latency_wave, settled), (PD, latency_wave, settled),
                               (DIV_FB, latency_wave, settled), (OUT_BUF, kick_wave, SETTLE_TIME / 2)):
        shots = snapshots(block, wave, corner.vdd, after)
        extra, nodesets = [], []
        if block is PD:
            integration, slope, level = sense_noise(corner, wave, after)
            extra, nodesets = sense_control(level, corner.vdd), sense_nodesets(corner.vdd)
        edge_run(corner, f"edge_{block.name}", edge_deck(corner, block, shots, extra, nodesets))
        white, flicker, shares = edge_results(corner, block, shots, frequencies)
        if block is PD:
            balance = printed((corner.folder / "edge_pd.log").read_text(), "balance")
            if abs(balance) > 0.01:
                raise MeasureError(f"the sense amplifier held balanced sits {balance * 1e3:.1f} mV off")
            sense_frequencies, sense_density = read_noise(corner.folder / "pd_sense.dat")
            if not np.allclose(sense_frequencies, frequencies):
                raise MeasureError("the sense amplifier noise sweep differs from the ring's")
            input_white, input_flicker = white_and_flicker(frequencies, sense_density)
            variance, flicker_time = threshold_jitter(input_white, input_flicker, 1 / (2 * integration), slope)
            white += variance
            flicker = flicker + flicker_time
            shares["sense amplifier"] = variance + budget.band_power(frequencies, flicker_time + 1e-60)
            log(f"pd sense amplifier: {math.sqrt(input_white) * 1e9:.2f} nV/rtHz at its input, integration "
                f"{integration * 1e12:.0f} ps, in_a less in_b at {slope * 1e-9:.1f} V/ns")
        rate = REF_FREQUENCY if block.rate == "reference" else f_out
        densities[block.name] = budget.edge_density(frequencies, white, rate, flicker) + 1e-60
        flicker_rms = math.sqrt(budget.band_power(frequencies, flicker + 1e-60))
        largest = max(shares, key=shares.get)
        log(f"edge noise of {block.name}, held nodes at their crossings: {math.sqrt(white) * 1e15:.0f} fs rms white "
            f"an edge, {flicker_rms * 1e15:.0f} fs rms of flicker from 10 kHz to 25 MHz; largest share at "
            f"{largest} ({math.sqrt(shares[largest]) * 1e15:.0f} fs)")
    return densities


# LATENCY ON TRANSISTORS

def latency_deck(corner, name, band, osdi):
    """Detector, dividers and reference buffer on transistors, clocked by osc.va at fixed codes.

    div_fb counts freely with align low. The path from the rising edge of dsp_ck to a code pin is
    rebuilt beside the loop: the kit clock buffer into the logic, the logic's own clock-to-output
    delay in d_cosim, the bridge and the kit buffer that drives the array input. out_buf and the
    spine are left out, since osc.va drives ck_dco.
    """
    vdd = corner.vdd
    oscillator = (band.fit, osdi)
    core = loop.analog_core(corner, oscillator)
    for line in ("xout_buf ck_dco clk_out vdd 0 out_buf", "cspine clk_out 0 1p"):
        if line not in core:
            raise SimulationError(f"the loop's analog core no longer holds {line!r}")
        core = core.replace(line + "\n", "", 1)
    levels = loop.code_levels(band.coarse, band.fine) + loop.divider_pins(band.divide) + [0, 1]
    pins = COARSE_BITS + FINE_BITS + loop.DIVIDER_BITS + ["en"]
    edges = LATENCY_FIRST_EDGE + loop.REF_PERIOD * np.arange(LATENCY_CYCLES + 2)
    stop = edges[-1]
    vectors = ["v(fb)", "v(xpd.t)", "v(dsp_ck)", "v(bb_t)", "v(code_probe)", "v(ck_dco)"]
    vectors += [vector for vector in edge_vectors((REF_BUF, PD, DIV_FB)) if vector not in vectors]
    vectors += [f"v(xpd.{node})" for node in ("sa_a", "sa_b", "set", "reset")]
    control = loop.control(corner, stop, 1 / (band.divide * REF_FREQUENCY) / 50, vectors,
                           corner.folder / f"{name}.dat", reltol=corner.reltol)
    # At ff and -40 C neither gmin nor source stepping finds an operating point with osc.va driving
    # the dividers, so the run starts from zero and the first reference cycles are left out.
    lines = control.split("\n")
    start = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    if len(start) != 1:
        raise SimulationError("the loop's control block no longer holds one tran line")
    lines[start[0]] += " uic"
    return "\n".join([
        loop.deck_head(corner, f"latency {name} at {corner.name}", oscillator),
        "",
        "* REFERENCE, 50 OHM SOURCE AND PIN",
        f"vref ref_src 0 {loop.reference_source(edges, vdd)}",
        "rref ref_src ref_in 50",
        f"cpin ref_in 0 {loop.REF_PIN:.3g}",
        "",
        core,
        "",
        "* STATIC PINS",
        *[f"vdrive_{pin} drive_{pin} 0 {level * vdd}" for pin, level in zip(pins, levels)],
        "",
        "* PATH FROM DSP_CK TO A CODE PIN",
        f".model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10e-12 fall_delay=10e-12",
        f".model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=60e-12 t_fall=60e-12",
        "asense [sense_dsp_ck] [d_dsp_ck] sense",
        "alogic d_dsp_ck d_code logic_delay",
        f".model logic_delay d_buffer rise_delay={loop.LOGIC_DELAY} fall_delay={loop.LOGIC_DELAY}",
        "adrive [d_code] [drive_probe] drive",
        f"xbuf_probe drive_probe 0 0 vio vio code_probe {loop.BUFFER}",
        "\n".join(lines),
    ]), stop


def least_latency(corner, band, osdi, log):
    """Least latency from a feedback edge to a code pin, in DCO periods and a fixed delay, at N = 12,
    and the delays of the blocks on its path, from the transistor run.

    Every feedback edge's wait for the falling edge of dsp_ck that captures its decision is taken
    out, so the figure holds for any alignment of div_fb and div8.
    """
    text, stop = latency_deck(corner, "latency", band, osdi)
    loop.run_deck(corner, "latency", text)
    wave = loop.read_single(corner.folder / "latency.dat", stop)
    edges = latency_edges(wave, TRANSISTOR_PROBES, corner.vdd)
    cycles, fixed, count = latency_figures(edges, LATENCY_FIRST_EDGE + loop.REF_PERIOD)
    delays = block_delays(edges, LATENCY_FIRST_EDGE + loop.REF_PERIOD)
    log(f"latency at N = {band.divide}, osc.va with the detector, dividers and buffers on transistors, "
        f"{count} feedback edges: least latency {cycles:.2f} DCO periods and {fixed * 1e9:.3f} ns from "
        f"dsp_ck to the code pin")
    log("block delays on transistors at N = 12: " + delays.text())
    return cycles, fixed, delays


# BLOCK DELAYS

TRANSISTOR_PROBES = {"ck_dco": "v(ck_dco)", "fb": "v(fb)", "t": "v(xpd.t)", "set": "v(xpd.set)",
                     "reset": "v(xpd.reset)", "dsp_ck": "v(dsp_ck)", "bb_t": "v(bb_t)", "code": "v(code_probe)"}
DELAY_SPREAD = 20e-12           # a block's delay may move this much from one edge to the next
BRIDGE_SPREAD = 40e-12          # the same for a path through adc_bridge, which adds up to a time step


@dataclass
class Delays:
    div_fb: float               # rising edge of ck_dco to fb
    div8_rise: float            # rising edge of ck_dco to each edge of dsp_ck
    div8_fall: float
    toggle_rise: float          # rising edge of ck_dco to each edge of t
    toggle_fall: float
    toggle_periods: int         # DCO periods from the edge that launches fb to the one that moves t
    decision: float             # fb to the latch input that the decision sets, set or reset
    retime_rise: float          # falling edge of dsp_ck to each edge of bb_t
    retime_fall: float
    code_path: float            # rising edge of dsp_ck to a code pin

    def text(self):
        def ps(*values):
            return " and ".join(f"{value * 1e12:.1f}" for value in values) + " ps"
        return (f"div_fb {ps(self.div_fb)}, div8 {ps(self.div8_rise, self.div8_fall)} rising and falling, t "
                f"{ps(self.toggle_rise, self.toggle_fall)} rising and falling after the edge of ck_dco "
                f"{self.toggle_periods} periods after the one that launches fb, decision {ps(self.decision)} after "
                f"fb, bb_t {ps(self.retime_rise, self.retime_fall)} rising and falling after the falling edge of "
                f"dsp_ck, dsp_ck to a code pin {ps(self.code_path)}")


def latency_edges(wave, probes, vdd):
    """Crossings of vdd / 2 on the nodes of the latency path, named as in TRANSISTOR_PROBES."""
    t, level = wave["t"], vdd / 2
    missing = [vector for vector in probes.values() if vector not in wave]
    if missing:
        raise MeasureError(f"the latency run wrote no {', '.join(missing)}")
    edges = {}
    for name, vector in probes.items():
        if name in ("ck_dco", "fb", "set", "reset"):
            edges[name] = measure.crossings(t, wave[vector], level, "rise")
        elif name == "dsp_ck":
            edges["dsp_rise"] = measure.crossings(t, wave[vector], level, "rise")
            edges["dsp_fall"] = measure.crossings(t, wave[vector], level, "fall")
        else:
            edges[name] = measure.merged_crossings(t, [wave[vector]], level, 0.1e-9)
            if name in ("t", "bb_t"):
                edges[f"{name}_rise"] = measure.crossings(t, wave[vector], level, "rise")
                edges[f"{name}_fall"] = measure.crossings(t, wave[vector], level, "fall")
    return edges


def since_last(edges, clocks, longest, what):
    """Delay of each edge from the last clock edge before it, each within longest."""
    clocks = np.asarray(clocks, float)
    delays = []
    for edge in np.asarray(edges, float):
        before = clocks[clocks < edge]
        if before.size == 0 or not edge - before[-1] < longest:
            raise MeasureError(f"{what} at {edge * 1e9:.3f} ns follows no clock edge within "
                               f"{longest * 1e12:.0f} ps")
        delays.append(edge - before[-1])
    return np.array(delays)


def steady(delays, what, spread=DELAY_SPREAD):
    """The median of a block's delays, which must agree from one edge to the next."""
    delays = np.asarray(delays, float)
    if delays.size == 0:
        raise MeasureError(f"no edge of {what} to time")
    if np.ptp(delays) > spread:
        raise MeasureError(f"the delay of {what} moves by {np.ptp(delays) * 1e12:.0f} ps from one edge to the "
                           f"next, {spread * 1e12:.0f} ps allowed")
    return float(np.median(delays))


def latency_figures(edges, after):
    """Least latency in DCO periods from a feedback edge to the rising edge of dsp_ck that loads its
    decision, with the wait for the capturing falling edge taken out, and the delay from that edge
    to the code pin. Feedback edges before after are left out."""
    dco, fbs = edges["ck_dco"], edges["fb"]
    if dco.size < 16:
        raise MeasureError(f"{dco.size} rising edges of ck_dco in the latency run")
    f_dco = (dco.size - 1) / (dco[-1] - dco[0])
    toggles, captures, probes = edges["t"], edges["bb_t"], edges["code"]
    falls, rises = edges["dsp_fall"], edges["dsp_rise"]
    cycles, fixed = [], []
    for fb in fbs[fbs > after][:-1]:
        toggle = toggles[toggles > fb]
        if toggle.size == 0 or toggle[0] > fb + 8 / f_dco:
            raise MeasureError(f"no toggle of t within 8 DCO periods of the feedback edge at {fb * 1e9:.3f} ns")
        edge = falls[falls > toggle[0]]
        bb_t = captures[captures > toggle[0]]
        if edge.size == 0 or bb_t.size == 0 or not 0 < bb_t[0] - edge[0] < 2 / f_dco:
            raise MeasureError(f"bb_t does not follow a falling edge of dsp_ck after the toggle at {toggle[0] * 1e9:.3f} ns")
        load = rises[rises > edge[0]]
        probe = probes[probes > load[0]] if load.size else load
        if probe.size == 0:
            raise MeasureError(f"no code pin moves after the load that follows {fb * 1e9:.3f} ns")
        wait = math.floor((edge[0] - toggle[0]) * f_dco)
        cycles.append((load[0] - fb) * f_dco - wait)
        fixed.append(probe[0] - load[0])
    if len(cycles) < 4:
        raise MeasureError(f"{len(cycles)} feedback edges in the latency run, 4 needed")
    spread = max(cycles) - min(cycles)
    if spread > 0.2:
        raise MeasureError(f"the least latency moves by {spread:.2f} DCO periods from one feedback edge to the next")
    return float(np.median(cycles)), float(np.median(fixed)), len(cycles)


def block_delays(edges, after):
    """The delays of div_fb, div8, the detector's toggle, decision and retiming, and the path from
    dsp_ck to a code pin, from the crossings of one latency run after the given time."""
    dco = edges["ck_dco"]
    dco = dco[dco > after - 2e-9]
    if dco.size < 16:
        raise MeasureError(f"{dco.size} rising edges of ck_dco to time the blocks against")
    period = float(np.median(np.diff(dco)))

    def late(name):
        return edges[name][edges[name] > after]

    fbs = late("fb")
    div_fb = steady(since_last(fbs, dco, period, "fb"), "div_fb")
    div8_rise = steady(since_last(late("dsp_rise"), dco, period, "a rising edge of dsp_ck"), "div8, rising")
    div8_fall = steady(since_last(late("dsp_fall"), dco, period, "a falling edge of dsp_ck"), "div8, falling")
    toggles = late("t")
    toggle_rise = steady(since_last(late("t_rise"), dco, period, "a rising edge of t"), "the toggle, rising")
    toggle_fall = steady(since_last(late("t_fall"), dco, period, "a falling edge of t"), "the toggle, falling")

    # the toggle's clocking edge, counted from the edge that launched the fb before it
    counts = []
    for edge in toggles:
        fb = fbs[fbs < edge]
        if fb.size == 0:
            continue
        launch = dco[dco < fb[-1]][-1]
        clock = dco[dco < edge][-1]
        counts.append(int(round((clock - launch) / period)))
    if not counts or len(set(counts)) != 1 or not 1 <= counts[0] <= 4:
        raise MeasureError(f"t moves {sorted(set(counts))} DCO periods after the edge that launches fb, "
                           "one count of 1 to 4 expected")

    # q moves only when the decision changes, while set or reset rises on every feedback edge
    decided = np.sort(np.concatenate([late("set"), late("reset")]))
    decision = steady(since_last(decided, fbs, 4 * period, "set or reset"), "the decision")
    falls = edges["dsp_fall"]
    retime_rise = steady(since_last(late("bb_t_rise"), falls, period, "a rising edge of bb_t"), "the retiming, rising")
    retime_fall = steady(since_last(late("bb_t_fall"), falls, period, "a falling edge of bb_t"), "the retiming, falling")
    loads = late("dsp_rise")
    probes = edges["code"]
    code_path = steady([probes[probes > load][0] - load for load in loads[:-1] if np.any(probes > load)],
                       "the path from dsp_ck to a code pin", BRIDGE_SPREAD)
    return Delays(div_fb, div8_rise, div8_fall, toggle_rise, toggle_fall, counts[0], decision, retime_rise,
                  retime_fall, code_path)


# DRIFT RAMP

def drift_ramp(corner, band, sources, pattern, log):
    """Excursions at a first and at a learned coarse step across each carry, noise on.

    The true step is the carry bench's mean plus three of its sigmas, in the fitted coarse step.
    """
    if corner.name not in CARRY_STEPS:
        raise MeasureError(f"no recorded carry steps for corner {corner.name}")
    results = {}
    nominal = band.fit.k_c / band.fit.k_f
    cycles_per_code = round(1 / DRIFT_RATE)
    for carry, (mean, sigma) in CARRY_STEPS[corner.name].items():
        for sign, side in ((1, "plus"), (-1, "minus")):
            step = (mean + 3 * sign * sigma) * nominal
            kp, ki = budget.final_gains(band.coarse)
            base_loop = budget.Loop(band.divide, band.fit.k_f, pattern, band.fit.lag_share, band.fit.lag_tau,
                                    kp=kp, ki=ki, ideal_code=50.0)
            # up across the carry with R_c at its reset value, then back down with R_c learned
            cycles = int((DRIFT_START_MARGIN + step + 16) * cycles_per_code)
            oscillator, reference, _ = sources.records(budget.SOURCES, [0], cycles)
            drift = budget.Drift(DRIFT_RATE, step, RATIO_RESET)
            run = budget.simulate(base_loop, cycles, budget.Noise(oscillator[0], reference[0]), drift=drift)
            if len(run.steps) < 2:
                raise MeasureError(f"carry {carry}: the ramp made {len(run.steps)} coarse steps, two expected")
            (first, _), (second, _) = run.steps[:2]
            window = 2048
            results[f"{carry.replace('/', '_')}_{side}"] = (
                budget.excursion(run, first - 64, first + window),
                budget.excursion(run, second - 64, second + window), len(run.lock_lost))
            log(f"drift ramp across {carry}, model estimate: true step {step:.1f} fine codes (mean "
                f"{'+' if sign > 0 else '-'} 3 sigma, {CARRY_RUN}), R_c {RATIO_RESET:.0f} at reset and "
                f"{run.ratio:.1f} learned; {len(run.lock_lost)} blocks of {budget.LOSS_BLOCK} decisions with loss "
                f"of lock")
    return results


# COLD START

@dataclass
class WideFit(loop.Fit):
    """The band fit with a coarse curvature from the sweep, so osc.va holds over the whole search."""
    k_cc: float = 0.0

    def parameters(self):
        return super().parameters() + f" k_cc={self.k_cc:.6g}"


def wide_fit(band, swept, offset):
    offsets = np.array(loop.COARSE_SWEEP, float) - band.coarse
    matrix = np.column_stack([offsets, offsets ** 2])
    (k_c, k_cc), *_ = np.linalg.lstsq(matrix, np.asarray(swept) - band.fit.f_mid, rcond=None)
    fit = band.fit
    return WideFit(fit.coarse_mid, fit.f_mid + offset, float(k_c), fit.k_f, fit.k_ff, fit.points, fit.lag_share,
                   fit.lag_tau, float(k_cc))


# BEHAVIOURAL DETECTOR AND DIVIDERS

# XSPICE's own delays, taken out of the measured ones: the bridge from ck_dco, a flop's output
# edge, the gates of the toggle and the inverter ahead of the retiming flops, and the probes.
BRIDGE_DELAY = 1e-12
FLOP_EDGE = 10e-12
GATE_DELAY = 1e-12
PROBE_EDGE = 1e-12              # 0 to 100 %, so the probe crosses vdd / 2 half of it later
DRIVE_EDGE = 60e-12             # the code drivers' bridge, as in the loop decks
LATENCY_AGREE = 0.02            # DCO periods between the behavioural and the transistor least latency
DELAY_AGREE = 5e-12             # a block's behavioural delay against its transistor delay
FIXED_AGREE = BRIDGE_SPREAD / 2 # the transistor run's code pin follows dsp_ck through adc_bridge


def behavioural_blocks(divide, delays):
    """div_fb, div8 and pd as XSPICE gates with the delays measured on transistors at the corner.

    Reads d_ck, d_ref_ck and d_align and gives d_fb, d_dsp_ck, d_q, d_t, d_bb_d, d_bb_t, and
    d_dsp_logic, the filter clock delayed by the path from dsp_ck to a code pin less the logic's
    own delay and the drivers' half edge. t toggles on the rising edge of ck_dco that comes
    toggle_periods after the one that launches fb, as in pd, and is retimed on the falling edge of
    dsp_ck.
    """
    def clock_to_q(total, *parts):
        value = total - sum(parts)
        if value <= 0:
            raise MeasureError(f"a measured delay of {total * 1e12:.1f} ps is shorter than the gates that model it")
        return f"{value:.6g}"

    def flop_model(name, rise, fall, ahead):
        # XSPICE adds an edge's own delay to the clock's, so the faster edge takes FLOP_EDGE
        clock = float(clock_to_q(min(rise, fall), ahead, FLOP_EDGE))
        return (f".model {name} d_dff clk_delay={clock:.6g} rise_delay={rise - ahead - clock:.6g} "
                f"fall_delay={fall - ahead - clock:.6g}")

    code = delays.code_path - loop.LOGIC_DELAY - DRIVE_EDGE / 2
    stages = delays.toggle_periods
    lines = ["* DIVIDERS",
             "adiv8 d_ck d_dsp_ck div8",
             f".model div8 d_fdiv div_factor=8 high_cycles=4 i_count=0 "
             f"rise_delay={clock_to_q(delays.div8_rise, BRIDGE_DELAY)} "
             f"fall_delay={clock_to_q(delays.div8_fall, BRIDGE_DELAY)}",
             loop.divider_model(divide, "d_ck", "d_align", "d_fb", delay=float(clock_to_q(delays.div_fb, BRIDGE_DELAY,
                                                                                          FLOP_EDGE))),
             "",
             "* DETECTOR",
             "* The reference seen at fb reaches the latch as set or reset a decision's delay later.",
             "asample d_ref_ck d_fb null null d_sample d_sample_n sample",
             "adecided d_fb d_decided decision",
             f".model decision d_buffer rise_delay={clock_to_q(delays.decision, GATE_DELAY)} "
             f"fall_delay={clock_to_q(delays.decision, GATE_DELAY)}",
             "aset [d_decided d_sample] d_set latch_input",
             "areset [d_decided d_sample_n] d_reset latch_input",
             f".model latch_input d_and rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g}",
             "alatch d_sample d_decided null null d_q null latch",
             f".model latch d_dff clk_delay={GATE_DELAY:g} rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g}",
             "* fb sampled on rising edges of ck_dco, t toggled on the edge where it is first seen high"]
    previous = "d_fb"
    for stage in range(1, stages + 1):
        lines.append(f"afb_{stage} {previous} d_ck null null d_fb_{stage} d_fb_{stage}n sample")
        previous = f"d_fb_{stage}"
    first = f"d_fb_{stages - 1}" if stages > 1 else "d_fb"
    lines += [f".model sample d_dff clk_delay={GATE_DELAY:g} rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g}",
              f"aedge [{first} d_fb_{stages}n] d_edge edge_and",
              f".model edge_and d_and rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g}",
              "anext [d_t d_edge] d_t_next next_xor",
              f".model next_xor d_xor rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g}",
              "atoggle d_t_next d_ck null null d_t null toggle",
              flop_model("toggle", delays.toggle_rise, delays.toggle_fall, BRIDGE_DELAY),
              "adsp_n d_dsp_ck d_dsp_n dsp_invert",
              f".model dsp_invert d_inverter rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g}",
              "aretime_d d_q d_dsp_n null null d_bb_d null retime",
              "aretime_t d_t d_dsp_n null null d_bb_t null retime",
              flop_model("retime", delays.retime_rise, delays.retime_fall, GATE_DELAY),
              "",
              "* FILTER CLOCK INTO THE LOGIC",
              "acode_path d_dsp_ck d_dsp_logic code_path",
              f".model code_path d_buffer rise_delay={clock_to_q(code, 0.0)} fall_delay={clock_to_q(code, 0.0)}"]
    return "\n".join(lines)


def reference_table(path, rises):
    """A d_source table of the reference: high at each rise, low midway to the next.

    ngspice's d_source keeps full precision in its times, where a PWL reference through adc_bridge
    would reach the digital side at the first time point after its crossing, up to a time step late.
    """
    rises = np.asarray(rises, float)
    if rises.size < 2 or np.any(np.diff(rises) <= 0) or rises[0] <= 0:
        raise MeasureError("the reference edges must be positive and rising")
    falls = np.append(0.5 * (rises[:-1] + rises[1:]), rises[-1] + loop.REF_PERIOD / 2)
    lines = ["0 0s"] + [f"{time:.15e} {state}" for rise, fall in zip(rises, falls)
                        for time, state in ((rise, "1s"), (fall, "0s"))]
    Path(path).write_text("\n".join(lines) + "\n")


def behavioural_head(corner, name, fit, osdi, table):
    vdd = corner.vdd
    return "\n".join([
        f"behavioural loop {name} at {corner.name}",
        ".control", f"pre_osdi {osdi}", ".endc", "",
        "* REFERENCE",
        "aref [d_ref_ck] reference",
        f'.model reference d_source input_file="{table}"',
        "",
        "* BRIDGES",
        f".model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={BRIDGE_DELAY:g} "
        f"fall_delay={BRIDGE_DELAY:g}",
        f".model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise={DRIVE_EDGE:g} "
        f"t_fall={DRIVE_EDGE:g}",
        f".model probe dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise={PROBE_EDGE:g} "
        f"t_fall={PROBE_EDGE:g}",
        "",
        "* OSCILLATOR",
        f"ndco {' '.join(COARSE_BITS + FINE_BITS)} ck_dco dco_fit",
        f".model dco_fit osc {fit.parameters()} vdd={vdd}",
        "adco [ck_dco] [d_ck] sense",
    ])


BEHAVIOURAL_PROBES = {"ck_dco": "v(ck_dco)", "fb": "v(fb)", "t": "v(t)", "set": "v(set)", "reset": "v(reset)",
                      "dsp_ck": "v(dsp_ck)", "bb_t": "v(bb_t)", "code": "v(code_probe)"}


def behavioural_latency(corner, band, osdi, delays, transistors, log):
    """The latency run again with the behavioural detector and dividers of the cold start, which
    must give the least latency and the block delays of the transistor run."""
    vdd = corner.vdd
    name = "latency_behavioural"
    table = f"{name}_ref.txt"
    edges = LATENCY_FIRST_EDGE + loop.REF_PERIOD * np.arange(LATENCY_CYCLES + 2)
    reference_table(corner.folder / table, edges)
    stop = edges[-1]
    vectors = list(BEHAVIOURAL_PROBES.values())
    text = "\n".join([
        behavioural_head(corner, name, band.fit, osdi, table),
        *[f"vcode_{pin} {pin} 0 dc {level * vdd}"
          for pin, level in zip(COARSE_BITS + FINE_BITS, loop.code_levels(band.coarse, band.fine))],
        "valign align_level 0 0",
        "aalign [align_level] [d_align] sense",
        "",
        behavioural_blocks(band.divide, delays),
        "",
        "* LOGIC'S OWN DELAY AND A DRIVER, AS IN THE TRANSISTOR RUN",
        "alogic d_dsp_logic d_code logic_delay",
        f".model logic_delay d_buffer rise_delay={loop.LOGIC_DELAY} fall_delay={loop.LOGIC_DELAY}",
        "adrive [d_code] [code_probe] drive",
        "",
        "* PROBES",
        "aprobe [d_fb d_t d_set d_reset d_dsp_ck d_bb_t] [fb t set reset dsp_ck bb_t] probe",
        loop.control(corner, stop, 1 / (band.divide * REF_FREQUENCY) / 50, vectors, corner.folder / f"{name}.dat"),
    ])
    loop.run_deck(corner, name, text)
    wave = loop.read_single(corner.folder / f"{name}.dat", stop)
    found = latency_edges(wave, BEHAVIOURAL_PROBES, vdd)
    after = LATENCY_FIRST_EDGE + loop.REF_PERIOD
    cycles, fixed, _ = latency_figures(found, after)
    model = block_delays(found, after)
    log(f"least latency at N = {band.divide}: transistors {transistors[0]:.3f} DCO periods and "
        f"{transistors[1] * 1e9:.3f} ns, behavioural loop of the cold start {cycles:.3f} DCO periods and "
        f"{fixed * 1e9:.3f} ns")
    log("block delays in the behavioural loop: " + model.text())
    agree_latency(transistors, (cycles, fixed), delays, model)
    return cycles, fixed


def agree_latency(transistors, behavioural, delays, model):
    """The behavioural loop must repeat the transistor run's least latency and block delays."""
    (cycles, fixed), (model_cycles, model_fixed) = transistors, behavioural
    if abs(model_cycles - cycles) > LATENCY_AGREE or abs(model_fixed - fixed) > FIXED_AGREE:
        raise MeasureError(f"the behavioural least latency, {model_cycles:.3f} DCO periods and {model_fixed * 1e9:.3f} "
                           f"ns, differs from the transistors' {cycles:.3f} and {fixed * 1e9:.3f} ns")
    if model.toggle_periods != delays.toggle_periods:
        raise MeasureError(f"t moves {model.toggle_periods} DCO periods after fb's launch in the behavioural loop, "
                           f"{delays.toggle_periods} on transistors")
    for field in ("div_fb", "div8_rise", "div8_fall", "toggle_rise", "toggle_fall", "decision", "retime_rise",
                  "retime_fall", "code_path"):
        measured, modelled = getattr(delays, field), getattr(model, field)
        if abs(modelled - measured) > DELAY_AGREE:
            raise MeasureError(f"{field} is {modelled * 1e12:.1f} ps in the behavioural loop and "
                               f"{measured * 1e12:.1f} ps on transistors")


def corner_latency(corner, band, osdi, log):
    """The transistor latency run, then the behavioural loop's check against it."""
    cycles, fixed, delays = least_latency(corner, band, osdi, log)
    behavioural_latency(corner, band, osdi, delays, (cycles, fixed), log)
    return cycles, fixed, delays


# NOISE AT THE DETECTOR

DETECTOR_NAMES = tuple(name for name in budget.SOURCES if name not in budget.OUTPUT_SOURCES)


def reference_shift(sources, seed, edges):
    """Shift of each reference edge that gives the detector budget.py's noise for that seed.

    budget.py's detector sees the feedback's time error less the reference's, with the free-running
    oscillator in the first and reference, ref_buf, pd and div_fb in the second, so a noiseless
    osc.va sees the same when every reference edge moves by the second less the first. The records
    are drawn at budget.py's full length and cut, so that the start sees the same noise process.
    """
    cycles = budget.WARMUP + budget.CYCLES
    if not 0 < edges <= cycles:
        raise MeasureError(f"{edges} reference edges for a record of {cycles} cycles")
    oscillator, detector, _ = sources.records(DETECTOR_NAMES, [seed], cycles)
    return (detector[0] - oscillator[0])[:edges], oscillator[0], detector[0]


def locked_rms(model_loop, oscillator, detector, edges):
    """rms at the detector of budget.py's loop, locked from the start, over the first edges of a record."""
    _, seen = budget.simulate_batch(model_loop, edges, oscillator[None, :edges], detector[None, :edges])
    return float(np.sqrt(np.mean(seen[0] ** 2)))


# COLD START

def cold_deck(corner, name, fit, vvp, osdi, table, divide, delays, stop):
    vdd = corner.vdd
    logic = loop.logic_instance(vvp)
    inputs = "[d_ref_ck d_dsp_ck d_bb_d d_bb_t]"
    if inputs not in logic:
        raise SimulationError("the logic's instance no longer reads d_ref_ck, d_dsp_ck, d_bb_d and d_bb_t")
    tmax = 1 / (divide * REF_FREQUENCY) / 50
    outputs = " ".join(COARSE_BITS + FINE_BITS)
    return "\n".join([
        behavioural_head(corner, name, fit, osdi, table),
        f"acodes [{' '.join('d_' + pin for pin in COARSE_BITS + FINE_BITS)}] [{outputs}] drive",
        "",
        behavioural_blocks(divide, delays),
        "",
        logic.replace(inputs, "[d_ref_ck d_dsp_logic d_bb_d d_bb_t]"),
        "",
        "* PROBES",
        "aprobe [d_lock] [lock] probe",
        "",
        ".options method=trap bypass=0 reltol=1e-3",
        ".control",
        "set num_threads=1",
        "option klu",
        f"stop when v(lock) > {vdd / 2}",
        f"tran {tmax / 10:.4g} {stop:.6g} 0 {tmax:.4g}",
        "let last = length(time) - 1",
        "let lock_time = time[last]",
        "print lock_time",
        ".endc",
        ".end",
        ""])


CAL_FAIL = re.compile(r"^CAL_FAIL at (\d+) ps$", re.MULTILINE)


def watched_logic(corner, name, parameters):
    """The co-simulated logic as compile_logic builds it, with cold_watch beside it as a second root,
    which prints the time of any entry to CAL_FAIL."""
    target = corner.folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "annlock_cosim", "-s", "cold_watch", "-o", str(target)]
    command += [f"-Pannlock_cosim.{key}={value}" for key, value in parameters.items()]
    command += [str(ROOT / "model/annlock_cosim.sv"), str(ROOT / "benches/cold_watch.sv")]
    command += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    loop.run_tool(command, corner.folder / f"{name}.iverilog.log", "iverilog")
    return target


@dataclass
class Start:
    label: str
    divide: int
    phase: float                # first reference edge after COLD_FIRST_EDGE
    offset: float               # Hz, on the fitted oscillator
    seed: int                   # of budget.py's noise records


def cold_start(corner, name, start, bands, swept, osdi, delays, sources, model_loop, log):
    """Power-up to LOCK in the behavioural loop with the logic in auto mode, for one start.

    The run stops when LOCK rises, so a start costs its own lock time and no more. Gives its lock
    time in us, or None without LOCK.
    """
    fit = wide_fit(bands[start.divide], swept, start.offset)
    parameters = {**loop.logic_parameters(start.divide, 0, FINE_MID, mode=0), **COLD_LOGIC}
    vvp = watched_logic(corner, f"{name}_logic", parameters)
    count = int(COLD_STOP / loop.REF_PERIOD) + 2
    shift, oscillator, detector = reference_shift(sources, start.seed, count)
    edges = COLD_FIRST_EDGE + start.phase + loop.REF_PERIOD * np.arange(count) + shift
    table = f"{name}_ref.txt"
    reference_table(corner.folder / table, edges)
    loop.run_deck(corner, name, cold_deck(corner, name, fit, vvp, osdi, table, start.divide, delays, COLD_STOP))
    log(f"cold start, {start.label}, noise seed {start.seed}: reference edges moved by {np.sqrt(np.mean(shift ** 2)) * 1e12:.2f} "
        f"ps rms over {count} edges (free-running oscillator, reference, ref_buf, pd and div_fb); in lock the same "
        f"record gives {locked_rms(model_loop, oscillator, detector, count) * 1e12:.2f} ps rms at the detector "
        f"(budget.py, N = {start.divide}, final gear, slowest alignment)")

    output = (corner.folder / f"{name}.log").read_text()
    found = [line for line in output.splitlines() if line.strip().startswith("lock_time =")]
    if len(found) != 1:
        raise MeasureError(f"cold start {name} printed no end time")
    end = float(found[0].split("=")[1])
    failed = [float(found.group(1)) * 1e-6 for found in CAL_FAIL.finditer(output)]
    if failed:
        log(f"cold start, {start.label}: CAL_FAIL at {failed[0]:.2f} us")
    if "condition met" not in output or end >= COLD_STOP * (1 - 1e-6):
        log(f"cold start, {start.label}: no LOCK within {COLD_STOP * 1e6:.0f} us")
        return None, (failed[0] if failed else None)
    log(f"cold start, {start.label}: LOCK at {end * 1e6:.2f} us")
    return end * 1e6, (failed[0] if failed else None)


def cold_case(corner, bands, swept, osdi, index, delays, sources, model_loop, log):
    """One of the CI's cold starts, as its label and its lock time in us, or None without LOCK."""
    label, divide, phase, offset, seed = COLD_CASES[index]
    value, _ = cold_start(corner, f"cold{index}", Start(label, divide, phase, offset, seed), bands, swept, osdi,
                          delays, sources, model_loop, log)
    return label, value


# PLOT

def plot_noise(path, frequencies, densities, spectra, f_out, corner, edges=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    to_dbc = (2 * math.pi * f_out) ** 2 / 2
    figure, axis = plt.subplots(figsize=(7, 4.2), dpi=100)
    for name, density in densities.items():
        axis.semilogx(frequencies, 10 * np.log10(density * to_dbc), linewidth=1, label=f"{name}, free-running")
    for name, density in (edges or {}).items():
        axis.semilogx(frequencies, 10 * np.log10(density * to_dbc), linewidth=1, linestyle=":",
                      label=f"{name}, at its edges")
    grid = np.geomspace(1e3, 25e6, 200)
    axis.semilogx(grid, 10 * np.log10(budget.reference_density(grid) * to_dbc), linewidth=1, linestyle="--",
                  label=f"reference at {f_out / 1e6:.0f} MHz")
    bins, density = spectra["all sources"]
    keep = bins > 0
    smooth = np.convolve(density[keep], np.ones(16) / 16, mode="same")
    axis.semilogx(bins[keep], 10 * np.log10(smooth * to_dbc), color="black", linewidth=1.2,
                  label="closed loop, every source, quantization included")
    axis.axvspan(budget.BAND[0], budget.BAND[1], color="grey", alpha=0.08)
    axis.set_xlim(1e3, 25e6)
    axis.set_ylim(-170, 0)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"bench model, {corner}, schematic: phase noise at {f_out / 1e6:.0f} MHz by source\n"
                   "model estimate from simulated impulse sensitivity and device noise", fontsize=9)
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


# RUNS SIDE BY SIDE

class Lines(list):
    """A log that keeps its lines, so that runs finishing in any order print in the bench's order."""

    def __call__(self, text):
        self.append(text)


def logged(function, *arguments):
    lines = Lines()
    return function(*arguments, lines), lines


def oscillator_noise(corner, band, log):
    """The kick run and both noise runs at the N = 16 codes, as time-error densities by source."""
    kicks = kick_run(corner, band, log)
    stage = stage_noise(corner, kicks)
    array = array_noise(corner, band, kicks)
    return oscillator_sources(corner, band, kicks, stage, array, log)


def block_edges(corner, frequencies, f_out, log):
    return edge_noise(corner, loop.read_single(corner.folder / "latency.dat"),
                      loop.read_single(corner.folder / "kicks.dat"), frequencies, f_out, log)


def settle(runs, names):
    """The results of the named runs once they have ended, raising the first failure of any run.

    A run that fails while another is still going is reported at once, not after the wait.
    """
    while True:
        for future in runs.values():
            if future.done() and future.exception() is not None:
                raise future.exception()
        if all(runs[name].done() for name in names):
            return [runs[name].result() for name in names]
        going = [future for future in runs.values() if not future.done()]
        concurrent.futures.wait(going, return_when=concurrent.futures.FIRST_COMPLETED)


# BENCH

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", type=Path, help="PNG of the phase noise by source at N = 16")
    parser.add_argument("--seeds", type=int, default=16, help="noise records averaged for each transfer point")
    arguments = parser.parse_args()

    def log(text):
        print(text, flush=True)

    # budget.py's runs take processes of their own, forked here before any thread starts
    pool = multiprocessing.get_context("fork").Pool(WORKERS)
    slots = concurrent.futures.ThreadPoolExecutor(WORKERS)
    runs, shown = {}, set()

    def show(name):
        if name not in shown:
            shown.add(name)
            for line in runs[name].result()[1]:
                log(line)

    try:
        corner = loop.Corner.from_environment()
        corner.folder.mkdir(parents=True, exist_ok=True)
        osdi = loop.compile_oscillator(corner)

        # BLOCKS ON TRANSISTORS
        bands, swept = fit_bands(corner, log)
        jitter_band = bands[JITTER_DIVIDE]
        runs["oscillator"] = slots.submit(logged, oscillator_noise, corner, jitter_band)
        runs["latency"] = slots.submit(logged, corner_latency, corner, bands[LATENCY_DIVIDE], osdi)
        (oscillator, _), (least, _) = settle(runs, ["oscillator", "latency"])
        frequencies, densities, f_out = oscillator
        runs["edges"] = slots.submit(logged, block_edges, corner, frequencies, f_out)
        (edges, _), = settle(runs, ["edges"])
        sources = budget.Sources(frequencies, densities, edges)

        # BUDGET.PY RUNS AND COLD STARTS
        def model_loop(band, latencies):
            kp, ki = budget.final_gains(band.coarse)
            return budget.Loop(band.divide, band.fit.k_f, latencies, band.fit.lag_share, band.fit.lag_tau,
                               kp=kp, ki=ki, ideal_code=band.ideal_code)

        # budget.py's runs share the slots with the cold starts, so WORKERS processes compute at most.
        # A stopping bench terminates the pool, which never ends a pending result, so the slot polls.
        def pooled(function, *arguments):
            result = pool.apply_async(function, arguments)
            while not result.ready():
                if loop.STOPPED.is_set():
                    raise SimulationError(f"{function.__name__} stopped with the bench")
                result.wait(1)
            return result.get()

        patterns = {divide: budget.latency_patterns(divide, least[0] / (divide * REF_FREQUENCY) + least[1],
                                                    divide * REF_FREQUENCY) for divide in DIVIDES}
        slowest = {divide: max(patterns[divide], key=lambda pattern: np.mean(pattern)) for divide in DIVIDES}
        slowest_pattern = slowest[JITTER_DIVIDE]
        for index, case in enumerate(COLD_CASES):
            divide = case[1]
            runs[f"cold{index}"] = slots.submit(logged, cold_case, corner, bands, swept, osdi, index, least[2],
                                                sources, model_loop(bands[divide], slowest[divide]))
        # peaking with the most alignments takes longest, so it starts first
        modelled = {f"peaking_n{divide}": slots.submit(pooled, budget.peaking, model_loop(bands[divide], patterns[divide][0]),
                                                       sources, patterns[divide], arguments.seeds)
                    for divide in sorted(DIVIDES, key=lambda divide: -len(patterns[divide]))}
        modelled["drift"] = slots.submit(pooled, logged, drift_ramp, corner, jitter_band, sources, slowest_pattern)
        modelled["jitter"] = slots.submit(pooled, budget.jitter, model_loop(jitter_band, slowest_pattern), sources)
        settle({**runs, **modelled}, list(runs) + list(modelled))
        transfers = {divide: modelled[f"peaking_n{divide}"].result() for divide in DIVIDES}
        drift, drift_lines = modelled["drift"].result()
        rj, fraction, breakdown, detector_rms, spectra = modelled["jitter"].result()
        pool.close()

        for name in ("oscillator", "latency", "edges"):
            show(name)

        # RANDOM JITTER AT 800 MHZ
        log(f"model estimate at {corner.name}, N = 16, {budget.CYCLES} reference cycles, seed {budget.SEED}, "
            f"10 kHz to 25 MHz, latency {slowest_pattern[0] * 1e9:.2f} ns, ideal code fraction {fraction:.2f}, "
            f"{gain_text(jitter_band)}:")
        for name, value in breakdown.items():
            note = " (noiseless run: quantization and dither, not random jitter)" if name == "no noise" else ""
            log(f"  {name:16s} {value * 1e12:6.2f} ps rms{note}")
        print(f"rj_ps = {rj * 1e12:.3f}")
        print(f"detector_rms_ps = {detector_rms * 1e12:.2f}")
        for name in budget.SOURCES:
            print(f"rj_{name.replace(' and ', '_').replace(' ', '_')}_ps = {breakdown[name] * 1e12:.3f}")
        print(f"quantization_noiseless_ps = {breakdown['no noise'] * 1e12:.3f}")

        # JITTER TRANSFER
        # Peaking is judged against the gain at the lowest tone. A loop whose gain there is already
        # well below unity does not follow the reference in the band, and gets no peaking figure.
        worst, followed = [], True
        for divide in DIVIDES:
            band = bands[divide]
            value, pattern, points, gains, amplitude, _ = transfers[divide]
            worst.append(value)
            top = points[np.argmax(np.abs(gains))]
            log(f"jitter transfer, model estimate, N = {divide}: fine step {band.fit.k_f / 1e6:.4f} MHz, "
                f"{gain_text(band)}, latency {', '.join(f'{value * 1e9:.2f}' for value in pattern)} ns (worst of "
                f"{len(patterns[divide])} alignments), tone {amplitude * 1e12:.2f} ps, peak at {top / 1e6:.2f} MHz")
            kp, ki = budget.final_gains(band.coarse)
            print(f"kp_n{divide} = {kp:.4f}")
            print(f"ki_n{divide} = {ki:.7f}")
            low = 20 * math.log10(abs(gains[np.argmin(points)]))
            print(f"transfer_low_n{divide}_db = {low:.2f}")
            print(f"peaking_n{divide}_db = {value:.3f}")
            followed = followed and abs(low) <= FOLLOW_DB
        if followed:
            print(f"peaking_db = {max(worst):.3f}")
        else:
            message = (f"PEAKING NOT JUDGED: at {points.min() / 1e3:.0f} kHz the loop's gain is more than "
                       f"{FOLLOW_DB:.0f} dB from unity at some N, so it does not follow the reference")
            print(message, flush=True)

        # DRIFT RAMP
        for line in drift_lines:
            log(line)
        for key, (first, learned, lost) in drift.items():
            print(f"drift_first_{key}_pp_ps = {first * 1e12:.1f}")
            print(f"drift_learned_{key}_pp_ps = {learned * 1e12:.1f}")
            print(f"drift_lost_{key} = {lost}")

        if arguments.plot:
            plot_noise(arguments.plot, frequencies, densities, spectra, f_out, corner.name, edges)

        # COLD START
        # A case without LOCK prints no lock_us, so the row fails as not measured while the figures
        # above still stand.
        times = {}
        for index in range(len(COLD_CASES)):
            label, value = runs[f"cold{index}"].result()[0]
            show(f"cold{index}")
            times[label] = value
        if None in times.values():
            message = f"COLD START FAILED: no LOCK within {COLD_STOP * 1e6:.0f} us in " + ", ".join(
                label for label, value in times.items() if value is None)
            print(message, flush=True)
        else:
            case, lock_us = budget.slowest(times)
            log(f"from the behavioural loop at {corner.name} (osc.va fitted over the whole coarse range, dividers "
                f"and detector with the delays of the latency run, reference edges moved by budget.py's detector "
                f"noise, logic in d_cosim in auto mode): slowest cold start {case}")
            print(f"lock_us = {lock_us:.2f}")
        log("ngspice CPU: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in corner.cpu.items()))
    except BaseException as error:
        # stop the other runs, then show what the ended ones logged ahead of the failure
        loop.stop_tools()
        slots.shutdown(wait=False, cancel_futures=True)
        pool.terminate()
        for name, future in runs.items():
            if future.done() and not future.cancelled() and future.exception() is None:
                show(name)
        if not isinstance(error, (SimulationError, MeasureError, budget.BudgetError, OSError, ValueError)):
            raise
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    slots.shutdown()
    pool.join()


if __name__ == "__main__":
    main()
