import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_table(path, *columns):
    """A table as ngspice's wrdata writes it: the scale beside every vector."""
    scale = np.asarray(columns[0], float)
    data = np.column_stack([part for column in columns for part in (scale, np.asarray(column, float))])
    np.savetxt(path, data, fmt="%.10e")
    return path


def post(kind, folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "osc_post.py"), kind, str(folder)],
                          capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


# TABLES

def test_table_reads_columns_by_name(tmp_path):
    path = write_table(tmp_path / "t.dat", [96, 97, 98], [796.0, 800.0, 804.0])
    table = measure.read_table(path, ["code", "mhz"], rows=3)
    assert list(table["code"]) == [96, 97, 98]
    assert list(table["mhz"]) == [796.0, 800.0, 804.0]


def test_table_refuses_wrong_rows_columns_and_values(tmp_path):
    path = write_table(tmp_path / "t.dat", [96, 97, 98], [796.0, 800.0, 804.0])
    with pytest.raises(MeasureError):
        measure.read_table(path, ["code", "mhz"], rows=64)
    with pytest.raises(MeasureError):
        measure.read_table(path, ["code", "mhz", "current"])
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "missing.dat", ["code", "mhz"])
    nan = write_table(tmp_path / "nan.dat", [96, 97, 98], [796.0, np.nan, 804.0])
    with pytest.raises(MeasureError):
        measure.read_table(nan, ["code", "mhz"])
    cut = tmp_path / "cut.dat"
    cut.write_text(path.read_text().rsplit(" ", 3)[0] + "\n")
    with pytest.raises(MeasureError):
        measure.read_table(cut, ["code", "mhz"])


# GAIN AND FINE STEPS

def test_gain_is_the_slope_of_frequency_on_current_in_any_order():
    currents = np.array([1160.0, 1167.0, 1174.0])
    assert measure.current_gain(800 + 0.5 * (currents - 1167), currents) == pytest.approx(0.5)
    assert measure.current_gain(800 + 0.5 * (currents[::-1] - 1167), currents[::-1]) == pytest.approx(0.5)
    assert measure.current_gain([796.0, 804.0], [1160.0, 1176.0]) == pytest.approx(0.5)


def test_gain_refuses_equal_currents_a_falling_frequency_and_one_code():
    with pytest.raises(MeasureError):
        measure.current_gain([796.0, 804.0], [1167.0, 1167.0])
    with pytest.raises(MeasureError):
        measure.current_gain([804.0, 796.0], [1160.0, 1176.0])
    with pytest.raises(MeasureError):
        measure.current_gain([800.0], [1167.0])


def test_fine_steps_scale_current_steps_by_the_gain():
    currents = 0.2 * np.arange(64)
    currents[33:] += 0.02
    steps = measure.fine_steps(currents, 0.5)
    assert steps.size == 63
    assert steps[0] == pytest.approx(0.1)
    assert steps[32] == pytest.approx(0.11)
    with pytest.raises(MeasureError):
        measure.fine_steps(currents[:63], 0.5)


def test_step_extremes_in_both_orders():
    steps = [0.10, 0.14, 0.03, 0.11]
    assert measure.step_extremes(steps) == (pytest.approx(0.14), 1, pytest.approx(0.03), 2)
    assert measure.step_extremes(steps[::-1]) == (pytest.approx(0.14), 2, pytest.approx(0.03), 1)
    largest, _, least, _ = measure.step_extremes([0.1, -0.02, 0.1])
    assert (largest, least) == (pytest.approx(0.1), pytest.approx(-0.02))
    with pytest.raises(MeasureError):
        measure.step_extremes([])
    with pytest.raises(MeasureError):
        measure.step_extremes([0.1, np.nan])


# FINE SPAN

def test_span_ratio_of_known_currents():
    ratios = measure.span_ratios([1000.0, 1007.0], [1007.0, 1014.5], [13.0, 13.0], [0.0, 0.0])
    assert ratios == pytest.approx([13 / 7, 13 / 7.5])


def test_span_ratio_refuses_swapped_points_and_garbled_input():
    with pytest.raises(MeasureError):
        measure.span_ratios([1007.0], [1000.0], [13.0], [0.0])
    with pytest.raises(MeasureError):
        measure.span_ratios([1000.0, 1007.0], [1007.0], [13.0], [0.0])
    with pytest.raises(MeasureError):
        measure.span_ratios([1000.0], [np.nan], [13.0], [0.0])


def test_bands_counted_keep_a_band_of_margin():
    low = np.array([590.0, 596.0, 602.0, 890.0, 896.0, 902.0, 908.0])
    high = low + 7
    counted = measure.bands_counted(40, low, high)
    assert list(counted) == [True, True, True, True, True, True, False]
    assert list(measure.bands_counted(40, low[::-1], high[::-1])) == [False, True, True, True, True, True, True]


def test_bands_counted_fail_when_the_range_is_not_covered():
    low = np.array([600.0, 606.0, 895.0])
    with pytest.raises(MeasureError):
        measure.bands_counted(40, low, low + 7)
    with pytest.raises(MeasureError):
        measure.bands_counted(40, np.array([580.0, 586.0, 592.0, 903.0]), np.array([587.0, 593.0, 599.0, 910.0]))
    edge = np.array([600.0, 606.0, 950.0])
    assert list(measure.bands_counted(0, edge, edge + 7)) == [True, True, True]
    edge = np.array([590.0, 600.0, 895.0])
    assert list(measure.bands_counted(252, edge, edge + 7)) == [True, True, True]
    with pytest.raises(MeasureError):
        measure.bands_counted(40, [950.0], [957.0])


def test_least_span_in_both_orders_and_only_counted():
    ratios = np.array([1.2, 1.9, 1.7, 1.8])
    counted = np.array([False, True, True, True])
    assert measure.least_span(ratios, counted) == (pytest.approx(1.7), 2)
    assert measure.least_span(ratios[::-1], counted[::-1]) == (pytest.approx(1.7), 1)
    with pytest.raises(MeasureError):
        measure.least_span(ratios, np.zeros(4, bool))


def test_transient_span_and_its_sign():
    assert measure.transient_span(800.0, 807.0, 803.5) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.transient_span(803.5, 807.0, 800.0)


# CARRIES

def test_carry_steps_in_units_of_the_mean_unit():
    codes = [0, 63, 64, 127, 128, 255]
    unit = 7.0
    currents = {0: 460.0, 63: 460 + 63 * unit, 64: 460 + 63 * unit + 1.2 * unit,
                127: 460 + 127 * unit, 128: 460 + 127 * unit + 0.8 * unit, 255: 460 + 255 * unit}
    values = [currents[code] for code in codes]
    assert measure.carry_steps(codes, values) == (pytest.approx(unit), pytest.approx(1.2), pytest.approx(0.8))
    assert measure.carry_steps(codes[::-1], values[::-1]) == (pytest.approx(unit), pytest.approx(1.2),
                                                              pytest.approx(0.8))


def test_carry_steps_refuse_missing_repeated_and_falling_codes():
    with pytest.raises(MeasureError):
        measure.carry_steps([0, 63, 64, 127, 255], [1.0, 2.0, 3.0, 4.0, 5.0])
    with pytest.raises(MeasureError):
        measure.carry_steps([0, 63, 64, 127, 128, 255, 255], [1.0, 2, 3, 4, 5, 6, 6])
    with pytest.raises(MeasureError):
        measure.carry_steps([0, 63, 64, 127, 128, 255], [6.0, 5, 4, 3, 2, 1])


# POST SCRIPT ON RUN TABLES

def copy_case(tmp_path, pairs):
    for case, name in pairs:
        (tmp_path / name).write_text((CASES / case).read_text())
    return tmp_path


def test_post_fine_on_the_tt_cold_run(tmp_path):
    folder = copy_case(tmp_path, [("osc_fine_tt_cold_band.dat", "osc_fine_band.dat"),
                                  ("osc_fine_tt_cold_sweep.dat", "osc_fine_sweep.dat")])
    result = post("fine", folder)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["fine_gain_mhz_per_ua"] == pytest.approx(0.5392, rel=1e-3)
    assert found["fine_step_mhz"] == pytest.approx(0.1111, rel=1e-3)
    assert found["fine_step_min_mhz"] == pytest.approx(0.1088, rel=1e-3)


def test_post_fine_fails_on_a_garbled_or_missing_table(tmp_path):
    folder = copy_case(tmp_path, [("osc_fine_tt_cold_band.dat", "osc_fine_band.dat")])
    assert post("fine", folder).returncode != 0
    lines = (CASES / "osc_fine_tt_cold_sweep.dat").read_text().splitlines()
    (folder / "osc_fine_sweep.dat").write_text("\n".join(lines[:40] + ["garbled"] + lines[41:]) + "\n")
    assert post("fine", folder).returncode != 0


def test_post_range_on_the_tt_cold_run(tmp_path):
    folder = copy_case(tmp_path, [("osc_range_tt_cold_bands.dat", "osc_range_bands.dat"),
                                  ("osc_range_tt_cold_band.dat", "osc_range_band.dat")])
    result = post("range", folder)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["fine_span_coarse"] == pytest.approx(1.8651, rel=1e-4)
    assert found["fine_span_800_dc"] == pytest.approx(1.8653, rel=1e-4)
    assert found["fine_span_800_transient"] == pytest.approx(1.8646, rel=1e-4)
    assert found["fine_span_800_difference"] == pytest.approx(0.0006, abs=1e-4)


def test_post_range_fails_on_a_wrong_band_or_a_missing_table(tmp_path):
    folder = copy_case(tmp_path, [("osc_range_tt_cold_bands.dat", "osc_range_bands.dat")])
    assert post("range", folder).returncode != 0
    band = measure.read_table(CASES / "osc_range_tt_cold_band.dat", ["step", "coarse", "fine", "mhz"])
    write_table(folder / "osc_range_band.dat", band["step"], band["coarse"], [0, 63, 0], band["mhz"])
    assert post("range", folder).returncode != 0
    write_table(folder / "osc_range_band.dat", band["step"], band["coarse"] + 200, band["fine"], band["mhz"])
    assert post("range", folder).returncode != 0


def test_post_carry_on_a_tt_sample(tmp_path):
    folder = copy_case(tmp_path, [("osc_carry_tt_sample_1.dat", "osc_carry.dat")])
    result = post("carry", folder)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["coarse_unit_ua"] == pytest.approx(7.356, rel=1e-3)
    assert found["carry_64_ic"] == pytest.approx(0.9457, rel=1e-3)
    assert found["carry_128_ic"] == pytest.approx(1.0796, rel=1e-3)


def test_post_carry_fails_on_a_missing_code_or_table(tmp_path):
    assert post("carry", tmp_path).returncode != 0
    lines = (CASES / "osc_carry_tt_sample_1.dat").read_text().splitlines()
    (tmp_path / "osc_carry.dat").write_text("\n".join(lines[:4] + lines[5:]) + "\n")
    assert post("carry", tmp_path).returncode != 0
    assert post("span", tmp_path).returncode != 0
