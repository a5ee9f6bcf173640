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


# PHASE HIT

CHANGE = 50.3e-9
BEFORE = (30e-9, 49.3e-9)
SETTLED = (75e-9, 95e-9)


def drift_step(hit=(), f_before=900e6, f_after=900.4e6, start=25e-9, stop=100e-9):
    """Rising edges whose phase runs on through a frequency step at CHANGE, plus hit[k] on edge k after it."""
    before = np.arange(start, CHANGE, 1 / f_before)
    phase = (CHANGE - before[0]) * f_before - (before.size - 1)
    count = int((stop - CHANGE) * f_after)
    after = CHANGE + (np.arange(1, count + 1) - phase) / f_after
    errors = np.zeros(count)
    errors[:len(hit)] = hit[:count]
    return np.concatenate([before, after + errors])


def hit_of(edges, peak_span=20e-9):
    return measure.phase_hit(edges, CHANGE, BEFORE, SETTLED, peak_span)


def test_a_frequency_step_alone_leaves_no_hit():
    result = hit_of(drift_step())
    assert abs(result["peak"]) < 1e-15 and abs(result["settled"]) < 1e-15 and abs(result["worst"]) < 1e-15
    assert result["f_before"] == pytest.approx(900e6, rel=1e-9)
    assert result["f_after"] == pytest.approx(900.4e6, rel=1e-9)
    assert result["residual"] < 1e-15


def test_a_late_hit_gives_its_peak_and_settled_offset():
    edges = drift_step([14e-12] + [4e-12] * 200)
    result = hit_of(edges)
    assert result["peak"] == pytest.approx(14e-12, abs=1e-15)
    assert result["settled"] == pytest.approx(4e-12, abs=1e-15)
    assert result["worst"] == pytest.approx(14e-12, abs=1e-15)


def test_an_early_hit_is_negative():
    result = hit_of(drift_step([-6e-12] + [-2.5e-12] * 200))
    assert result["peak"] == pytest.approx(-6e-12, abs=1e-15)
    assert result["settled"] == pytest.approx(-2.5e-12, abs=1e-15)


def test_the_peak_is_the_largest_magnitude_in_either_order():
    assert hit_of(drift_step([-9e-12, 6e-12]))["peak"] == pytest.approx(-9e-12, abs=1e-15)
    assert hit_of(drift_step([6e-12, -9e-12]))["peak"] == pytest.approx(-9e-12, abs=1e-15)
    assert hit_of(drift_step([9e-12, -6e-12]))["peak"] == pytest.approx(9e-12, abs=1e-15)


def test_the_peak_stays_inside_its_span_and_the_worst_does_not():
    edges = drift_step([3e-12] + [0.0] * 19 + [-7e-12])
    result = hit_of(edges, peak_span=20e-9)
    assert result["peak"] == pytest.approx(3e-12, abs=1e-15)
    assert result["worst"] == pytest.approx(-7e-12, abs=1e-15)


def test_a_lost_edge_garbled_edges_or_windows_out_of_order_fail():
    edges = drift_step([5e-12])
    with pytest.raises(MeasureError):
        hit_of(np.delete(edges, 60))
    with pytest.raises(MeasureError):
        hit_of(np.where(np.arange(edges.size) == 40, np.nan, edges))
    with pytest.raises(MeasureError):
        measure.phase_hit(edges, CHANGE, SETTLED, BEFORE, 20e-9)
    with pytest.raises(MeasureError):
        measure.phase_hit(edges, CHANGE, (48e-9, 49.3e-9), SETTLED, 20e-9)
    with pytest.raises(MeasureError):
        measure.phase_hit(edges[edges < 80e-9], CHANGE, BEFORE, SETTLED, 20e-9)


def test_crossing_near_finds_one_crossing_either_way():
    t = np.array([0.0, 1e-9, 1.1e-9, 3e-9, 3.1e-9, 5e-9])
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert measure.crossing_near(t, v, 0.9, 0.5e-9, 1e-9) == pytest.approx(1.05e-9)
    assert measure.crossing_near(t, v, 0.9, 2.5e-9, 1e-9) == pytest.approx(3.05e-9)
    with pytest.raises(MeasureError):
        measure.crossing_near(t, v, 0.9, 0.5e-9, 3e-9)
    with pytest.raises(MeasureError):
        measure.crossing_near(t, v, 0.9, 1.5e-9, 1e-9)


def square(rises, vdd, ramp=20e-12):
    """Breakpoints of a clock that rises at each time given and falls half a period later."""
    period = float(np.median(np.diff(rises)))
    times, values = [0.0], [0.0]
    for rise in rises:
        for at, level in ((rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (rise + period / 2 - ramp / 2, vdd),
                          (rise + period / 2 + ramp / 2, 0.0)):
            times.append(at)
            values.append(level)
    return np.array(times), np.array(values)


def write_hit_run(folder, hit_up, hit_down, codes=((127, 56), (128, 25), (127, 56)), vdd=1.8):
    """A run of the hit bench: gate lines that switch 0.1 to 0.2 ns after each requested step and
    clock edges that keep their phase through it, plus a time error on every edge after each step."""
    requested = (0.0, 45e-9, 80e-9)
    frequencies = (900e6, 900.02e6, 900e6)
    gate_delay = {"gon0": 0.20e-9, "gon7": 0.14e-9, "gdump0": 0.10e-9, "gdump7": 0.12e-9}
    changes = [0.0] + [at + 0.5 * (gate_delay["gon0"] + gate_delay["gon7"]) for at in requested[1:]]

    rises, edge, segment, error = [], 20e-9, 0, 0.0
    while edge < 116e-9:
        while segment < 2 and edge > changes[segment + 1]:
            segment += 1
            error += (hit_up, hit_down)[segment - 1]
        rises.append(edge + error)
        edge += 1 / frequencies[segment]
    rises = np.array(rises)

    grid = np.unique(np.concatenate([np.linspace(0, 116e-9, 2321), *[[at + d - 15e-12, at + d + 15e-12]
                                     for at in requested[1:] for d in gate_delay.values()]]))
    clock_times, clock_values = square(rises, vdd)
    grid = np.unique(np.concatenate([grid, clock_times[clock_times < 116e-9]]))
    columns = [np.full_like(grid, vdd), np.interp(grid, clock_times, clock_values)]
    for line, delay in gate_delay.items():
        low, high = (0.0, vdd) if line in ("gon0", "gdump7") else (vdd, 0.0)
        up, down = requested[1] + delay, requested[2] + delay
        columns.append(np.interp(grid, [up - 15e-12, up + 15e-12, down - 15e-12, down + 15e-12], [low, high, high, low]))
    np.savetxt(folder / "osc_carry_hit.dat", np.column_stack([part for column in columns for part in (grid, column)]))
    write_table(folder / "osc_carry_hit_codes.dat", requested, [code[0] for code in codes], [code[1] for code in codes])
    return folder


def test_post_hit_reads_both_steps_and_takes_the_worst(tmp_path):
    result = post("hit", write_hit_run(tmp_path, 6e-12, -9e-12))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["hit_up_settled_ps"] == pytest.approx(6.0, abs=0.05)
    assert found["hit_down_settled_ps"] == pytest.approx(-9.0, abs=0.05)
    assert found["hit_ps"] == pytest.approx(9.0, abs=0.05)
    assert found["skew_on_up_ps"] == pytest.approx(-60.0, abs=2)
    assert found["skew_dump_up_ps"] == pytest.approx(20.0, abs=2)
    assert found["f_before_mhz"] == pytest.approx(900.0, abs=0.01)
    swapped = figures(post("hit", write_hit_run(tmp_path, -9e-12, 6e-12)).stdout)
    assert swapped["hit_ps"] == pytest.approx(9.0, abs=0.05)
    assert swapped["hit_up_peak_ps"] == pytest.approx(-9.0, abs=0.05)


def test_post_hit_fails_on_wrong_codes_or_missing_files(tmp_path):
    write_hit_run(tmp_path, 2e-12, 2e-12, codes=((127, 56), (128, 25), (127, 57)))
    assert post("hit", tmp_path).returncode != 0
    write_hit_run(tmp_path, 2e-12, 2e-12, codes=((63, 56), (64, 25), (63, 56)))
    assert post("hit", tmp_path).returncode != 0
    write_hit_run(tmp_path, 2e-12, 2e-12)
    assert post("hit", tmp_path).returncode == 0
    (tmp_path / "osc_carry_hit.dat").unlink()
    assert post("hit", tmp_path).returncode != 0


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
