#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import os
import re
import signal
import subprocess
import sys
import threading
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# LOOP SETTINGS
REF_FREQUENCY = 50e6
REF_PERIOD = 1 / REF_FREQUENCY
REF_EDGE = 1.667e-9             # 0 to 100 %, so 1 ns from 20 to 80 %
REF_PIN = 10e-15                # pin and wire at ref_in
STEP = 100e-12                  # reference phase step, later reference
LEAD_CYCLES = 8                 # tracking cycles between the placed reference and the step
MATCH_TRIES = 6                 # edges at which the settling run may take its step, from the lead on
SETTLE_CYCLES = 64              # Kp of 1/4 to 7/8 code recovers the step in 45 to 60 cycles
HELD_CYCLES = 32
SHORT_CYCLES = 10               # cycles on transistors after the step in the two-run form
SETTLE_BAND = 20e-12            # settled when the phase error stays this close to its held mean
SETUP_PERIOD = 5e-9             # setup reference of the behavioural frozen run
SETUP_EDGES = 80
WATCHDOG_CYCLES = 16            # silent reference cycles before the logic sets NO_CLOCK
FIRST_TOGGLE = 8                # filter periods from enable to the first alive toggle from dsp_ck
FROZEN_STOP = 200e-9            # the behavioural frozen run of bench model ends here
FROZEN_WINDOW = 40e-9           # the frozen run reads the oscillator over this span before align
PLACE_GUARD_EDGES = 80          # a placed run stops if align has not risen within these setup edges
REF_TOLERANCE = 1e-3            # placed reference against 50 MHz
KP_LOG2 = 0
KI_SHIFT = 7
FROZEN_CYCLES = 0
RESET_CYCLES = 1
LOGIC_DELAY = 0.25e-9           # clock to output of the logic, inside d_cosim

# Device bypass is off in every run: with it, the many array sources on vbp keep stale currents and
# the oscillator rings by several MHz after a code step (Oscillator ringing in the loop decks from
# device bypass).
LOOP_RELTOL = 1e-3

BUFFER = "sky130_fd_sc_hd__buf_2"
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_2"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# OSCILLATOR MEASUREMENT
CODE_HOLD = 24e-9               # each code: 14 ns to settle from the code step, 10 ns measured
CODE_MEASURED = 10e-9
CODE_START = 10e-9              # extra time for the ring to start on the first code
STEP_HOLDS = (60e-9, 100e-9)    # fine 0 and 63 in the band run, long enough for vbp to recover
COARSE_SWEEP = (0, 85, 170, 255)
FINE_POINTS = (0, 63)
FINE_MID = 32
FINE_LIMITS = (8, 55)           # a preset outside this leaves too little fine range to track
LOCAL_SPAN = 8                  # the fine gain of osc.va is read from the preset less and plus this
LOCAL_HOLDS = (30e-9, 50e-9)
LAG_SPAN = 80e-9                # periods after the fine step used for the lag fit

COARSE_BITS = [f"coarse{k}" for k in range(7, -1, -1)]
FINE_BITS = [f"fine_t{k}" for k in range(14, -1, -1)] + ["fine_b1", "fine_b0"]
DIVIDER_BITS = ["p3", "p2", "p1", "p0", "ext", "align"]
TARGET_BITS = [f"target{k}" for k in range(15, -1, -1)]
TARGET_FRACTION = 10            # fraction bits of the filter's held target


class SimulationError(RuntimeError):
    pass


# CORNER

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path
    reltol: float = LOOP_RELTOL
    cpu: dict = field(default_factory=dict)
    wall: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST") if not os.environ.get(key)]
        if missing:
            raise SimulationError(f"not run by signoff: {' '.join(missing)} unset")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ.get("SIGNOFF_TEMP", "27")), Path(os.environ["SIGNOFF_DIR"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))


def divider_pins(divide):
    """p[3:0] and ext for a modulus, as the DIV register sets them."""
    if not 12 <= divide <= 18:
        raise ValueError(f"N = {divide} is outside 12 to 18")
    ext = divide < 16
    p = divide - 8 if ext else divide - 16
    return [(p >> bit) & 1 for bit in (3, 2, 1, 0)] + [int(ext)]


def code_levels(coarse, fine):
    """Bit levels for coarse7..coarse0 and fine_t14..fine_t0, fine_b1, fine_b0."""
    coarse_bits = [(coarse >> bit) & 1 for bit in range(7, -1, -1)]
    upper = fine >> 2
    thermometer = [int(upper > k) for k in range(14, -1, -1)]
    return coarse_bits + thermometer + [(fine >> 1) & 1, fine & 1]


# TOOLS

# Tools now running, so that a bench with runs side by side can stop them all when one fails. The
# lock also guards each corner's cpu and wall.
RUNNING = set()
TOOL_LOCK = threading.Lock()
STOPPED = threading.Event()


def run_tool(command, log, what, cwd=None):
    # The CPU time is the child's own rusage from wait4: with runs in other threads, the
    # process's children totals would also count theirs.
    before = os.times()
    with TOOL_LOCK:
        if STOPPED.is_set():
            raise SimulationError(f"{what} not started: the bench is stopping")
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=cwd)
        RUNNING.add(process)
    try:
        with process.stdout:
            output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    finally:
        with TOOL_LOCK:
            RUNNING.discard(process)
    after = os.times()
    Path(log).write_text(output)
    if process.returncode != 0:
        tail = "\n".join(output.splitlines()[-15:])
        raise SimulationError(f"{what} failed (exit {process.returncode}), see {log}\n{tail}")
    return output, usage.ru_utime + usage.ru_stime, after.elapsed - before.elapsed


def stop_tools():
    """Kill every tool that is running and refuse to start more."""
    with TOOL_LOCK:
        STOPPED.set()
        for process in RUNNING:
            try:
                os.kill(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass


def compile_oscillator(corner):
    target = corner.folder / "osc.osdi"
    run_tool(["openvaf", str(ROOT / "model/osc.va"), "-o", str(target)],
             corner.folder / "openvaf.log", "openvaf")
    return target


def compile_logic(corner, name, parameters):
    target = corner.folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "annlock_cosim", "-o", str(target)]
    command += [f"-Pannlock_cosim.{key}={value}" for key, value in parameters.items()]
    command += [str(ROOT / "model/annlock_cosim.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    run_tool(command, corner.folder / f"{name}.iverilog.log", "iverilog")
    return target


# A failed gmin step is not an error: ngspice goes on to source stepping, and says so when that
# fails too. Every wave file is also checked to reach its stop time.
NGSPICE_ERRORS = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
                            r"singular matrix|no such vector|cannot open|unable to open|mismatched xspice|"
                            r"(?<!gmin stepping )failed",
                            re.IGNORECASE | re.MULTILINE)


def run_deck(corner, name, text):
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    # ngspice runs in the corner's folder, which holds the logic's vvp: the netlist parser lowers
    # the case of d_cosim's sim_args, so the file is named there without a folder.
    output, cpu, wall = run_tool(["ngspice", "-b", str(deck)], corner.folder / f"{name}.log", f"ngspice {name}",
                                 cwd=corner.folder)
    found = NGSPICE_ERRORS.search(output)
    if found:
        line = output[output.rfind("\n", 0, found.start()) + 1:output.find("\n", found.end())]
        raise SimulationError(f"ngspice {name}: {line.strip()} (see {corner.folder / (name + '.log')})")
    with TOOL_LOCK:
        corner.cpu[name] = cpu
        corner.wall[name] = wall
    return deck


def kit_cells(corner, names):
    """Netlists of the kit cells the decks use, less those that the cell netlist already holds."""
    present = corner.netlist.read_text().lower()
    text = KIT_CELLS.read_text()
    cells = []
    for name in names:
        if f".subckt {name} " in present:
            continue
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not found:
            raise SimulationError(f"{name} is not in {KIT_CELLS}")
        cells.append(found.group(0))
    path = corner.folder / "kit_cells.spice"
    content = "\n\n".join(cells) + "\n"
    # Decks that run side by side share this file, so it is replaced whole and only when it changes:
    # a deck being read must never see it empty.
    if not path.exists() or path.read_text() != content:
        spare = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
        spare.write_text(content)
        os.replace(spare, path)
    return path


# ANALOG CORE ON TRANSISTORS

# Wires between the blocks, as the block benches estimate them. pd is centred for the fb wire: its
# offset follows the fb edge, and without the wire the loop holds about 8 ps late.
WIRES = ["* WIRES BETWEEN BLOCKS",
         "cw_ck_dco ck_dco 0 8f",
         "cw_fb fb 0 5f",
         "cw_dsp_ck dsp_ck 0 5f",
         "cw_bb_d bb_d 0 5f",
         "cw_bb_t bb_t 0 5f"]


def analog_core(corner, oscillator=None):
    """The nine blocks as wired in the loop, with the kit buffers on every logic pin.

    With oscillator given as (fit, osdi), osc.va stands in for the ring, the arrays and the bias.
    """
    if oscillator is None:
        core = core_instances()
    else:
        fit, _ = oscillator
        core = [f"ndco {' '.join(COARSE_BITS + FINE_BITS)} ck_dco dco_fit",
                f".model dco_fit osc {fit.parameters()} vdd={corner.vdd} edge_step=25e-12"]
    lines = [
        "* BLOCKS",
        "xref_buf ref_in ref ref_b ref_ck vdd 0 ref_buf",
        *core,
        "xdiv_fb ck_dco p3 p2 p1 p0 ext align fb vdd 0 div_fb",
        "xdiv8 ck_dco dsp_ck vdd 0 div8",
        "xpd ref ref_b fb ck_dco dsp_ck bb_d bb_t vdd 0 pd",
        "xout_buf ck_dco clk_out vdd 0 out_buf",
        "cspine clk_out 0 1p",
        "",
        *WIRES,
        "",
        "* LOGIC PINS",
        "* Buffers run from their own supply, so vsup carries the analog blocks and the spine alone.",
    ]
    for pin in COARSE_BITS + FINE_BITS + DIVIDER_BITS + ["en"]:
        lines.append(f"xbuf_{pin} drive_{pin} 0 0 vio vio {pin} {BUFFER}")
    for pin in ("ref_ck", "dsp_ck", "bb_d", "bb_t"):
        lines.append(f"xclk_{pin} {pin} 0 0 vio vio sense_{pin} {CLOCK_BUFFER}")
    return "\n".join(lines)


def deck_head(corner, title, oscillator=None):
    cells = kit_cells(corner, [BUFFER, CLOCK_BUFFER])
    lines = [title]
    if oscillator is not None:
        lines += [".control", f"pre_osdi {oscillator[1]}", ".endc"]
    lines += [f".include {corner.header}", f".include {corner.netlist}", f".include {cells}"]
    lines += ["", f"vsup vdd 0 {corner.vdd}", f"vio vio 0 {corner.vdd}"]
    return "\n".join(lines)


def control(corner, stop, tmax, vectors, data, reltol=1e-3):
    return f"""
.options method=trap bypass=0 reltol={reltol}
.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
tran {tmax / 10:.4g} {stop:.9g} 0 {tmax:.4g}
wrdata {data} {' '.join(vectors)}
.endc
.end
"""


def read_single(path, stop=None):
    """A wrdata file written with one time column and a header of vector names, ending at stop."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    if stop is not None and data[-1, 0] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {data[-1, 0] * 1e9:.3f} ns, before the stop at {stop * 1e9:.3f} ns")
    columns = {"t": data[:, 0]}
    for index, name in enumerate(names[1:], start=1):
        columns[name.lower()] = data[:, index]
    return columns


# OSCILLATOR ON TRANSISTORS

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def core_instances():
    """Bias, both arrays and the ring, as wired in every transistor deck."""
    return ["xbias en vbp vdd 0 bias",
            f"xcoarse {' '.join(COARSE_BITS)} vbp vr vdd 0 osc_coarse",
            f"xfine {' '.join(FINE_BITS)} vbp vr vdd 0 osc_fine",
            "xring vr ck_dco vdd 0 osc_ring"]


def oscillator_core():
    """Bias, arrays and ring as in the oscillator benches, with ck_dco loaded by its next stages."""
    return "\n".join([
        "* OSCILLATOR CORE",
        *core_instances(),
        "",
        "* NEXT STAGES ON CK_DCO",
        "* align holds div_fb at the start of its count and pd sees no feedback edge, so both load",
        "* ck_dco with their input stages alone and the load does not change from one period to the next.",
        "xdiv_fb ck_dco 0 0 0 0 0 vdd fb vdd 0 div_fb",
        "xdiv8 ck_dco dsp_ck vdd 0 div8",
        "xpd 0 vdd 0 ck_dco dsp_ck bb_d bb_t vdd 0 pd",
        "xout_buf ck_dco clk_out vdd 0 out_buf",
        "cspine clk_out 0 1p",
        WIRES[0], WIRES[1],
        "",
        "* LOGIC PINS",
        *[f"xbuf_{pin} drive_{pin} 0 0 vio vio {pin} {BUFFER}" for pin in COARSE_BITS + FINE_BITS + ["en"]],
    ])


def oscillator_run(corner, name, codes, holds=None):
    """Codes stepped inside one transient; the frequency over the last CODE_MEASURED of each hold.

    The first code is held twice and its first hold is dropped: the step from the all-zero
    operating point disturbs vbp for longer than one hold. Gives the frequencies, the wave and
    the start of each kept hold.
    """
    holds = [CODE_HOLD] * len(codes) if holds is None else list(holds)
    if len(holds) != len(codes):
        raise ValueError(f"{len(holds)} holds for {len(codes)} codes")
    codes = [codes[0]] + list(codes)
    holds = [CODE_START + CODE_HOLD] + holds
    edge = 50e-12
    starts = 0.2e-9 + np.concatenate(([0.0], np.cumsum(holds)[:-1]))
    ends = starts + np.array(holds)

    # every code bit steps from the all-zero operating point, which also kicks the ring
    levels = [code_levels(*code) for code in codes]
    sources = []
    for bit, pin in enumerate(COARSE_BITS + FINE_BITS):
        points, level = [(0, 0)], 0
        for start, code in zip(starts, levels):
            if code[bit] != level:
                points += [(start, level * corner.vdd), (start + edge, code[bit] * corner.vdd)]
                level = code[bit]
        sources.append(f"vdrive_{pin} drive_{pin} 0 {pwl(points)}")
    sources.append(f"vdrive_en drive_en 0 {corner.vdd}")

    text = "\n".join([
        deck_head(corner, f"oscillator codes for the loop at {corner.name}"),
        "", "* CODES AND STATIC PINS", *sources, "", oscillator_core(),
        control(corner, ends[-1], 1.25e-9 / 50, ["v(ck_dco)"], corner.folder / f"{name}.dat"),
    ])
    run_deck(corner, name, text)
    wave = read_single(corner.folder / f"{name}.dat", ends[-1])
    rises = measure.crossings(wave["t"], wave["v(ck_dco)"], corner.vdd / 2, "rise")
    # a long hold is read over its second half
    windows = [CODE_MEASURED if hold <= CODE_HOLD else hold / 2 for hold in holds[1:]]
    frequencies = np.array([whole_cycles(rises, end - window, end) for end, window in zip(ends[1:], windows)])
    return frequencies, wave, starts[1:]


def whole_cycles(rises, start, stop, group=8):
    """Frequency over whole filter-clock cycles (group periods each) ending at the last rise in the window.

    A window too short for one cycle, as at the slow end of the coarse sweep, takes its whole periods.
    """
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two rising edges between {start:g} and {stop:g} s")
    periods = (inside.size - 1) // group * group or inside.size - 1
    return periods / (inside[-1] - inside[-1 - periods])


def oscillator_frequencies(corner, name, codes):
    """Frequency at ck_dco for each (coarse, fine), stepped inside one transient."""
    return oscillator_run(corner, name, codes)[0]


@dataclass
class Fit:
    coarse_mid: int
    f_mid: float
    k_c: float
    k_f: float
    k_ff: float
    points: list
    lag_share: float = 0.0
    lag_tau: float = 0.0

    def frequency(self, coarse, fine):
        dc, df = coarse - self.coarse_mid, fine - FINE_MID
        return self.f_mid + self.k_c * dc + self.k_f * df + self.k_ff * df * df

    def parameters(self):
        return (f"f_mid={self.f_mid:.9g} coarse_mid={self.coarse_mid} fine_mid={FINE_MID} "
                f"k_c={self.k_c:.6g} k_f={self.k_f:.6g} k_ff={self.k_ff:.6g} "
                f"lag_share={self.lag_share:.4f} lag_tau={self.lag_tau:.4g}")

    def fine_for(self, target):
        """Fine code nearest the target at coarse_mid, from the fitted quadratic."""
        fines = np.arange(64)
        return int(fines[np.argmin(np.abs(self.frequency(self.coarse_mid, fines) - target))])

    def pin(self, coarse, fine, frequency):
        """Move f_mid so that the fit gives frequency at a possibly fractional fine code."""
        self.f_mid += frequency - self.frequency(coarse, fine)

    def localize(self, fine, k_f, frequency):
        """Take the fine step k_f read around fine, where the oscillator runs at frequency."""
        if not k_f > 0:
            raise MeasureError(f"fine step {k_f / 1e6:.4f} MHz around fine {fine} is not positive")
        self.k_f = float(k_f)
        self.f_mid = float(frequency - k_f * (fine - FINE_MID))


def local_steps(corner, name, presets):
    """Fine step and centre frequency around each preset (coarse, fine), from fine - 8 to fine + 8.

    The step from fine 0 to 63 averages over the whole array, and osc.va takes the step where the
    loop sits. Both are static: the ring's response to the sigma-delta's dither is not read here.
    """
    codes, holds = [], []
    for coarse, fine in presets:
        if not LOCAL_SPAN <= fine <= 63 - LOCAL_SPAN:
            raise MeasureError(f"fine {fine} leaves no room for the codes {LOCAL_SPAN} either side")
        codes += [(coarse, fine - LOCAL_SPAN), (coarse, fine + LOCAL_SPAN)]
        holds += list(LOCAL_HOLDS)
    frequencies = oscillator_run(corner, name, codes, holds)[0]
    below, above = frequencies[0::2], frequencies[1::2]
    return [(float(high - low) / (2 * LOCAL_SPAN), float(high + low) / 2) for low, high in zip(below, above)]


def step_lag(rises, step, before, after, log):
    """Lagged share and time constant of the step from fine 0 to 63.

    A step that gives no lag, or a share of a whole step or more, fails the bench: a model run
    without the lag would show less peaking than the circuit. A negative share is an overshoot,
    which the fast corner shows.
    """
    try:
        share, tau = measure.fit_lag(rises, step, step + LAG_SPAN, before, after)[:2]
    except MeasureError as error:
        raise MeasureError(f"NO LAG: the step from fine 0 to 63 gave no lag to fit ({error})") from None
    # fit_lag refuses a share outside -1 to 1 itself
    if share == 0:
        raise MeasureError("NO LAG: the step from fine 0 to 63 gave a lagged share of zero")
    return share, tau


def coarse_for(target, codes, frequencies):
    """Fractional coarse code at which a cubic through the swept points reaches the target.

    The frequency bends down with the code, so a straight line between two swept points lands one
    to three codes high and costs a second band run.
    """
    codes = np.asarray(codes, float)
    frequencies = np.asarray(frequencies, float)
    if codes.size != frequencies.size or codes.size < 4 or not np.all(np.isfinite(frequencies)):
        raise MeasureError(f"{frequencies.size} swept frequencies for {codes.size} codes, four or more finite needed")
    if not np.all(np.diff(frequencies) > 0):
        raise MeasureError("the oscillator is not monotonic in the coarse code")
    if not frequencies[0] < target < frequencies[-1]:
        raise MeasureError(f"{target / 1e6:.0f} MHz is outside the swept {frequencies[0] / 1e6:.0f} "
                           f"to {frequencies[-1] / 1e6:.0f} MHz")
    scale = codes[-1] - codes[0]
    curve = np.polyfit((codes - codes[0]) / scale, frequencies / target, 3)
    curve[-1] -= 1.0
    roots = [root.real * scale + codes[0] for root in np.roots(curve)
             if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
    if len(roots) != 1:
        raise MeasureError(f"the cubic through the sweep reaches {target / 1e6:.0f} MHz {len(roots)} times")
    return float(roots[0])


def fit_oscillator(corner, divide, log, local=True):
    """Coarse sweep, then codes around the target band; returns the fit and the preset codes.

    The band run steps fine from 0 to 63 and holds each long enough for vbp to recover, so the
    fine step comes from settled frequencies and the step response gives the lag of osc.va.
    Without local the fine step around the preset is left to localize_fit.
    """
    target = divide * REF_FREQUENCY
    sweep = [(coarse, FINE_MID) for coarse in COARSE_SWEEP]
    swept = oscillator_frequencies(corner, "osc_sweep", sweep)
    log(f"oscillator sweep at fine {FINE_MID}: " + ", ".join(
        f"coarse {coarse} {f / 1e6:.1f} MHz" for (coarse, _), f in zip(sweep, swept)))
    interpolated = coarse_for(target, COARSE_SWEEP, swept)
    coarse = int(round(interpolated))
    log(f"sweep interpolated: {target / 1e6:.0f} MHz at coarse {interpolated:.2f}")

    for attempt in range(3):
        coarse = min(max(coarse, 1), 254)
        codes = [(coarse + 1, FINE_MID)] + [(coarse, fine) for fine in FINE_POINTS]
        f, wave, starts = oscillator_run(corner, f"osc_band{attempt}", codes, [CODE_HOLD, *STEP_HOLDS])
        points = list(zip(codes, f))
        k_f = (f[2] - f[1]) / (FINE_POINTS[1] - FINE_POINTS[0])
        f_mid = f[1] + k_f * (FINE_MID - FINE_POINTS[0])
        # A straight line: the curvature over the fine span is below what 10 ns windows resolve.
        fit = Fit(coarse, float(f_mid), float(f[0] - f_mid), float(k_f), 0.0, points)
        log(f"oscillator at coarse {coarse}: " + ", ".join(
            f"({c}, {fn}) {value / 1e6:.3f} MHz" for (c, fn), value in points))
        if fit.k_c <= 0 or k_f <= 0:
            raise MeasureError(f"coarse step {fit.k_c / 1e6:.3f} MHz or fine step {k_f / 1e6:.4f} MHz is not positive")

        rises = measure.crossings(wave["t"], wave["v(ck_dco)"], corner.vdd / 2, "rise")
        fit.lag_share, fit.lag_tau = step_lag(rises, starts[2], f[1], f[2], log)
        if fit.lag_tau:
            log(f"fine step 0 to 63 at coarse {coarse}: {(1 - fit.lag_share) * 100:.0f} % at once, "
                f"the rest with a time constant of {fit.lag_tau * 1e9:.1f} ns")

        fine = fit.fine_for(target)
        if FINE_LIMITS[0] <= fine <= FINE_LIMITS[1]:
            if local:
                localize_fit(corner, fit, coarse, fine, log)
            return fit, coarse, fine
        shift = int(round((target - f_mid) / fit.k_c))
        coarse += shift if shift else (1 if fine > FINE_MID else -1)
    raise MeasureError(f"no coarse code puts {target / 1e6:.0f} MHz inside fine {FINE_LIMITS}")


def localize_fit(corner, fit, coarse, fine, log):
    (k_local, f_local), = local_steps(corner, "osc_local", [(coarse, fine)])
    log(f"fine step around fine {fine}: {k_local / 1e6:.4f} MHz, {(k_local / fit.k_f - 1) * 100:+.1f} % "
        f"against the step from fine 0 to 63")
    fit.localize(fine, k_local, f_local)


# REFERENCE

def reference_points(rises, vdd, rise=REF_EDGE):
    """Corners of a reference with the given rising edges, each falling midway to the next."""
    rises = np.asarray(rises, float)
    falls = np.append(0.5 * (rises[:-1] + rises[1:]), rises[-1] + REF_PERIOD / 2)
    points = [(0, 0)]
    for up, down in zip(rises, falls):
        points += [(up - rise / 2, 0), (up + rise / 2, vdd), (down - rise / 2, vdd), (down + rise / 2, 0)]
    return points


def reference_source(rises, vdd, rise=REF_EDGE):
    """PWL of a reference with the given rising edges, each falling midway to the next."""
    return pwl(reference_points(rises, vdd, rise))


def setup_period(divide):
    """Setup reference period at N, so that the watchdog's silent cycles span 1.5 times the first toggle.

    The logic sets NO_CLOCK after 16 reference cycles without an alive toggle from dsp_ck, and the
    first comes about 8 filter periods after enable. The chip's 50 MHz reference leaves room for
    it, and a setup reference must too, at the longest filter period of every N.
    """
    filter_period = 8 / (divide * REF_FREQUENCY)
    period = 1.5 * FIRST_TOGGLE * filter_period / WATCHDOG_CYCLES
    return float(np.ceil(period / 10e-12 - 1e-6) * 10e-12)


def setup_edges(count, period=SETUP_PERIOD):
    return period * (np.arange(count) + 0.5)


def tracking_edges(setup, first, count, step_index, step=STEP):
    """Setup edges, then the 50 MHz reference from first on, later by step from step_index on."""
    edges = np.append(setup, first + REF_PERIOD * np.arange(count))
    edges[len(setup) + step_index:] += step
    return edges


def placed_edges(count, step_edge=None, step=0.0):
    """Tracking edges in units of the reference period from the placed first edge, step later from step_edge on."""
    edges = REF_PERIOD * np.arange(count)
    if step_edge is not None:
        edges[step_edge:] += step
    return edges


def placed_reference(vdd, count, period):
    """The reference pin driven through 50 ohm, its tracking edges placed while the run is stopped.

    The setup edges run at period until the source is held at ref_hold. The tracking edges start
    at ref_shift, run at ref_scale times the reference period and come ref_step later once the
    control script sets it. All are DC sources that the script alters, so the source is a B-source
    reading their voltages.
    """
    # A B-source pwl carries its end segments on past the table, so both ends are made flat far out.
    def table(points):
        points = [(-10.0, 0.0)] + points[1:] + [(10.0, 0.0)]
        return ", ".join(f"{t:.9g}, {v:.6g}" for t, v in points)

    setup = reference_points(setup_edges(SETUP_EDGES, period), vdd, REF_EDGE)
    track = reference_points(placed_edges(count), vdd, REF_EDGE)
    return "\n".join([
        "* REFERENCE, 50 OHM SOURCE AND PIN",
        "vhold ref_hold 0 1",
        "vshift ref_shift 0 1",
        "vscale ref_scale 0 1",
        "vstep ref_step 0 0",
        f"bref ref_src 0 v = pwl(min(time, v(ref_hold)), {table(setup)})"
        f" + pwl((time - v(ref_shift)) / v(ref_scale) - v(ref_step), {table(track)})",
        "rref ref_src ref_in 50",
        f"cpin ref_in 0 {REF_PIN:.3g}",
    ])


# LOGIC IN CO-SIMULATION

LOGIC_OUTPUTS = COARSE_BITS + FINE_BITS + DIVIDER_BITS + ["bias_off", "lock"]


def logic_instance(vvp):
    outputs = " ".join(f"d_{pin}" for pin in LOGIC_OUTPUTS + TARGET_BITS)
    return f"""* LOGIC
alogic [d_ref_ck d_dsp_ck d_bb_d d_bb_t] [{outputs}] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay={LOGIC_DELAY}
abias_on d_bias_off d_en bias_on
.model bias_on d_inverter rise_delay=20e-12 fall_delay=20e-12"""


def target_probe(vdd):
    """The filter's held target on analog nodes, for the waveform file."""
    return "\n".join([
        "* TARGET PROBE",
        f".model target_probe dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50e-12 t_fall=50e-12",
        f"aprobe_target [{' '.join('d_' + bit for bit in TARGET_BITS)}] [{' '.join(TARGET_BITS)}] target_probe",
    ])


def logic_parameters(divide, coarse, fine, mode=2):
    return {"DIVIDE": divide, "COARSE": coarse, "FINE": fine, "KP_LOG2": KP_LOG2, "KI_SHIFT": KI_SHIFT,
            "KP_ACQ_LOG2": KP_LOG2, "KI_ACQ_SHIFT": KI_SHIFT, "MODE": mode,
            "RESET_CYCLES": RESET_CYCLES, "FROZEN_CYCLES": FROZEN_CYCLES}


# BEHAVIOURAL LOOP

def divider_model(divide, clock, reset, out, delay=60e-12):
    """A synchronous modulo-N counter of XSPICE flip-flops and look-up tables.

    Held cleared while reset is high; the first rising edge of out comes N clocks after release.
    """
    bits = 5
    names = [f"divs{k}" for k in range(bits)] + ["divrun"]
    tables = {name: [] for name in names + ["divout"]}
    for index in range(2 ** (bits + 1)):
        state, started = index & (2 ** bits - 1), index >> bits
        following = (state + 1) % divide if state < divide else 0
        started = started or following == 0
        for k in range(bits):
            tables[f"divs{k}"].append((following >> k) & 1)
        tables["divrun"].append(int(started))
        tables["divout"].append(int(started and following < divide // 2))
    inputs = " ".join(names)
    lines = []
    for name, table in tables.items():
        target = out if name == "divout" else name
        values = "".join(str(v) for v in table)
        lines.append(f"a{name}_next [{inputs}] {name}_next lut_{name}")
        lines.append(f".model lut_{name} d_lut table_values=\"{values}\" rise_delay=10e-12 fall_delay=10e-12")
        lines.append(f"a{name} {name}_next {clock} null {reset} {target} null divider_flop")
    lines.append(f".model divider_flop d_dff clk_delay={delay:.4g} reset_delay=60e-12 rise_delay=10e-12 fall_delay=10e-12")
    return "\n".join(lines)


def settling_dividers(divide, clock, align, fb, dsp, dsp_phase, fb_delay, dsp_delay):
    """div_fb and div8 of the settling run as one machine of XSPICE flip-flops and look-up tables.

    As on the die, align holds the feedback counter at the start of its count and the filter clock
    runs on. The counter leaves the hold on the clock edge that puts its first fb edge dsp_phase
    clocks ahead of a rise of dsp_ck, so every later fb edge meets dsp_ck where the transistor
    run's did. The first fb edge comes N to N + 7 clocks after align falls.
    """
    idle = 31
    release = (-1 - divide - dsp_phase) % 8
    names = [f"divs{k}" for k in range(5)] + ["divrun"] + [f"dsps{k}" for k in range(3)]
    tables = {name: [] for name in names + ["divout", "divdsp"]}
    for index in range(2 ** 10):
        state, started, count, held = index & 31, (index >> 5) & 1, (index >> 6) & 7, index >> 9
        following_count = (count + 1) % 8
        if held:
            following, started = idle, 0
        elif state >= divide:
            following, started = (0 if count == release else idle), 0
        else:
            following = (state + 1) % divide
            started = int(started or following == 0)
        for k in range(5):
            tables[f"divs{k}"].append((following >> k) & 1)
        tables["divrun"].append(started)
        for k in range(3):
            tables[f"dsps{k}"].append((following_count >> k) & 1)
        tables["divout"].append(int(started and following < divide // 2))
        tables["divdsp"].append(int(following_count < 4))
    inputs = " ".join(names + [align])
    lines = []
    for name, table in tables.items():
        target = {"divout": fb, "divdsp": dsp}.get(name, name)
        values = "".join(str(v) for v in table)
        lines.append(f"a{name}_next [{inputs}] {name}_next lut_{name}")
        lines.append(f".model lut_{name} d_lut table_values=\"{values}\" rise_delay=10e-12 fall_delay=10e-12")
        flop = "dsp_flop" if name == "divdsp" else "divider_flop"
        lines.append(f"a{name} {name}_next {clock} null null {target} null {flop}")
    lines.append(f".model divider_flop d_dff clk_delay={fb_delay:.4g} rise_delay=10e-12 fall_delay=10e-12")
    lines.append(f".model dsp_flop d_dff clk_delay={dsp_delay:.4g} rise_delay=10e-12 fall_delay=10e-12")
    return "\n".join(lines)


def model_deck(corner, name, fit, vvp, osdi, edges, stop, divide):
    vdd = corner.vdd
    outputs = [pin for pin in COARSE_BITS + FINE_BITS]
    return f"""behavioural loop {name} at {corner.name}
.control
pre_osdi {osdi}
.endc

vsup vdd 0 {vdd}
vref ref_src 0 {reference_source(edges, vdd)}
rref ref_src ref_in 50
cpin ref_in 0 {REF_PIN:.3g}

* BRIDGES
.model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=60e-12 t_fall=60e-12
.model probe dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1e-12 t_fall=1e-12
aref [ref_in] [d_ref_ck] sense

* OSCILLATOR
ndco {' '.join(outputs)} ck_dco dco_fit
.model dco_fit osc {fit.parameters()} vdd={vdd}
adco [ck_dco] [d_ck] sense
acodes [{' '.join('d_' + pin for pin in outputs)}] [{' '.join(outputs)}] drive

* DIVIDERS
adiv8 d_ck d_dsp_ck div8
.model div8 d_fdiv div_factor=8 high_cycles=4 i_count=0 rise_delay=80e-12 fall_delay=80e-12
{divider_model(divide, 'd_ck', 'd_align', 'd_fb')}

* DETECTOR
adecide d_ref_ck d_fb null null d_q null decision
.model decision d_dff clk_delay=300e-12 rise_delay=10e-12 fall_delay=10e-12
atoggle d_tn d_fb null null d_t d_tn toggle
.model toggle d_dff clk_delay=350e-12 rise_delay=10e-12 fall_delay=10e-12
adsp_n d_dsp_ck d_dsp_n dsp_invert
.model dsp_invert d_inverter rise_delay=20e-12 fall_delay=20e-12
aretime_d d_q d_dsp_n null null d_bb_d null retime
aretime_t d_t d_dsp_n null null d_bb_t null retime
.model retime d_dff clk_delay=150e-12 rise_delay=10e-12 fall_delay=10e-12

{logic_instance(vvp)}

* PROBES
aprobe [d_ref_ck d_fb d_bb_t d_align d_lock] [ref fb bb_t align lock] probe
{control(corner, stop, 1 / (divide * REF_FREQUENCY) / 50,
         ['v(ref)', 'v(fb)', 'v(bb_t)', 'v(align)', 'v(ck_dco)'] + [f'v({pin})' for pin in COARSE_BITS + FINE_BITS],
         corner.folder / f"{name}.dat")}"""


def logic_pins(corner):
    """Kit clock buffers ahead of the bridges into the logic, as on the die."""
    vdd = corner.vdd
    return "\n".join([
        "* LOGIC PINS",
        "* Buffers run from their own supply, so vsup carries the analog blocks and the spine alone.",
        *[f"xclk_{pin} {pin} 0 0 vio vio sense_{pin} {CLOCK_BUFFER}" for pin in ("ref_ck", "dsp_ck", "bb_d", "bb_t")],
        f".model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10e-12 fall_delay=10e-12",
        f".model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=60e-12 t_fall=60e-12",
        "asense [sense_ref_ck sense_dsp_ck sense_bb_d sense_bb_t] [d_ref_ck d_dsp_ck d_bb_d d_bb_t] sense",
    ])


def placed_transistor_deck(corner, name, vvp, divide, lead, cycles, step):
    """The whole loop on transistors with the placed reference."""
    outputs = " ".join(f"d_{pin}" for pin in LOGIC_OUTPUTS[:-2])
    drives = " ".join(f"drive_{pin}" for pin in LOGIC_OUTPUTS[:-2])
    vectors = ["v(ref)", "v(fb)", "v(bb_t)", "v(bb_d)", "v(align)", "v(ck_dco)", "v(dsp_ck)", "v(xpd.q)", "i(vsup)"]
    vectors += [f"v({pin})" for pin in FINE_BITS + COARSE_BITS + TARGET_BITS]
    core = analog_core(corner)
    return "\n".join([
        deck_head(corner, f"closed loop {name} on transistors at {corner.name}"),
        "",
        placed_reference(corner.vdd, lead + cycles + 1, setup_period(divide)),
        "",
        core[:core.index("* LOGIC PINS")],
        logic_pins(corner),
        *[f"xbuf_{pin} drive_{pin} 0 0 vio vio {pin} {BUFFER}" for pin in COARSE_BITS + FINE_BITS + DIVIDER_BITS + ["en"]],
        f"adrive [{outputs} d_en] [{drives} drive_en] drive",
        target_probe(corner.vdd),
        "",
        logic_instance(vvp),
        placed_control(corner, 1 / (divide * REF_FREQUENCY) / 50, vectors, corner.folder / f"{name}.dat",
                       divide, lead, cycles, step, setup_period(divide), reltol=corner.reltol,
                       lead_data=corner.folder / f"{name}_lead.dat"),
    ])


def transistor_deck(corner, name, vvp, edges, stop, divide, oscillator=None):
    vdd = corner.vdd
    outputs = " ".join(f"d_{pin}" for pin in LOGIC_OUTPUTS[:-2])
    drives = " ".join(f"drive_{pin}" for pin in LOGIC_OUTPUTS[:-2])
    vectors = ["v(ref)", "v(fb)", "v(bb_t)", "v(bb_d)", "v(align)", "v(ck_dco)", "i(vsup)"]
    vectors += [f"v({pin})" for pin in FINE_BITS + COARSE_BITS]
    return "\n".join([
        deck_head(corner, f"closed loop {name} on transistors at {corner.name}", oscillator),
        "",
        "* REFERENCE, 50 OHM SOURCE AND PIN",
        f"vref ref_src 0 {reference_source(edges, vdd)}",
        "rref ref_src ref_in 50",
        f"cpin ref_in 0 {REF_PIN:.3g}",
        "",
        analog_core(corner, oscillator),
        "",
        "* BRIDGES",
        f".model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10e-12 fall_delay=10e-12",
        f".model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=60e-12 t_fall=60e-12",
        "asense [sense_ref_ck sense_dsp_ck sense_bb_d sense_bb_t] [d_ref_ck d_dsp_ck d_bb_d d_bb_t] sense",
        f"adrive [{outputs} d_en] [{drives} drive_en] drive",
        "",
        logic_instance(vvp),
        control(corner, stop, 1 / (divide * REF_FREQUENCY) / 50, vectors, corner.folder / f"{name}.dat",
                reltol=corner.reltol),
    ])


@dataclass
class Dividers:
    """Divider timing read from the loop on transistors, for the behavioural dividers."""
    fb_delay: float             # ck_dco rise to fb rise, both at vdd/2
    fb_edge: float              # fb 20-80 % rise
    dsp_delay: float            # ck_dco rise to dsp_ck rise
    dsp_edge: float
    dsp_phase: int              # ck_dco rises from the one that launches fb to the one that launches dsp_ck
    phases: np.ndarray = None   # the same for every fb edge from the first aligned one


def settling_deck(corner, name, fit, vvp, osdi, divide, lead, cycles, step, dividers, scale, late):
    """osc.va and behavioural dividers, ref_buf and pd on transistors, the same logic and reference."""
    vdd = corner.vdd
    codes = COARSE_BITS + FINE_BITS
    # A dac_bridge ramps linearly over t_rise, so its 50 % point comes t_rise / 2 after the event.
    fb_ramp = dividers.fb_edge / 0.6
    dsp_ramp = dividers.dsp_edge / 0.6
    # The flops add their own 10 ps output delay and the bridge on ck_dco 1 ps.
    fb_delay = max(dividers.fb_delay - 11e-12 - fb_ramp / 2, 1e-12)
    dsp_delay = max(dividers.dsp_delay - 11e-12 - dsp_ramp / 2, 1e-12)
    dividers_text = settling_dividers(divide, "d_ck", "d_align", "d_fb_div", "d_dsp_div", int(dividers.phases[0]),
                                      fb_delay, dsp_delay)
    vectors = ["v(ref)", "v(fb)", "v(bb_t)", "v(align)", "v(ck_dco)", "v(dsp_ck)", "v(xpd.q)"]
    vectors += [f"v({pin})" for pin in FINE_BITS + COARSE_BITS + TARGET_BITS]
    # KLU stalls at the first time point with osc.va driving the detector, so this run keeps the
    # default sparse solver.
    cells = kit_cells(corner, [BUFFER, CLOCK_BUFFER])
    return "\n".join([
        f"settling run {name} at {corner.name}",
        ".control", f"pre_osdi {osdi}", ".endc",
        f".include {corner.header}", f".include {corner.netlist}", f".include {cells}",
        "", f"vsup vdd 0 {vdd}", f"vio vio 0 {vdd}", "",
        placed_reference(vdd, lead + match_stride(divide) * (MATCH_TRIES - 1) + cycles + 1, setup_period(divide)),
        "",
        "* BLOCKS ON TRANSISTORS",
        "xref_buf ref_in ref ref_b ref_ck vdd 0 ref_buf",
        "xpd ref ref_b fb ck_dco dsp_ck bb_d bb_t vdd 0 pd",
        "",
        "* OSCILLATOR",
        "* The bridge into the dividers sees each edge of ck_dco within edge_step. Finer steps than",
        "* 2 ps cost several times the run time with pd on transistors.",
        f"ndco {' '.join(codes)} ck_dco dco_fit",
        f".model dco_fit osc {fit.parameters()} vdd={vdd} edge_step=2e-12",
        "",
        "* DIVIDERS",
        ".model dco_sense adc_bridge in_low={0} in_high={0} rise_delay=1e-12 fall_delay=1e-12".format(vdd / 2),
        "adco [ck_dco] [d_ck] dco_sense",
        dividers_text,
        f".model fb_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise={fb_ramp:.4g} t_fall={fb_ramp:.4g}",
        f".model dsp_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise={dsp_ramp:.4g} t_fall={dsp_ramp:.4g}",
        "afb [d_fb_div] [fb] fb_drive",
        "adsp [d_dsp_div] [dsp_ck] dsp_drive",
        "",
        logic_pins(corner),
        f"acodes [{' '.join('d_' + pin for pin in codes)}] [{' '.join(codes)}] drive",
        f".model probe dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=10e-12 t_fall=10e-12",
        "aprobe [d_align] [align] probe",
        target_probe(vdd),
        "",
        logic_instance(vvp),
        placed_control(corner, 1 / (divide * REF_FREQUENCY) / 50, vectors, corner.folder / f"{name}.dat",
                       divide, lead, cycles, step, setup_period(divide), scale=scale, late=late,
                       reltol=corner.reltol, klu=False),
    ])


def match_stride(divide):
    """Reference cycles after which fb meets dsp_ck at the same phase again."""
    return int(np.lcm(divide, 8) // divide)


def placed_control(corner, tmax, vectors, data, divide, lead, cycles, step, period, scale=None, late=None,
                   reltol=1e-3, klu=True, lead_data=None):
    """One transient that stops to place the tracking reference on the second aligned fb edge.

    The setup reference is held low after the edge that releases align. The first fb edge after
    the release and the N oscillator periods that follow it give the feedback period, and the
    reference then runs at that period (or at scale times the reference period, where given),
    reaching the detector with the next fb edge. The decision of the first fb edge meets a
    reference held low, before the filter tracks.

    The step comes at tracking edge lead. With late given, it comes instead at the first edge from
    lead on whose previous decision was late (True) or early (False), trying only edges that meet
    dsp_ck at the lead's phase.

    With lead_data the run writes what it holds when it stops for the step, and then its
    placement beside it, so that a run of its lead cycles can start while this one goes on.
    """
    vh = corner.vdd / 2
    placed = "setup align_fall release hold fb_first period ref_delay scale shift step_edge t_end"
    early = "" if lead_data is None else f"wrdata {lead_data} {' '.join(vectors)}\nprint {placed} > {lead_place(lead_data)}"

    stride = match_stride(divide)
    extra = 0 if late is None else stride * (MATCH_TRIES - 1)
    guard = PLACE_GUARD_EDGES * period
    limit = guard + (lead + extra + cycles + 8) * REF_PERIOD
    if scale is None:
        wait = "fb_first + 3n"
        measured = "\n".join([
            f"meas tran dco_first when v(ck_dco)={vh} rise=1 td=$&align_fall",
            f"meas tran dco_last when v(ck_dco)={vh} rise={divide + 1} td=$&align_fall",
            "let period = dco_last - dco_first",
            f"let scale = period / {REF_PERIOD:.9g}"])
    else:
        wait = "fb_first + 1n"
        measured = f"let scale = {scale:.12g}\nlet period = scale * {REF_PERIOD:.9g}"
    if late is None:
        decision = f"""let check = shift + scale * (step_edge - 0.25) * {REF_PERIOD:.9g}
delete all
stop when time > $&check
resume"""
    else:
        # The source is read at mid-low before the candidate edge, where its level does not depend
        # on the step, and the detector's latch still holds the decision of the edge before.
        decision = f"""let wanted = {int(late)}
let found = 0
while found = 0
  let check = shift + scale * (step_edge - 0.25) * {REF_PERIOD:.9g}
  delete all
  stop when time > $&check
  resume
  let last = length(time) - 1
  let decided = 0
  if v(xpd.q)[last] > {vh}
    let decided = 1
  end
  if decided = wanted
    let found = 1
  else
    let step_edge = step_edge + {stride}
    if step_edge > {lead + extra}
      echo "placement failed: no decision like the transistor run's at the lead's phase of dsp_ck within {extra} cycles"
      quit
    end
  end
end"""
    return f"""
.options method=trap bypass=0 reltol={reltol}
.control
set num_threads=1
set numdgt=12
{"option klu" if klu else ""}
set wr_singlescale
set wr_vecnames

* ALIGN
stop when v(align) > {vh}
stop when time > {guard:.6g}
tran {tmax / 10:.4g} {limit:.9g} 0 {tmax:.4g}
let last = length(time) - 1
if v(align)[last] < {vh}
  echo "placement failed: align did not rise within {guard * 1e9:.0f} ns"
  quit
end
delete all
stop when v(align) < {vh}
let guard = time[last] + 100n
stop when time > $&guard
resume
let last = length(time) - 1
if v(align)[last] > {vh}
  echo "placement failed: align did not fall within 100 ns"
  quit
end

* HOLD THE SETUP REFERENCE AFTER THE RELEASE
let setup = {period:.6g}
meas tran align_fall when v(align)={vh} fall=last
let release = (floor(align_fall / setup - 0.5) + 0.5) * setup
let hold = release + 0.75 * setup
alter vhold dc = $&hold

* FIRST ALIGNED FB EDGE
delete all
let guard = align_fall + {2 * REF_PERIOD:.6g}
stop when v(fb) < {vh}
stop when time > $&guard
resume
delete all
stop when v(fb) > {vh}
stop when time > $&guard
resume
let last = length(time) - 1
if v(fb)[last] < {vh}
  echo "placement failed: no feedback edge within two reference periods of the release"
  quit
end
meas tran fb_first when v(fb)={vh} rise=last
let wait = {wait}
delete all
stop when time > $&wait
resume

* PLACE THE TRACKING REFERENCE
{measured}
meas tran ref_delay trig v(ref_src) val={vh} rise=3 targ v(ref) val={vh} rise=3
let shift = fb_first + {REF_PERIOD:.9g} * scale - ref_delay
alter vshift dc = $&shift
alter vscale dc = $&scale

* STEP
let step_edge = {lead}
{decision}
alter vstep dc = {step:.6g}
* The stop time goes into the command with six digits, so it is rounded up to a whole ns.
let t_end = floor((shift + scale * ((step_edge + {cycles - 1}) * {REF_PERIOD:.9g} + ({step:.6g})) + ref_delay + 3n) / 1n + 1) * 1n
print {placed}
{early}
delete all
stop when time > $&t_end
resume
wrdata {data} {' '.join(vectors)}
.endc
.end
"""


# PLACED RUNS

PLACEMENT = re.compile(r"^(setup|align_fall|release|hold|fb_first|period|ref_delay|scale|shift|step_edge|t_end) = (\S+)$",
                       re.MULTILINE)


def placement(log):
    """The values that the control script printed when it placed the reference."""
    found = {name: float(value) for name, value in PLACEMENT.findall(log)}
    missing = [name for name in ("align_fall", "release", "fb_first", "period", "ref_delay", "scale", "shift", "t_end")
               if name not in found]
    if missing:
        raise MeasureError(f"the run printed no placement for {' '.join(missing)}")
    # runs before the setup period followed N printed neither it nor the step edge
    found.setdefault("setup", SETUP_PERIOD)
    if not 0 <= found["align_fall"] - found["release"] < 0.5 * found["setup"]:
        raise MeasureError(f"align fell {(found['align_fall'] - found['release']) * 1e9:.2f} ns after a reference edge")
    return found


@dataclass
class Placed:
    """A placed run: the phase error at every tracking reference edge, and where the step falls."""
    times: np.ndarray           # tracking reference edges at the detector
    errors: np.ndarray          # fb minus ref at the detector
    wave: dict
    place: dict
    fb: np.ndarray
    ref: np.ndarray
    step_time: float
    lead: int                   # tracking edge that carries the step


def placed_run(corner, name, text, lead, cycles, step):
    run_deck(corner, name, text)
    return read_placed(corner, name, lead, step, cycles)


def lead_place(lead_data):
    return Path(lead_data).with_suffix(".place")


def placed_run_early(corner, name, text, lead, cycles, step, slots):
    """Start a placed run on one of the slots; return its future and its lead cycles once written.

    The run writes its waveforms and placement when it stops for the step (placed_control's
    lead_data). A run that ends without them fails here.
    """
    data = corner.folder / f"{name}_lead.dat"
    for path in (data, lead_place(data)):
        path.unlink(missing_ok=True)
    future = slots.submit(placed_run, corner, name, text, lead, cycles, step)
    while True:
        ended = future.done()
        try:
            return future, read_lead(corner, name, lead, step)
        except MeasureError as error:
            if ended:
                future.result()
                raise MeasureError(f"{name} ended without its lead cycles: {error}") from None
        try:
            future.exception(timeout=2)
        except concurrent.futures.TimeoutError:
            pass


def read_lead(corner, name, lead, step):
    """The cycles before the step that a placed run wrote when it stopped for it."""
    data = corner.folder / f"{name}_lead.dat"
    try:
        text = lead_place(data).read_text()
    except OSError as error:
        raise MeasureError(f"{lead_place(data)}: {error}") from None
    place = placement(text)
    lead = int(round(place.get("step_edge", lead)))
    check = place["shift"] + place["scale"] * (lead - 0.25) * REF_PERIOD
    return placed_from(corner, name, place, read_single(data, check), lead, step, 0)


def read_placed(corner, name, lead, step, cycles=None):
    """A finished placed run from its log and waveforms; cycles None takes what the run holds.

    The step comes at lead unless the run printed another step edge.
    """
    place = placement((corner.folder / f"{name}.log").read_text())
    lead = int(round(place.get("step_edge", lead)))
    wave = read_single(corner.folder / f"{name}.dat", place["t_end"])
    return placed_from(corner, name, place, wave, lead, step, cycles)


def placed_from(corner, name, place, wave, lead, step, cycles):
    ref, fb, times, errors = loop_response(corner, wave)
    first = place["shift"] + place["ref_delay"]
    keep = times > first - 1e-9
    times, errors = times[keep], errors[keep]
    if cycles is None:
        cycles = times.size - lead
    edges = first + place["scale"] * placed_edges(lead + cycles + 1, lead, step)
    if times.size != lead + cycles or np.max(np.abs(times - edges[:-1]), initial=0) > 0.5e-9:
        raise MeasureError(f"{name}: {times.size} phase errors from the placed reference on, {lead + cycles} expected")
    return Placed(times, errors, wave, place, fb, ref, edges[lead] - 1e-9, lead)


# RUNS AND FIGURES

@dataclass
class LoopRun:
    times: np.ndarray           # reference edges at the detector
    errors: np.ndarray          # fb minus ref at the detector
    wave: dict
    fb: np.ndarray = None
    ref: np.ndarray = None
    step_time: float = 0.0
    held_start: float = 0.0


def loop_response(corner, wave):
    level = corner.vdd / 2
    ref = measure.crossings(wave["t"], wave["v(ref)"], level, "rise")
    fb = measure.crossings(wave["t"], wave["v(fb)"], level, "rise")
    times, errors = measure.phase_errors_at(ref, fb)
    return ref, fb, times, errors


def first_rise_after(times, start, within):
    after = times[(times > start) & (times < start + within)]
    if after.size == 0:
        raise MeasureError(f"no edge within {within * 1e9:.1f} ns after {start * 1e9:.3f} ns")
    return after[0]


@dataclass
class Frozen:
    release: float              # reference source edge that releases align
    fb_first: float             # first feedback edge after the release, at the detector
    ref_delay: float            # reference source to detector input
    f_dco: float                # oscillator at the preset codes, filter frozen


def frozen_run(corner, name, deck, edges):
    """Where align releases div_fb and where its first feedback edge lands."""
    run_deck(corner, name, deck(name, edges, FROZEN_STOP))
    wave = read_single(corner.folder / f"{name}.dat", FROZEN_STOP)
    level = corner.vdd / 2
    t = wave["t"]

    rises = measure.crossings(t, wave["v(align)"], level, "rise")
    falls = measure.crossings(t, wave["v(align)"], level, "fall")
    if rises.size == 0 or falls.size == 0 or falls[-1] < rises[0]:
        raise MeasureError(f"align did not pulse in the frozen run {name}")
    release = edges[edges < falls[-1]][-1]
    if falls[-1] - release > 0.5 * SETUP_PERIOD:
        raise MeasureError(f"align fell {(falls[-1] - release) * 1e9:.2f} ns after a reference edge")

    ref = measure.crossings(t, wave["v(ref)"], level, "rise")
    fb = measure.crossings(t, wave["v(fb)"], level, "rise")
    fb_first = first_rise_after(fb, falls[-1], 2 * REF_PERIOD)
    ref_delay = float(np.median([first_rise_after(ref, edge, SETUP_PERIOD / 2) - edge for edge in edges[:-1]
                                 if edge < FROZEN_STOP - SETUP_PERIOD]))

    # oscillator over the frozen span, after the preset codes have reached the arrays
    changes = measure.merged_crossings(t, [wave[f"v({pin})"] for pin in COARSE_BITS + FINE_BITS], level, 1e-9)
    settled = changes[changes < rises[0]][-1] + 10e-9 if np.any(changes < rises[0]) else 10e-9
    settled = max(settled, rises[0] - FROZEN_WINDOW)
    f_dco = measure.frequency(t, wave["v(ck_dco)"], level, settled, rises[0])
    return Frozen(release, fb_first, ref_delay, f_dco)


class Loop:
    """One loop, behavioural or on transistors, at fixed preset codes."""

    def __init__(self, corner, kind, divide, coarse, fine, fit=None, osdi=None, oscillator=None, log=print):
        self.corner, self.kind, self.divide = corner, kind, divide
        self.coarse, self.fine = coarse, fine
        self.fit, self.osdi, self.oscillator, self.log = fit, osdi, oscillator, log
        self.vvp = compile_logic(corner, f"{kind}_logic", logic_parameters(divide, coarse, fine))
        self.setup = setup_edges(int(FROZEN_STOP / SETUP_PERIOD) + 1)

    def deck(self, name, edges, stop):
        if self.kind == "model":
            return model_deck(self.corner, name, self.fit, self.vvp, self.osdi, edges, stop, self.divide)
        return transistor_deck(self.corner, name, self.vvp, edges, stop, self.divide, self.oscillator)

    def frozen(self):
        frozen = frozen_run(self.corner, f"{self.kind}_frozen", self.deck, self.setup)
        self.log(f"{self.kind} frozen run: oscillator {frozen.f_dco / 1e6:.4f} MHz at ({self.coarse}, {self.fine}), "
                 f"align released by the reference edge at {frozen.release * 1e9:.2f} ns, "
                 f"first fb at {frozen.fb_first * 1e9:.3f} ns")
        return frozen

    def closed(self, frozen, lead=LEAD_CYCLES, cycles=SETTLE_CYCLES + HELD_CYCLES, name="closed"):
        """The closed run, its reference placed on the frozen run's first aligned feedback edge.

        The reference steps STEP later after lead cycles, and the run goes on for cycles more.
        """
        setup = self.setup[self.setup <= frozen.release]
        count = lead + cycles + 1
        edges = tracking_edges(setup, frozen.fb_first - frozen.ref_delay, count, lead)
        name = f"{self.kind}_{name}"
        stop = edges[-1] + 0.25 * REF_PERIOD
        run_deck(self.corner, name, self.deck(name, edges, stop))
        wave = read_single(self.corner.folder / f"{name}.dat", stop)

        ref, fb, times, errors = loop_response(self.corner, wave)
        tracking = edges[len(setup):] + frozen.ref_delay
        start, step_time = tracking[0] - 1e-9, tracking[lead] - 1e-9
        keep = times > start
        run = LoopRun(times[keep], errors[keep], wave, fb, ref[ref > start], step_time)
        if run.times.size < count - 1:
            raise MeasureError(f"{run.times.size} phase errors after alignment, {count - 1} expected")
        run.held_start = run.times[-min(HELD_CYCLES, cycles) - 1]
        self.log(f"{self.kind} {name.split('_')[-1]} run, phase error from alignment: " +
                 " ".join(f"{e * 1e12:.1f}" for e in run.errors) + " ps")
        return run


def held_errors(run):
    held = run.errors[-HELD_CYCLES:]
    if run.errors.size < HELD_CYCLES or run.times[-HELD_CYCLES] <= run.step_time:
        raise MeasureError("fewer than 32 reference cycles after the step")
    return held


def settle(run):
    """Settling time after the step, which must end before the held cycles begin."""
    held = held_errors(run)
    settled = measure.settling_time(run.times, run.errors, run.step_time, SETTLE_BAND, float(np.mean(held)))
    held_start = run.times[-HELD_CYCLES]
    if run.step_time + settled > held_start:
        raise MeasureError(f"settled {settled * 1e9:.1f} ns after the step, inside the held cycles that begin "
                           f"{(held_start - run.step_time) * 1e9:.1f} ns after it")
    return settled


def fine_code(corner, wave):
    bits = np.array([wave[f"v({pin})"] > corner.vdd / 2 for pin in FINE_BITS])
    return 4 * bits[:15].sum(axis=0) + 2 * bits[15] + bits[16]


def target_steps(corner, wave):
    """The filter's held target in its own least steps (2^-10 fine code), from the probe bits."""
    missing = [bit for bit in TARGET_BITS if f"v({bit})" not in wave]
    if missing:
        raise MeasureError(f"the waveforms hold no target probe ({len(missing)} of {len(TARGET_BITS)} bits missing)")
    bits = np.array([wave[f"v({bit})"] > corner.vdd / 2 for bit in TARGET_BITS], dtype=np.int64)
    weights = 2 ** np.arange(len(TARGET_BITS) - 1, -1, -1, dtype=np.int64)
    return weights @ bits


def target_code(corner, wave):
    return target_steps(corner, wave) / 2 ** TARGET_FRACTION


def target_moves(corner, run):
    """Moves of the filter's target after alignment, with the bb_t toggles that lead to them.

    The fine pins dither by one code at every dsp_ck edge, so the filter is judged by its target.
    """
    level = corner.vdd / 2
    wave = run.wave
    target_steps(corner, wave)
    changes = measure.merged_crossings(wave["t"], [wave[f"v({bit})"] for bit in TARGET_BITS], level, 1e-9)
    changes = changes[changes > run.times[0]]
    toggles = np.sort(np.concatenate([measure.crossings(wave["t"], wave["v(bb_t)"], level, edge)
                                      for edge in ("rise", "fall")]))
    return changes, toggles


def latency(corner, run):
    """Feedback edge to the dsp_ck edge that loads the filter, read on the target."""
    changes, toggles = target_moves(corner, run)
    return measure.latencies(run.fb, toggles, changes)


def gate(corner, run, divide):
    """The count, the target's moves before the step and its corrections after it, in a run started in lock."""
    wave = run.wave
    dco = measure.crossings(wave["t"], wave["v(ck_dco)"], corner.vdd / 2, "rise")
    fb = run.fb[run.fb > run.place["fb_first"] - 0.1e-9]
    counts = measure.cycle_counts(dco, fb)

    changes, toggles = target_moves(corner, run)
    changes = changes[changes < wave["t"][-1] - 1e-9]
    if changes.size == 0:
        raise MeasureError("the filter's target never moved, so the loop made no correction")
    steps = measure.code_steps(wave["t"], target_steps(corner, wave), changes)
    causes = changes - measure.latencies(run.fb, toggles, changes)
    after = causes > run.step_time
    errors = np.array([run.errors[np.argmin(np.abs(run.times - cause))] for cause in causes[after]])
    return measure.lock_gate(counts, divide, steps[~after], steps[after], errors,
                             measure.flip_point(*decisions(corner, run)))


def dividers_of(corner, run, divide):
    wave = run.wave
    t, level = wave["t"], corner.vdd / 2
    dco = measure.crossings(t, wave["v(ck_dco)"], level, "rise")
    start = run.place["fb_first"] - 0.1e-9
    fb = run.fb[run.fb > start]
    dsp = measure.crossings(t, wave["v(dsp_ck)"], level, "rise")
    dsp = dsp[dsp > start]
    fb_delays, _ = measure.launch_delays(dco, fb)
    dsp_delays, _ = measure.launch_delays(dco, dsp)
    phase, phases = measure.launch_phase(dco, fb, dsp)
    if divide % 8 == 0 and np.any(phases != phase):
        raise MeasureError(f"dsp_ck moves against fb at N = {divide}: phases {sorted(set(phases.tolist()))}")
    return Dividers(float(np.median(fb_delays)), measure.edge_time(t, wave["v(fb)"], corner.vdd),
                    float(np.median(dsp_delays)), measure.edge_time(t, wave["v(dsp_ck)"], corner.vdd), phase, phases)


def decisions(corner, run):
    """Phase errors and the decisions on them, read from the detector's latch 2 ns after fb.

    A cycle whose latch is read after the run's end is left out.
    """
    wave = run.wave
    fb = np.array([run.fb[np.argmin(np.abs(run.fb - time))] for time in run.times])
    index = np.searchsorted(wave["t"], fb + 2e-9)
    inside = index < wave["t"].size
    return run.errors[inside], wave["v(xpd.q)"][index[inside]] > corner.vdd / 2


def mean_code(corner, run, start, stop, reader=fine_code):
    """Time-weighted fine code over a span, on the pins unless reader reads the target."""
    t = run.wave["t"]
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples in the span")
    code = reader(corner, run.wave)[inside].astype(float)
    times = t[inside]
    return float(np.sum(0.5 * (code[1:] + code[:-1]) * np.diff(times)) / (times[-1] - times[0]))


def flip(errors, late, name, log):
    """Print the detector's flip point where the decisions give one, else say why not."""
    try:
        print(f"{name} = {measure.flip_point(errors, late) * 1e12:.2f}")
    except MeasureError as error:
        log(f"no {name}: {error}")


def recovered(run):
    return measure.recovered_phase(run.times, run.errors, run.step_time, SHORT_CYCLES)


def analog_power(corner, run):
    wave = run.wave
    return measure.average_power(wave["t"], wave["i(vsup)"], corner.vdd, run.times[0], wave["t"][-1])


# BENCHES

def describe(fit, coarse, fine, corner, log):
    log(f"osc.va fitted at {corner.name}: {fit.f_mid / 1e6:.3f} MHz at ({fit.coarse_mid}, {FINE_MID}), "
        f"coarse step {fit.k_c / 1e6:.3f} MHz, fine step {fit.k_f / 1e6:.4f} MHz, lag {fit.lag_share:.2f} "
        f"of a code step with {fit.lag_tau * 1e9:.1f} ns; preset ({coarse}, {fine})")


def plot(corner, runs, divide, path, title):
    """Phase error and fine code of one or more runs, each given as (run, label)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4), dpi=100)
    for index, (run, label) in enumerate(runs):
        wave = run.wave
        # time from the reference edge that carries the step
        zero = run.step_time
        upper.plot((run.times - zero) * 1e9, run.errors * 1e12, ".-", markersize=3, linewidth=0.8,
                   color=f"C{index}", label=label)
        shown = wave["t"] >= run.times[0] - REF_PERIOD
        lower.step((wave["t"][shown] - zero) * 1e9, fine_code(corner, wave)[shown], where="post", linewidth=0.4,
                   color=f"C{index}", alpha=0.3)
        lower.step((wave["t"][shown] - zero) * 1e9, target_code(corner, wave)[shown], where="post", linewidth=1.0,
                   color=f"C{index}", label=label)
    upper.axvline(0, color="grey", linewidth=0.8, linestyle="--")
    upper.set_ylabel("fb - ref (ps)")
    upper.legend(fontsize=7)
    lower.set_ylabel("fine target and pins")
    lower.set_xlabel("time from the reference step (ns)")
    upper.set_title(f"bench loop, {corner.name}, schematic, N = {divide}: {title}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


LABELS = {"transistor_placed": "every analog block on transistors",
          "model_settling": "settling run (osc.va and behavioural dividers, ref_buf and pd on transistors)"}


def replot(corner, divide, path, lead, step):
    """The plot of a finished run, from the waveforms and logs it left in the corner's folder."""
    runs = [(read_placed(corner, name, lead, step), label) for name, label in LABELS.items()
            if (corner.folder / f"{name}.dat").exists()]
    if not runs:
        raise MeasureError(f"no loop waveforms in {corner.folder}")
    plot(corner, runs, divide, path, f"{step * 1e12:+.0f} ps reference step")


def model_bench(corner, fit, coarse, fine, osdi, divide, log):
    """The fully behavioural loop: XSPICE dividers and detector, osc.va, the logic in d_cosim."""
    model = Loop(corner, "model", divide, coarse, fine, fit=fit, osdi=osdi, log=log)
    run = model.closed(model.frozen())
    log(f"from the behavioural loop at {corner.name}, N {divide}: osc.va fitted to the transistor "
        "oscillator, XSPICE dividers and detector, logic in d_cosim")
    print(f"model_settle_ns = {settle(run) * 1e9:.2f}")
    print(f"model_phase_pp_ps = {measure.peak_to_peak(held_errors(run)) * 1e12:.2f}")
    print(f"model_fine_step_mhz = {fit.k_f / 1e6:.4f}")


def save_fit(corner, fit, coarse, fine):
    path = corner.folder / "oscillator_fit.json"
    path.write_text(json.dumps({"fit": asdict(fit), "coarse": coarse, "fine": fine}, indent=1) + "\n")


def load_fit(corner):
    """The fit and preset that a finished run left in the corner's folder."""
    path = corner.folder / "oscillator_fit.json"
    try:
        saved = json.loads(path.read_text())
        fit = Fit(**saved["fit"])
        return fit, int(saved["coarse"]), int(saved["fine"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: {error}") from None


def loop_bench(corner, fit, coarse, fine, osdi, divide, short, log, plot_path=None, lead=LEAD_CYCLES, step=STEP,
               reuse=False, localize=False):
    """The transistor run started in lock, and the settling run pinned to its lead cycles.

    The settling run starts as soon as the transistor run has written the cycles before its step,
    and the two then run side by side. With localize the fine step around the preset is read
    beside the transistor run. With reuse the transistor run is read from the corner's folder
    instead of being run.
    """
    slots = concurrent.futures.ThreadPoolExecutor(2)
    try:
        return both_runs(corner, fit, coarse, fine, osdi, divide, short, log, plot_path, lead, step, reuse,
                         localize, slots)
    except BaseException:
        stop_tools()
        raise
    finally:
        slots.shutdown(wait=True, cancel_futures=True)


def both_runs(corner, fit, coarse, fine, osdi, divide, short, log, plot_path, lead, step, reuse, localize, slots):
    parameters = logic_parameters(divide, coarse, fine)
    cycles = SHORT_CYCLES if short else SETTLE_CYCLES + HELD_CYCLES
    failures = []
    stepped = f"the {step * 1e12:+.0f} ps step"

    # TRANSISTOR RUN, AS FAR AS THE STEP
    name = "transistor_placed"
    if reuse:
        transistor = None
        early = read_lead(corner, name, lead, step)
        log(f"transistor run read from {corner.folder}")
    else:
        vvp = compile_logic(corner, "transistor_logic", parameters)
        deck = placed_transistor_deck(corner, name, vvp, divide, lead, cycles, step)
        local = slots.submit(localize_fit, corner, fit, coarse, fine, log) if localize else None
        transistor, early = placed_run_early(corner, name, deck, lead, cycles, step, slots)
        if local:
            local.result()
            save_fit(corner, fit, coarse, fine)
            describe(fit, coarse, fine, corner, log)
    place = early.place
    held = divide / place["period"]
    f_ref = REF_FREQUENCY / place["scale"]
    dividers = dividers_of(corner, early, divide)
    _, late = decisions(corner, early)
    late_before_step = bool(late[early.lead - 1])
    lock_code = mean_code(corner, early, early.times[0], early.times[early.lead - 1])
    lock_target = mean_code(corner, early, early.times[0], early.times[early.lead - 1], target_code)
    ideal = measure.ideal_code(lock_code, early.errors[0], early.errors[early.lead - 1],
                               early.times[early.lead - 1] - early.times[0], fit.k_f / (divide * f_ref))

    # SETTLING RUN
    # Pinned to the ideal code that the transistor run tracked before the step, and driven by the
    # same reference, so both loops share the fraction of the ideal code that sets the slew. The
    # step waits for a decision like the one that preceded it on transistors, because that
    # decision holds the code 2 Kp apart for most of the first cycle after the step.
    fit.pin(coarse, ideal, divide * f_ref)
    name = "model_settling"
    settling_cycles = SETTLE_CYCLES + HELD_CYCLES
    vvp = compile_logic(corner, "model_logic", parameters)
    settling = slots.submit(placed_run, corner, name,
                            settling_deck(corner, name, fit, vvp, osdi, divide, lead, settling_cycles, step,
                                          dividers, place["scale"], late_before_step),
                            lead, settling_cycles, step)
    run = read_placed(corner, "transistor_placed", lead, step, cycles) if reuse else transistor.result()
    model = settling.result()

    # TRANSISTOR RUN
    log(f"transistor run: setup reference period {place['setup'] * 1e9:.2f} ns, align released at "
        f"{place['release'] * 1e9:.2f} ns, first fb at {place['fb_first'] * 1e9:.3f} ns, oscillator "
        f"{held / 1e6:.4f} MHz at ({coarse}, {fine}) with the filter held, reference placed at "
        f"{f_ref / 1e6:.5f} MHz")
    log("transistor run, phase error from the placed reference: " +
        " ".join(f"{e * 1e12:.1f}" for e in run.errors) + " ps")
    if abs(place["scale"] - 1) > REF_TOLERANCE:
        failures.append(f"the oscillator at the preset needs a reference {(1 / place['scale'] - 1) * 1e6:+.0f} ppm "
                        f"off 50 MHz, beyond {REF_TOLERANCE * 1e6:.0f} ppm")
    figures, gate_failures = gate(corner, run, divide)
    failures += gate_failures
    pre_step = run.times < run.step_time
    transistor_recovered = recovered(run)
    whole = dividers_of(corner, run, divide)

    log(f"from the closed loop on transistors at {corner.name}, N {divide}: every analog block a schematic, "
        f"kit buffers at the logic pins, logic in d_cosim, {run.lead} cycles in lock, {stepped} "
        f"and {cycles} cycles after it")
    print(f"ref_offset_ppm = {(1 / place['scale'] - 1) * 1e6:.1f}")
    print(f"short_count_errors = {figures['count_errors']}")
    print(f"short_moves_up = {figures['moves_up']}")
    print(f"short_moves_down = {figures['moves_down']}")
    print(f"short_corrections = {figures['corrections']}")
    print(f"short_sign_errors = {figures['sign_errors']}")
    print(f"latency_ns = {float(np.max(latency(corner, run))) * 1e9:.2f}")
    print(f"analog_mw = {analog_power(corner, run) * 1e3:.3f}")
    print(f"recovered_ps = {transistor_recovered * 1e12:.2f}")
    print(f"lock_mean_ps = {float(np.mean(run.errors[pre_step])) * 1e12:.2f}")
    flip(*decisions(corner, run), "pd_flip_ps", log)
    log(f"transistor run, mean over the lead cycles: fine pins {lock_code:.3f}, target {lock_target:.3f}; "
        f"decision before the step {'late' if late_before_step else 'early'}; dsp_ck phases from the first "
        "aligned fb edge " + " ".join(str(phase) for phase in whole.phases[:8]))
    print(f"lock_code = {lock_code:.2f}")
    print(f"ideal_code = {ideal:.2f}")
    print(f"fb_delay_ps = {dividers.fb_delay * 1e12:.1f}")
    print(f"fb_edge_ps = {dividers.fb_edge * 1e12:.1f}")
    print(f"dsp_delay_ps = {dividers.dsp_delay * 1e12:.1f}")
    if not short:
        transistor_settle = settle(run)
        print(f"transistor_settle_ns = {transistor_settle * 1e9:.2f}")
        print(f"transistor_phase_pp_ps = {measure.peak_to_peak(held_errors(run)) * 1e12:.2f}")

    # SETTLING RUN AGAINST IT
    model_dividers = dividers_of(corner, model, divide)
    log(f"settling run: osc.va {fit.parameters()}; divider delays fb {model_dividers.fb_delay * 1e12:.1f} ps, "
        f"dsp_ck {model_dividers.dsp_delay * 1e12:.1f} ps, phases "
        + " ".join(str(phase) for phase in model_dividers.phases[:8])
        + f" (transistors {dividers.fb_delay * 1e12:.1f} ps, {dividers.dsp_delay * 1e12:.1f} ps); step at "
        f"tracking edge {model.lead} (transistors {run.lead})")
    common = min(whole.phases.size, model_dividers.phases.size)
    if np.any(whole.phases[:common] != model_dividers.phases[:common]):
        failures.append("the settling run's filter clock meets fb at other phases than the transistor run's")
    log("settling run, phase error from the placed reference: " +
        " ".join(f"{e * 1e12:.1f}" for e in model.errors) + " ps")
    model_recovered = recovered(model)
    log(f"from the settling run at {corner.name}, N {divide}: osc.va and behavioural dividers fitted at the "
        "corner, ref_buf and pd on transistors, logic in d_cosim")
    print(f"model_recovered_ps = {model_recovered * 1e12:.2f}")
    print(f"model_lock_mean_ps = {float(np.mean(model.errors[-HELD_CYCLES:])) * 1e12:.2f}")
    flip(*decisions(corner, model), "model_pd_flip_ps", log)
    print(f"model_fine_step_mhz = {fit.k_f / 1e6:.4f}")
    print(f"model_lag_tau_ns = {fit.lag_tau * 1e9:.2f}")
    print(f"model_lag_share = {fit.lag_share:.3f}")
    try:
        model_settle = settle(model)
        model_held = measure.peak_to_peak(held_errors(model))
    except MeasureError as error:
        model_settle = model_held = None
        failures.append(f"settling run: {error}")
    log(f"from both runs: phase recovered over the {SHORT_CYCLES} cycles after the step, settling run "
        "against transistors")
    print(f"agree_pct = {measure.agreement(model_recovered, transistor_recovered):.2f}")

    if failures:
        log("no lock figures: " + "; ".join(failures))
    elif short:
        log(f"from the two runs at {corner.name}: settling and holding in the settling run, count, moves and "
            "corrections in the run on transistors")
        print(f"phase_pp_ps = {model_held * 1e12:.2f}")
        print(f"settle_ns = {model_settle * 1e9:.2f}")
    else:
        log(f"from the closed loop on transistors at {corner.name}")
        print(f"phase_pp_ps = {measure.peak_to_peak(held_errors(run)) * 1e12:.2f}")
        print(f"settle_ns = {transistor_settle * 1e9:.2f}")
        print(f"model_settle_ns = {model_settle * 1e9:.2f}")

    if plot_path:
        plot(corner, [(run, LABELS["transistor_placed"]), (model, LABELS["model_settling"])], divide, plot_path,
             f"{step * 1e12:+.0f} ps reference step")
    return failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("model", "loop"))
    parser.add_argument("--divide", type=int, default=16, help="N; 12 records the latency at the longest filter period")
    parser.add_argument("--plot", type=Path, help="PNG of the phase error and fine code of both runs")
    parser.add_argument("--reltol", type=float, default=LOOP_RELTOL, help="ngspice reltol of the loop runs")
    parser.add_argument("--replot", action="store_true",
                        help="only plot the waveforms that a finished run left in $SIGNOFF_DIR (needs --plot)")
    parser.add_argument("--short", action="store_true",
                        help=f"{SHORT_CYCLES} cycles on transistors after the step, in place of settling and holding")
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12,
                        help="reference phase step in ps, positive for a later reference")
    parser.add_argument("--lead", type=int, default=LEAD_CYCLES,
                        help="tracking cycles before the step (with --settle-only, the settling run's earliest step)")
    parser.add_argument("--settle-only", action="store_true",
                        help="rerun only the settling run against the transistor run in $SIGNOFF_DIR (development)")
    arguments = parser.parse_args()
    step = arguments.step_ps * 1e-12

    try:
        corner = Corner.from_environment()
        corner.reltol = arguments.reltol
        corner.folder.mkdir(parents=True, exist_ok=True)
        if arguments.replot:
            if not arguments.plot:
                raise ValueError("--replot needs --plot")
            replot(corner, arguments.divide, arguments.plot, arguments.lead, step)
            return
        if not 1 <= abs(arguments.step_ps) <= 1000:
            raise ValueError(f"a step of {arguments.step_ps:g} ps is outside 1 to 1000 ps either way")
        if not 2 <= arguments.lead <= 32:
            raise ValueError(f"a lead of {arguments.lead} cycles is outside 2 to 32")

        def log(text):
            print(text, flush=True)

        osdi = compile_oscillator(corner)
        # the loop bench reads the fine step around the preset beside its transistor run
        localize = arguments.bench == "loop" and not arguments.settle_only
        if arguments.settle_only:
            fit, coarse, fine = load_fit(corner)
        else:
            fit, coarse, fine = fit_oscillator(corner, arguments.divide, log, local=not localize)
        if not localize:
            save_fit(corner, fit, coarse, fine)
            describe(fit, coarse, fine, corner, log)
        failures = []
        if arguments.bench == "model":
            model_bench(corner, fit, coarse, fine, osdi, arguments.divide, log)
        else:
            failures = loop_bench(corner, fit, coarse, fine, osdi, arguments.divide, arguments.short, log,
                                  arguments.plot, arguments.lead, step, arguments.settle_only, localize)
        log("ngspice CPU: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in corner.cpu.items()))
        log("ngspice wall: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in corner.wall.items()))
        if failures:
            raise MeasureError("; ".join(failures))
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
