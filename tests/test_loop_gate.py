import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LOOP_CASES = json.loads((CASES / "loop_cases.json").read_text())


# LOCK GATE

@pytest.mark.parametrize("name", ["locked", "frozen", "one_way", "count_error", "wrong_sign", "no_correction"])
def test_lock_gate_passes_a_tracking_loop_and_fails_each_fault(name):
    case = LOOP_CASES["gate"][name]
    figures, failures = measure.lock_gate(case["counts"], LOOP_CASES["gate"]["divide"], case["steps_before"],
                                          case["steps_after"], case["errors_after"])
    assert len(failures) == case["failures"]


def test_lock_gate_counts_each_figure():
    case = LOOP_CASES["gate"]["locked"]
    figures, _ = measure.lock_gate(case["counts"], 16, case["steps_before"], case["steps_after"], case["errors_after"])
    assert figures == {"count_errors": 0, "moves_up": 3, "moves_down": 3, "corrections": 2, "sign_errors": 0}
    wrong = LOOP_CASES["gate"]["wrong_sign"]
    figures, _ = measure.lock_gate(wrong["counts"], 16, wrong["steps_before"], wrong["steps_after"],
                                   wrong["errors_after"])
    assert figures["sign_errors"] == 1


def test_lock_gate_takes_a_late_feedback_edge_as_a_call_for_a_higher_code():
    # after a step the other way the corrections go up, and a move down is the wrong one
    figures, failures = measure.lock_gate([16] * 4, 16, [1, -1], [2, 1], [97.5e-12, 90e-12])
    assert figures["sign_errors"] == 0 and not failures
    figures, failures = measure.lock_gate([16] * 4, 16, [1, -1], [-2], [97.5e-12])
    assert figures["sign_errors"] == 1 and failures


def test_lock_gate_judges_the_sign_from_the_flip_point():
    # held dither of a loop whose detector flips at +9.6 ps: a move down from +5.3 ps is right
    figures, failures = measure.lock_gate([16] * 4, 16, [1, -1], [-2, 2], [5.3e-12, 10.8e-12], flip=9.6e-12)
    assert figures["sign_errors"] == 0 and not failures
    figures, _ = measure.lock_gate([16] * 4, 16, [1, -1], [-2, 2], [5.3e-12, 10.8e-12])
    assert figures["sign_errors"] == 1
    # the same flip the other way round makes the move up from +10.8 ps the wrong one
    figures, failures = measure.lock_gate([16] * 4, 16, [1, -1], [-2, 2], [5.3e-12, 10.8e-12], flip=12e-12)
    assert figures["sign_errors"] == 1 and failures
    # a large error is judged the same whatever the flip point
    figures, _ = measure.lock_gate([16] * 4, 16, [1, -1], [1], [-90e-12], flip=9.6e-12)
    assert figures["sign_errors"] == 1


def test_lock_gate_refuses_a_flip_point_that_is_not_finite():
    with pytest.raises(MeasureError):
        measure.lock_gate([16], 16, [1, -1], [-2], [-90e-12], flip=float("nan"))


def test_lock_gate_refuses_moves_without_their_errors():
    with pytest.raises(MeasureError):
        measure.lock_gate([16], 16, [1, -1], [-2, -1], [-1e-12])


def test_cycle_counts_per_feedback_period():
    clock = np.arange(100) * 1.25e-9 + 0.1e-9
    fb = clock[[3, 19, 35, 52]] + 0.2e-9
    assert list(measure.cycle_counts(clock, fb)) == [16, 16, 17]
    assert list(measure.cycle_counts(clock, fb[::-1])) == [16, 16, 17]
    with pytest.raises(MeasureError):
        measure.cycle_counts(clock, fb[:1])


def test_code_steps_read_both_ways():
    t = np.linspace(0, 10e-9, 1001)
    codes = np.where(t < 3e-9, 30, np.where(t < 6e-9, 32, 31))
    assert list(measure.code_steps(t, codes, [3e-9, 6e-9])) == [2, -1]
    with pytest.raises(MeasureError):
        measure.code_steps(t, codes, [9.8e-9])


# RECOVERY AND AGREEMENT

def test_recovered_phase_of_a_linear_recovery():
    case = LOOP_CASES["recovery"]
    times, errors = np.array(case["times"]), np.array(case["errors"])
    start = times[case["step_index"]] - 1e-9
    assert measure.recovered_phase(times, errors, start, 10) == pytest.approx(case["recovered"], rel=1e-6)
    # twice the slew recovers twice the phase, and a step the other way recovers as much
    doubled = np.r_[errors[:8], -100e-12 + 5e-12 * np.arange(10)]
    assert measure.recovered_phase(times, doubled, start, 10) == pytest.approx(2 * case["recovered"], rel=1e-6)
    assert measure.recovered_phase(times, -errors, start, 10) == pytest.approx(case["recovered"], rel=1e-6)


def test_recovered_phase_is_negative_for_a_loop_that_runs_away():
    times = np.arange(10) * 20e-9
    assert measure.recovered_phase(times, -100e-12 - 2e-12 * np.arange(10), 0.0, 10) == pytest.approx(-18e-12)


def test_recovered_phase_refuses_too_few_or_garbled_samples():
    case = LOOP_CASES["recovery"]
    times, errors = np.array(case["times"]), np.array(case["errors"])
    with pytest.raises(MeasureError):
        measure.recovered_phase(times, errors, times[12], 10)
    with pytest.raises(MeasureError):
        measure.recovered_phase(times, np.r_[errors[:-1], np.nan], times[8], 10)


def test_agreement_in_both_orders():
    assert measure.agreement(27e-12, 25e-12) == pytest.approx(8.0)
    assert measure.agreement(23e-12, 25e-12) == pytest.approx(8.0)
    assert measure.agreement(25e-12, 27e-12) == pytest.approx(200 / 27)
    with pytest.raises(MeasureError):
        measure.agreement(25e-12, 0.0)
    with pytest.raises(MeasureError):
        measure.agreement(np.nan, 25e-12)


# DETECTOR FLIP POINT

def test_flip_point_between_early_and_late_decisions():
    case = LOOP_CASES["flip"]
    errors, late = np.array(case["errors"]), np.array(case["late"])
    assert measure.flip_point(errors, late) == pytest.approx(case["flip"])
    order = np.argsort(errors)[::-1]
    assert measure.flip_point(errors[order], late[order]) == pytest.approx(case["flip"])
    assert measure.flip_point(-errors, ~late) == pytest.approx(-case["flip"])


def test_flip_point_needs_both_decisions():
    with pytest.raises(MeasureError):
        measure.flip_point([1e-12, 2e-12], [True, True])


# DIVIDER TIMING

def test_launch_delays_and_phase():
    clock = np.arange(200) * 1.25e-9
    fb = clock[[5, 21, 37, 53]] + 0.3e-9
    dsp = clock[np.arange(8, 200, 8)] + 0.45e-9
    delays, index = measure.launch_delays(clock, fb)
    assert delays == pytest.approx([0.3e-9] * 4)
    assert list(index) == [5, 21, 37, 53]
    phase, phases = measure.launch_phase(clock, fb, dsp)
    assert phase == 3 and list(phases) == [3, 3, 3, 3]
    with pytest.raises(MeasureError):
        measure.launch_delays(clock, [-1e-9])


def test_launch_phase_takes_the_most_common_in_either_order():
    clock = np.arange(400) * 1.25e-9
    dsp = clock[np.arange(8, 400, 8)] + 0.4e-9
    fb = clock[[5, 17, 29, 45]] + 0.3e-9             # phases 3, 7, 3, 3
    assert measure.launch_phase(clock, fb, dsp)[0] == 3
    fb = clock[[5, 21, 33, 49]] + 0.3e-9             # phases 3, 3, 7, 7, ties go to the smaller
    assert measure.launch_phase(clock, fb, dsp)[0] == 3


def test_edge_time_of_a_ramp():
    t = np.linspace(0, 10e-9, 100001)
    v = np.clip((t - 2e-9) / 100e-12, 0, 1) * 1.8
    assert measure.edge_time(t, v, 1.8) == pytest.approx(60e-12, abs=0.2e-12)
    with pytest.raises(MeasureError):
        measure.edge_time(t, v, 1.8, "fall")


# CODE-STEP RESPONSE

def lagged_rises(share, tau, before=800e6, after=806.5e6, step=100e-9, stop=300e-9):
    """Rising edges of an oscillator whose frequency follows a code step with a first-order lag."""
    t = np.linspace(0, stop, 3_000_001)
    f = np.where(t < step, before, after + share * (before - after) * np.exp(-(t - step) / tau))
    cycles = np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))
    return np.interp(np.arange(1, int(cycles[-1])), cycles, t)


@pytest.mark.parametrize("share, tau", [(0.3, 20e-9), (-0.2, 10e-9)])
def test_fit_lag_recovers_share_and_time_constant(share, tau):
    rises = lagged_rises(share, tau)
    found_share, found_tau, _ = measure.fit_lag(rises, 100e-9, 200e-9, 800e6, 806.5e6)
    assert found_share == pytest.approx(share, abs=0.01)
    assert found_tau == pytest.approx(tau, rel=0.05)


def test_fit_lag_seeks_no_lag_faster_than_the_periods_it_leaves_out():
    # a lag of 1.5 ns is over before the first window, 3 ns after the step
    share, tau, _ = measure.fit_lag(lagged_rises(0.3, 1.5e-9), 100e-9, 200e-9, 800e6, 806.5e6)
    assert tau == pytest.approx(3e-9, rel=0.02)
    assert 0 < share < 0.3


def test_fit_lag_sees_a_step_down():
    rises = lagged_rises(0.3, 20e-9, before=806.5e6, after=800e6)
    share, tau, _ = measure.fit_lag(rises, 100e-9, 200e-9, 806.5e6, 800e6)
    assert share == pytest.approx(0.3, abs=0.01) and tau == pytest.approx(20e-9, rel=0.05)


def test_fit_lag_refuses_a_short_span_or_no_step():
    rises = lagged_rises(0.3, 20e-9)
    with pytest.raises(MeasureError):
        measure.fit_lag(rises, 100e-9, 110e-9, 800e6, 806.5e6)
    with pytest.raises(MeasureError):
        measure.fit_lag(rises, 100e-9, 200e-9, 800e6, 800e6)


def test_step_lag_fits_a_lag_and_fails_without_one():
    said = []
    share, tau = loop.step_lag(lagged_rises(0.3, 20e-9), 100e-9, 800e6, 806.5e6, said.append)
    assert share == pytest.approx(0.3, abs=0.01) and tau == pytest.approx(20e-9, rel=0.05)
    assert not said
    # the code step moved nothing, so there is no lag to fit
    with pytest.raises(MeasureError, match="NO LAG"):
        loop.step_lag(lagged_rises(0.3, 20e-9), 100e-9, 806.5e6, 806.5e6, said.append)


@pytest.mark.parametrize("share", [-1.5, 1.5])
def test_step_lag_fails_on_a_share_beyond_the_step(share):
    with pytest.raises(MeasureError, match="NO LAG"):
        loop.step_lag(lagged_rises(share, 20e-9), 100e-9, 800e6, 806.5e6, [].append)


def test_step_lag_takes_an_overshoot():
    share, tau = loop.step_lag(lagged_rises(-0.06, 20e-9), 100e-9, 800e6, 806.5e6, [].append)
    assert share == pytest.approx(-0.06, abs=0.01) and tau == pytest.approx(20e-9, rel=0.1)


def test_whole_cycles_spans_whole_filter_cycles():
    rises = np.arange(40) * 1.25e-9
    assert loop.whole_cycles(rises, 0.0, 12e-9) == pytest.approx(800e6)
    # a window with 9 periods reads 8 of them, ending at the last edge
    late = np.r_[rises[:9], rises[9] + 0.1e-9]
    assert loop.whole_cycles(late, 0.0, 12e-9) == pytest.approx(8 / (late[9] - late[1]))
    with pytest.raises(MeasureError):
        loop.whole_cycles(rises, 0.1e-9, 1.2e-9)


# PLACED RUNS

def test_placement_reads_the_printed_values():
    place = loop.placement((CASES / "loop_placement.log").read_text())
    assert place["fb_first"] == pytest.approx(149.11e-9)
    assert place["scale"] == pytest.approx(1.00075)
    assert place["t_end"] == pytest.approx(532e-9)


def test_placement_refuses_a_missing_value_or_a_late_release():
    text = (CASES / "loop_placement.log").read_text()
    with pytest.raises(MeasureError):
        loop.placement(text.replace("ref_delay = 6.120000000000e-10\n", ""))
    with pytest.raises(MeasureError):
        loop.placement(text.replace("align_fall = 1.281234560000e-07", "align_fall = 1.301234560000e-07"))


def test_placed_reference_tables_ascend_and_take_the_step_from_a_source():
    text = loop.placed_reference(1.8, 19, 7.5e-9)
    tables = re.findall(r"(?:v\(ref_hold\)\)|v\(ref_step\)), ([^)]*)\)", text)
    assert len(tables) == 2
    for table in tables:
        times = [float(value) for value in table.split(",")[0::2]]
        assert np.all(np.diff(times) > 0)
    setup = [float(value) for value in tables[0].split(",")[0::2]]
    assert setup[2] - setup[1] == pytest.approx(1.667e-9)
    assert setup[5] - setup[1] == pytest.approx(7.5e-9)
    assert "vstep ref_step 0 0" in text
    assert "(time - v(ref_shift)) / v(ref_scale) - v(ref_step)" in text
    edges = loop.placed_edges(19, 8, 100e-12)
    assert edges[7] == pytest.approx(7 * 20e-9)
    assert edges[8] - edges[7] == pytest.approx(20e-9 + 100e-12)
    assert edges[9] - edges[8] == pytest.approx(20e-9)
    assert edges.size == 19
    assert loop.placed_edges(19, 8, -100e-12)[8] - edges[7] == pytest.approx(20e-9 - 100e-12)
    assert np.all(np.diff(loop.placed_edges(5)) == pytest.approx(20e-9))
    assert "rref ref_src ref_in 50" in text and "cpin ref_in 0 1e-14" in text


def test_reference_edges_are_one_nanosecond_from_20_to_80_percent():
    points = loop.reference_points([10e-9], 1.8)
    rise = points[2][0] - points[1][0]
    assert 0.6 * rise == pytest.approx(1e-9, rel=1e-3)


def test_fit_pin_moves_the_curve_to_a_reading():
    fit = loop.Fit(coarse_mid=100, f_mid=799e6, k_c=3.5e6, k_f=0.125e6, k_ff=0.0, points=[])
    fit.pin(100, 40, 800.2e6)
    assert fit.frequency(100, 40) == pytest.approx(800.2e6)
    assert fit.frequency(100, 41) - fit.frequency(100, 40) == pytest.approx(0.125e6)


# MODEL PIN

def test_ideal_code_from_a_drifting_span():
    # mean code 31 for 220 ns while the error rises 12.2 ps, with a step of 0.1054 MHz at 800 MHz
    fraction = 0.1054e6 / 800e6
    assert measure.ideal_code(31.0, -0.2e-12, 12.0e-12, 220e-9, fraction) == pytest.approx(31.421, abs=1e-3)
    assert measure.ideal_code(31.0, 12.0e-12, -0.2e-12, 220e-9, fraction) == pytest.approx(30.579, abs=1e-3)
    assert measure.ideal_code(31.0, 5e-12, 5e-12, 220e-9, fraction) == pytest.approx(31.0)


def test_ideal_code_refuses_an_empty_span():
    with pytest.raises(MeasureError):
        measure.ideal_code(31.0, 0.0, 1e-12, 0.0, 1e-4)
    with pytest.raises(MeasureError):
        measure.ideal_code(np.nan, 0.0, 1e-12, 1e-7, 1e-4)


# GATE ON THE FILTER'S TARGET

TARGET_RECORDS = json.loads((CASES / "loop_target_records.json").read_text())
VDD = 1.8


class Supply:
    vdd = VDD


def target_levels(values):
    """Probe levels of target15..target0 for each value."""
    values = np.asarray(values, dtype=np.int64)
    return {f"v(target{bit})": VDD * ((values >> bit) & 1) for bit in range(16)}


def target_run(case):
    """A placed run built from a record: ck_dco, fb, ref, bb_t, the detector latch and the target probe.

    Each decision toggles bb_t 5 ns after its feedback edge and loads the target 9.5 ns after it.
    """
    divide, period, lead = TARGET_RECORDS["divide"], TARGET_RECORDS["dco_period"], TARGET_RECORDS["lead"]
    errors = np.array(case["errors_ps"]) * 1e-12
    counts = np.full(errors.size + 1, divide)
    if "long_period" in case:
        counts[case["long_period"]] += 1
    dco = 2e-9 + period * np.arange(counts.sum() + divide)
    fb = dco[np.concatenate(([0], np.cumsum(counts)))] + 0.3e-9
    ref = fb[:errors.size] - errors

    t = np.arange(0.0, dco[-1], 25e-12)
    phase = np.mod(t - 2e-9, period)
    wave = {"t": t, "v(ck_dco)": VDD * ((phase > 0.05 * period) & (phase < 0.55 * period))}
    wave["v(bb_t)"] = VDD * (np.searchsorted(fb[:errors.size] + 5e-9, t) % 2)
    decision = np.searchsorted(fb[:errors.size] + 1e-9, t) - 1
    wave["v(xpd.q)"] = VDD * ((decision >= 0) & (errors[np.maximum(decision, 0)] > 0))
    load = np.searchsorted(fb[:errors.size] + 9.5e-9, t) - 1
    target = np.where(load >= 0, np.array(case["targets"])[np.maximum(load, 0)], TARGET_RECORDS["start"])
    wave.update(target_levels(target))
    return loop.Placed(ref, errors, wave, {"fb_first": fb[0]}, fb, ref, ref[lead] - 1e-9, lead)


def test_gate_passes_a_loop_that_tracks_then_corrects():
    figures, failures = loop.gate(Supply(), target_run(TARGET_RECORDS["cases"]["locked"]), 16)
    assert not failures
    assert figures == {"count_errors": 0, "moves_up": 5, "moves_down": 3, "corrections": 10, "sign_errors": 0}


@pytest.mark.parametrize("name, figure", [("one_way", "moves_down"), ("count_error", "count_errors"),
                                          ("wrong_sign", "sign_errors")])
def test_gate_fails_each_fault_of_the_target(name, figure):
    figures, failures = loop.gate(Supply(), target_run(TARGET_RECORDS["cases"][name]), 16)
    assert len(failures) == 1
    assert figures[figure] == (0 if figure == "moves_down" else 1)


def test_gate_fails_a_frozen_filter_whose_pins_still_dither():
    run = target_run(TARGET_RECORDS["cases"]["frozen"])
    run.wave.update({f"v({pin})": VDD * (np.arange(run.wave["t"].size) // 400 % 2) for pin in loop.FINE_BITS})
    with pytest.raises(MeasureError):
        loop.gate(Supply(), run, 16)


def test_gate_refuses_waveforms_without_the_target_probe():
    run = target_run(TARGET_RECORDS["cases"]["locked"])
    del run.wave["v(target3)"]
    with pytest.raises(MeasureError):
        loop.gate(Supply(), run, 16)


def test_target_reads_six_whole_and_ten_fraction_bits():
    wave = target_levels([32 * 1024 + 640, 63 * 1024 + 1023, 1])
    assert list(loop.target_steps(Supply(), wave)) == [33408, 65535, 1]
    assert loop.target_code(Supply(), wave) == pytest.approx([32.625, 63 + 1023 / 1024, 1 / 1024])


def test_logic_instance_carries_every_output_of_the_shell():
    shell = (Path(__file__).resolve().parents[1] / "model/annlock_cosim.sv").read_text()
    ports = shell[shell.index(") (") : shell.index(");")]
    width = 0
    for line in ports.splitlines():
        found = re.match(r"\s*output\s+logic\s*(?:\[(\d+):(\d+)\])?\s*\w+", line)
        if found:
            width += int(found.group(1)) - int(found.group(2)) + 1 if found.group(1) else 1
    outputs = re.search(r"^alogic \[[^\]]*\] \[([^\]]*)\]", loop.logic_instance(Path("a.vvp")), re.MULTILINE)
    assert len(outputs.group(1).split()) == width == len(loop.LOGIC_OUTPUTS) + len(loop.TARGET_BITS)


# SETTLING BEFORE THE HELD CYCLES

def settling_run(cycles_to_settle, excursion=None, after=96):
    """Eight cycles in lock, a linear recovery from -100 ps, then 3 ps with a 40 ps excursion where given."""
    times = 20e-9 * np.arange(8 + after)
    errors = np.where(np.arange(times.size) < 8, 2e-12, 0.0)
    recovery = np.arange(after)
    errors[8:] = np.where(recovery < cycles_to_settle, -100e-12 * (1 - recovery / cycles_to_settle), 3e-12)
    if excursion is not None:
        errors[8 + excursion] = 40e-12
    return loop.LoopRun(times, errors, {}, step_time=times[8] - 1e-9)


def test_settle_reads_a_recovery_that_ends_before_the_held_cycles():
    # the held mean is 3 ps, so the ramp enters the band at -17 ps, 34 cycles into a 40-cycle ramp
    assert loop.settle(settling_run(40)) == pytest.approx(34 * 20e-9 + 1e-9)
    assert loop.settle(settling_run(40, excursion=50)) == pytest.approx(51 * 20e-9 + 1e-9)


def test_settle_fails_a_response_that_leaves_the_band_inside_the_held_cycles():
    # the held cycles are the last 32 of 96, from cycle 64 after the step
    with pytest.raises(MeasureError):
        loop.settle(settling_run(40, excursion=70))
    assert loop.settle(settling_run(40, excursion=70, after=110)) == pytest.approx(71 * 20e-9 + 1e-9)
