import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 1.25e-9


# IMPULSE SENSITIVITY EDGE FIT

def test_kick_shifts_recover_each_step_and_its_phase():
    kicks = 20e-9 + (8 * np.arange(6) + (np.arange(6) + 0.5) / 6) * PERIOD
    shifts = np.array([0.4, -0.2, 1.1, 0.0, -0.7, 0.3]) * 1e-12
    load = np.array([0.0, 0.3, -0.2, 0.1, 0.4, -0.1, 0.2, 0.0]) * 1e-12
    edges = 0.3e-9 + np.arange(80) * PERIOD + 1e-24 * np.arange(80) ** 2 + load[np.arange(80) % 8]
    for kick, shift in zip(kicks, shifts):
        edges[edges > kick] += shift
        # the edge right after a kick is still moving and must be left out
        edges[np.argmax(edges > kick)] += 3e-12
    phases, found, period, residual = model_bench.kick_shifts(edges, kicks, PERIOD, kicks[-1] + 8 * PERIOD)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    before = np.array([edges[edges < kick].max() for kick in kicks])
    assert phases == pytest.approx((kicks - before) / PERIOD, abs=1e-3)
    assert phases == pytest.approx(((np.arange(6) + 0.5) / 6 - 0.24) % 1, abs=0.01)
    assert residual < 1e-16


def test_kick_shifts_refuse_kicks_without_settled_edges():
    kicks = 20e-9 + np.array([0.0, 1.0, 2.0]) * PERIOD
    edges = 0.3e-9 + np.arange(60) * PERIOD
    with pytest.raises(MeasureError):
        model_bench.kick_shifts(edges, kicks, PERIOD, kicks[-1] + 8 * PERIOD)


# NOISE SPECTRA FROM NGSPICE

def test_read_noise_squares_the_spectrum():
    frequencies, density = model_bench.read_noise(CASES / "model_noise_spectrum.dat")
    assert frequencies[0] == pytest.approx(100)
    assert density[0] == pytest.approx(1.6e-21)
    assert density[-1] == pytest.approx((1.4e-11) ** 2)


def test_read_noise_refuses_garbled_and_missing_files():
    with pytest.raises(MeasureError):
        model_bench.read_noise(CASES / "model_noise_garbled.dat")
    with pytest.raises(MeasureError):
        model_bench.read_noise(CASES / "model_noise_missing.dat")


# COLD START FIT

def test_wide_fit_follows_a_curved_sweep_and_keeps_the_band():
    fit = model_bench.loop.Fit(97, 800e6, 3.4e6, 0.105e6, 0.0, [])
    band = model_bench.Band(16, fit, 97, 33)
    coarse = np.array(model_bench.loop.COARSE_SWEEP, float)
    swept = 800e6 + 3.9e6 * (coarse - 97) - 0.004e6 * (coarse - 97) ** 2
    wide = model_bench.wide_fit(band, swept, 3e6)
    assert wide.k_c == pytest.approx(3.9e6, rel=1e-6)
    assert wide.k_cc == pytest.approx(-0.004e6, rel=1e-6)
    assert wide.f_mid == pytest.approx(803e6)
    assert "k_cc=-4000" in wide.parameters() and "k_f=105000" in wide.parameters()


# CARRY STEPS

def test_carry_steps_cover_every_corner_and_the_larger_carry_varies_more():
    for corner in ("tt", "ss", "ff"):
        steps = model_bench.CARRY_STEPS[corner]
        assert set(steps) == {"63/64", "127/128"}
        assert steps["127/128"][1] > steps["63/64"][1]
        assert all(0.8 < mean < 1.1 for mean, _ in steps.values())


# EDGE NOISE OF THE DETECTOR PATH, THE DIVIDER AND THE OUTPUT BUFFER

NETLIST = """* cells
.subckt inner a y vdd vss
xn mid a vss vss nfet w=1
xp y mid vdd vdd pfet w=2
.ends
.subckt outer in out vdd vss
xi1 in n1 vdd vss inner
xi2 n1 out vdd vss inner  $ second stage
c1 n1 vss 1f
.ends
"""


def test_open_subckt_brings_out_nodes_at_each_level():
    text, name = model_bench.open_subckt(NETLIST, "outer", ("n1", "xi2.mid"))
    assert name == "outer_open"
    assert ".subckt outer_open in out vdd vss n1 xi2_mid" in text
    assert ".subckt inner_open a y vdd vss mid" in text
    assert "xi2 n1 out vdd vss xi2_mid inner_open" in text
    assert "xi1 in n1 vdd vss inner\n" in text


def test_open_subckt_refuses_ports_and_unknown_nodes():
    with pytest.raises(MeasureError):
        model_bench.open_subckt(NETLIST, "outer", ("out",))
    with pytest.raises(MeasureError):
        model_bench.open_subckt(NETLIST, "outer", ("n7",))
    with pytest.raises(MeasureError):
        model_bench.open_subckt(NETLIST, "outer", ("xi9.mid",))
    with pytest.raises(MeasureError):
        model_bench.open_subckt(NETLIST, "missing", ("n1",))


def ramp(rising, start=1e-9, span=0.2e-9, vdd=1.8):
    t = np.linspace(0, 3e-9, 3001)
    share = np.clip((t - start) / span, 0, 1)
    return t, vdd * (share if rising else 1 - share)


def test_node_window_runs_from_the_rail_to_mid_rail_either_way():
    for rising in (True, False):
        t, v = ramp(rising)
        crossing = 1e-9 + 0.1e-9
        # leaves 10 % of its rail at 20 ps and crosses at 100 ps
        assert model_bench.node_window(t, v, crossing, 1.8) == pytest.approx(80e-12, rel=1e-3)


def test_node_window_refuses_a_node_that_never_reaches_its_rail():
    t, v = ramp(True)
    with pytest.raises(MeasureError):
        model_bench.node_window(t, 0.5 + 0.5 * v, 1.1e-9, 1.8)


def test_slope_and_crossing_ahead_of_the_timed_edge():
    t, v = ramp(False)
    assert model_bench.slope_at(t, v, 1.1e-9) == pytest.approx(-9e9, rel=1e-6)
    # the falling crossing at 1.1 ns lies ahead of a timed edge at 1.3 ns, and none lies after 2.0 ns
    assert model_bench.crossing_ahead(t, v, 0.9, "fall", 1.3e-9) == pytest.approx(1.1e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        model_bench.crossing_ahead(t, v, 0.9, "rise", 1.3e-9)
    with pytest.raises(MeasureError):
        model_bench.crossing_ahead(t, v, 0.9, "fall", 4.0e-9)
    with pytest.raises(MeasureError):
        model_bench.slope_at(t, v, 5e-9)


def test_driven_jitter_of_a_known_current():
    # 1e-22 A^2/Hz over 50 ps at 100 uA: sqrt(1e-22 * 50e-12 / 2) / 1e-4 = 0.5 fs
    flicker = np.array([4e-22, 1e-22, 0.0])
    variance, flicker_time = model_bench.driven_jitter(1e-22, flicker, 50e-12, 1e-4)
    assert variance == pytest.approx((0.5e-15) ** 2)
    assert flicker_time == pytest.approx(flicker * (50e-12 / 1e-4) ** 2)
    with pytest.raises(MeasureError):
        model_bench.driven_jitter(1e-22, flicker, 50e-12, 0.0)
    with pytest.raises(MeasureError):
        model_bench.driven_jitter(1e-22, -flicker, 50e-12, 1e-4)


def test_threshold_jitter_of_a_known_input_noise():
    # 1e-16 V^2/Hz over 1 GHz is 0.316 mV, crossed at 1 V/ns: 0.316 ps
    variance, flicker_time = model_bench.threshold_jitter(1e-16, np.array([1e-14]), 1e9, -1e9)
    assert math.sqrt(variance) == pytest.approx(0.316e-12, rel=1e-3)
    assert flicker_time[0] == pytest.approx(1e-32)
    with pytest.raises(MeasureError):
        model_bench.threshold_jitter(1e-16, np.array([0.0]), 0.0, 1e9)


def test_white_and_flicker_split_at_the_white_region():
    frequencies = np.geomspace(100, 1e9, 81)
    density = 2e-22 + 1e-18 / frequencies
    white, flicker = model_bench.white_and_flicker(frequencies, density)
    assert white == pytest.approx(2e-22, rel=0.01)
    assert flicker[0] == pytest.approx(1e-20, rel=0.01)
    with pytest.raises(MeasureError):
        model_bench.white_and_flicker(frequencies[:40], density[:40])


def chain_wave(vdd=1.8, delays=(0.0, 30e-12, 60e-12), edge=40e-12):
    """A ref-like edge at 1 ns and two inverting stages behind it, twice over 20 ns."""
    t = np.linspace(0, 30e-9, 30001)
    columns = []
    for stage, delay in enumerate(delays):
        rising = stage % 2 == 0
        level = np.zeros_like(t)
        for start in (1e-9, 21e-9):
            ramp = np.clip((t - start - delay) / edge, 0, 1) - np.clip((t - start - 10e-9 - delay) / edge, 0, 1)
            level += ramp
        columns.append(vdd * (level if rising else 1 - level))
    return t, columns


def test_snapshots_take_each_node_at_its_own_crossing():
    t, (first, second, third) = chain_wave()
    block = model_bench.EdgeBlock(
        "test", "cell", "xcell", ("a", "y", "vdd", "0"), ("m",), ("a", "m", "y"),
        (model_bench.EdgeGroup("y", (model_bench.EdgeNode("m", "fall", 1.0, "a"), model_bench.EdgeNode("y", "rise", 0.5))),))
    wave = {"t": t, "v(a)": first, "v(xcell.m)": second, "v(y)": third}
    shots = model_bench.snapshots(block, wave, 1.8, 10e-9)
    # the timed edge is the rise of y after 10 ns; m falls 30 ps ahead of it
    assert [shot.node.node for shot in shots] == ["m", "y"]
    assert shots[0].time == pytest.approx(21e-9 + 30e-12 + 20e-12, abs=1e-13)
    assert shots[1].time == pytest.approx(21e-9 + 60e-12 + 20e-12, abs=1e-13)
    assert shots[0].levels["m"] == pytest.approx(0.9, abs=0.01)
    assert shots[0].levels["a"] == pytest.approx(1.8, abs=0.01)
    assert shots[0].slew == pytest.approx(0.0, abs=1.0)
    assert shots[1].window == pytest.approx(16e-12, rel=0.02)
    with pytest.raises(MeasureError):
        model_bench.snapshots(block, wave, 1.8, 25e-9)


def test_sense_noise_reads_the_integration_and_the_input_slope():
    t = np.linspace(0, 40e-9, 40001)
    vdd = 1.8
    clk = vdd * np.clip((t - 31e-9) / 20e-12, 0, 1)
    sa_a = vdd * (1 - np.clip((t - 31.07e-9) / 20e-12, 0, 1))
    sa_b = np.full_like(t, vdd)
    in_a = vdd * np.clip((t - 30.5e-9) / 36e-12, 0, 1)
    in_b = vdd * (1 - np.clip((t - 30.5e-9) / 36e-12, 0, 1))
    wave = {"t": t, "v(xpd.clk)": clk, "v(xpd.sa_a)": sa_a, "v(xpd.sa_b)": sa_b, "v(xpd.in_a)": in_a,
            "v(xpd.in_b)": in_b}
    corner = model_bench.loop.Corner("ss", vdd, 125.0, Path("."), Path("h"), Path("n"))
    integration, slope, level = model_bench.sense_noise(corner, wave, 30e-9)
    # clk crosses mid-rail at 31.01 ns and sa_a at 31.08 ns
    assert integration == pytest.approx(70e-12, abs=1e-12)
    assert slope == pytest.approx(2 * vdd / 36e-12, rel=0.01)
    assert level == pytest.approx(vdd / 2, abs=0.01)
    with pytest.raises(MeasureError):
        model_bench.sense_noise(corner, wave, 35e-9)


def test_edge_results_weigh_each_node_and_refuse_an_undriven_one(tmp_path):
    frequencies = np.geomspace(100, 1e9, 71)
    white = np.full(71, 1e-22)
    for index in range(2):
        np.savetxt(tmp_path / f"test_{index}.dat", np.column_stack([frequencies, np.sqrt(white)]))
    corner = model_bench.loop.Corner("ss", 1.8, 125.0, tmp_path, Path("h"), Path("n"))
    driven = model_bench.EdgeNode("y", "rise", 0.5)
    threshold = model_bench.EdgeNode("m", "fall", 1.0, "a")
    shots = [model_bench.Snapshot(threshold, 1e-9, {}, 100e-12, 1e9), model_bench.Snapshot(driven, 1e-9, {}, 50e-12)]
    (tmp_path / "edge_test.log").write_text("drive_0 = -1e-4\nshifted_0 = -1.2e-4\ndrive_1 = 1e-4\n")
    block = model_bench.EdgeBlock("test", "cell", "xcell", (), (), (), ())
    total, flicker, shares = model_bench.edge_results(corner, block, shots, frequencies)
    # threshold: 1e-22 / (10 mS)^2 over 5 GHz at 1 V/ns; driven: 0.5 fs at half weight
    expected = 1e-22 / 1e-4 * 5e9 / 1e18 + 0.25 * (0.5e-15) ** 2
    assert total == pytest.approx(expected, rel=1e-6)
    assert np.all(flicker < 1e-40)
    assert shares["y"] == pytest.approx(0.25 * (0.5e-15) ** 2, rel=1e-3)
    (tmp_path / "edge_test.log").write_text("drive_0 = -1e-4\nshifted_0 = -1.2e-4\ndrive_1 = 1e-9\n")
    with pytest.raises(MeasureError):
        model_bench.edge_results(corner, block, shots, frequencies)
    (tmp_path / "edge_test.log").write_text("drive_0 = -1e-4\ndrive_1 = 1e-4\n")
    with pytest.raises(MeasureError):
        model_bench.edge_results(corner, block, shots, frequencies)
