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
