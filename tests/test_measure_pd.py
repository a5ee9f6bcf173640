import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import block_post  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def ramp(t, at, width=40e-12, falling=False):
    """A rail-to-rail edge centred on at."""
    level = np.clip((t - at) / width + 0.5, 0, 1)
    return VDD * (1 - level if falling else level)


def search_run(skew, flip, q_before=0.0, t_fb=2e-9):
    """One bisection run: ref crosses mid-rail skew after fb, and q rises 300 ps after fb when skew < flip."""
    t = np.linspace(0, 3e-9, 3001)
    q_after = VDD if skew < flip else 0.0
    q = q_before + (q_after - q_before) * np.clip((t - t_fb - 0.3e-9) / 40e-12 + 0.5, 0, 1)
    return {"t": t, "vdd": np.full_like(t, VDD), "fb": ramp(t, t_fb), "ref": ramp(t, t_fb + skew), "q": q}


def bisection(flip, low=-64e-12, high=64e-12, steps=8):
    runs = []
    for _ in range(steps):
        middle = 0.5 * (low + high)
        runs.append(search_run(middle, flip))
        if middle < flip:
            low = middle
        else:
            high = middle
    return runs


# OFFSET SEARCH

@pytest.mark.parametrize("flip", [3.1e-12, -17.3e-12])
def test_offset_lands_on_the_flip_with_its_sign(flip):
    result = measure.detector_offset(bisection(flip))
    assert result["offset"] == pytest.approx(flip, abs=0.6e-12)
    assert result["resolution"] == pytest.approx(0.5e-12, rel=1e-6)


def test_offset_does_not_depend_on_the_order_of_the_runs():
    runs = bisection(7e-12)
    forward = measure.detector_offset(runs)
    backward = measure.detector_offset(runs[::-1])
    assert forward["offset"] == backward["offset"] == pytest.approx(7e-12, abs=0.6e-12)


def test_settling_of_q_takes_the_slowest_run_that_moved():
    runs = [search_run(-20e-12, 0.0, q_before=0.0), search_run(20e-12, 0.0, q_before=VDD)]
    slow = search_run(-10e-12, 0.0, q_before=0.0)
    slow["q"] = VDD * np.clip((slow["t"] - 2e-9 - 0.45e-9) / 40e-12 + 0.5, 0, 1)
    assert measure.detector_offset(runs)["fb_to_q_flip"] == pytest.approx(316e-12, abs=2e-12)
    assert measure.detector_offset(runs + [slow])["fb_to_q_flip"] == pytest.approx(466e-12, abs=2e-12)
    assert measure.detector_offset([slow] + runs)["fb_to_q_flip"] == pytest.approx(466e-12, abs=2e-12)


def test_a_flip_outside_the_bracket_gives_no_offset():
    result = measure.detector_offset(bisection(80e-12))
    assert result["offset"] is None


def test_decisions_that_change_sign_twice_fail():
    runs = [search_run(-30e-12, 0.0), search_run(30e-12, 0.0), search_run(40e-12, 50e-12)]
    with pytest.raises(MeasureError):
        measure.detector_offset(runs)


def test_a_search_run_without_its_fb_edge_fails():
    run = search_run(5e-12, 0.0)
    run["fb"] = np.zeros_like(run["t"])
    with pytest.raises(MeasureError):
        measure.detector_offset([run, search_run(-5e-12, 0.0)])


# TOGGLE TIMING

def slot_run(ndiv=11, fck=550e6, ripple=0.55e-9, clock_to_t=0.2e-9, swing=50e-12, flip_sign=False, step=2e-12):
    """Detector waveforms with fb every ndiv DCO periods and dsp_ck falling ripple after every eighth edge.

    t toggles clock_to_t after the second DCO edge after fb, and bb_d and bb_t follow q and t
    100 ps after each falling edge of dsp_ck.
    """
    period = 1 / fck
    t = np.arange(0, 12 * ndiv * period, step)
    fb_edges = [(3 + k * ndiv) * period + 0.3e-9 for k in range(11)]
    fb = sum(ramp(t, edge) - ramp(t, edge + period) for edge in fb_edges)
    skews = [swing if k % 2 == 0 else -swing for k in range(11)]
    ref = sum(ramp(t, edge + skew) - ramp(t, edge + skew + 10e-9) for edge, skew in zip(fb_edges, skews))

    q_levels = np.zeros_like(t)
    toggle_times = []
    for edge, skew in zip(fb_edges, skews):
        q_levels = np.where(t >= edge + 0.3e-9, float((skew < 0) != flip_sign), q_levels)
        launch = (np.floor((edge - 0.3e-9) / period + 1e-9) + 2) * period
        toggle_times.append(launch + clock_to_t)
    toggle = (np.searchsorted(np.array(toggle_times), t, side="right") % 2).astype(float)

    falls = [(8 * k + 5) * period + ripple for k in range(12 * ndiv // 8 + 1)]
    dsp = np.ones_like(t)
    for fall in falls:
        dsp = np.where((t >= fall) & (t < fall + 4 * period), 0.0, dsp)
    bb_d = np.zeros_like(t)
    bb_t = np.zeros_like(t)
    for fall in falls:
        after = t >= fall + 100e-12
        bb_d = np.where(after, np.interp(fall, t, q_levels), bb_d)
        bb_t = np.where(after, np.interp(fall, t, toggle), bb_t)
    return {"t": t, "vdd": np.full_like(t, VDD), "fb": fb, "ref": ref, "q": VDD * q_levels, "toggle": VDD * toggle,
            "dsp": VDD * dsp, "bb_d": VDD * bb_d, "bb_t": VDD * bb_t}


def test_toggle_margins_are_the_ripple_less_the_clock_to_output():
    timing = measure.toggle_timing(slot_run(ripple=0.55e-9, clock_to_t=0.2e-9))
    assert timing["decisions_wrong"] == 0
    assert timing["toggles_missed"] == 0
    assert timing["setup"] == pytest.approx(0.35e-9, abs=5e-12)
    assert timing["hold"] == pytest.approx(1 / 550e6 - 0.35e-9, abs=5e-12)


def test_toggle_margins_swap_when_t_is_slower_than_dsp_ck():
    timing = measure.toggle_timing(slot_run(ripple=0.25e-9, clock_to_t=0.45e-9))
    assert timing["hold"] == pytest.approx(0.2e-9, abs=5e-12)
    assert timing["setup"] == pytest.approx(1 / 550e6 - 0.2e-9, abs=5e-12)


def test_inverted_decisions_are_counted_wrong():
    timing = measure.toggle_timing(slot_run(flip_sign=True))
    assert timing["decisions_wrong"] == timing["edges"]


def test_a_toggle_that_never_comes_is_missed():
    run = slot_run()
    run["toggle"] = np.zeros_like(run["t"])
    timing = measure.toggle_timing(run)
    assert timing["toggles_missed"] >= 9
    assert timing["setup"] is None and timing["hold"] is None


def test_a_misaligned_reference_fails():
    with pytest.raises(MeasureError):
        measure.toggle_timing(slot_run(swing=5e-12))


def cut_run(run, stop):
    keep = run["t"] <= stop
    return {name: values[keep] for name, values in run.items()}


def test_a_run_ending_after_the_read_of_edge_8_judges_nine_edges():
    period = 1 / 550e6
    whole = measure.toggle_timing(slot_run())
    cut = measure.toggle_timing(cut_run(slot_run(), (19.5 + 8 * 11) * period))
    assert cut["edges"] == 9
    assert cut["setup"] == whole["setup"] and cut["hold"] == whole["hold"]
    with pytest.raises(MeasureError):
        measure.toggle_timing(cut_run(slot_run(), (19.5 + 7 * 11) * period))


# DIVIDERS

def divided(modulus_list, fck=800e6, duty=0.5):
    period = 1 / fck
    t = np.arange(0, (sum(modulus_list) + 4) * period, period / 50)
    ck = VDD * (np.mod(t / period, 1.0) < 0.5)
    rises = np.cumsum([2] + list(modulus_list)) * period + 0.3e-9
    out = np.zeros_like(t)
    for start, length in zip(rises[:-1], modulus_list):
        out = np.where((t >= start) & (t < start + duty * length * period), VDD, out)
    return {"t": t, "vdd": np.full_like(t, VDD), "ck": ck, "out": out}


def test_divided_clock_counts_periods_and_duty():
    clock = measure.divided_clock(divided([8] * 8, duty=0.4), 8)
    assert clock["count_errors"] == 0
    assert clock["duty_min"] == pytest.approx(40, abs=0.5)


@pytest.mark.parametrize("moduli", [[8, 8, 9, 8, 8, 8, 8, 8], [8, 8, 8, 8, 8, 8, 7, 8]])
def test_divided_clock_finds_a_wrong_period_anywhere(moduli):
    clock = measure.divided_clock(divided(moduli), 8)
    assert clock["count_errors"] == 1
    assert measure.divided_clock(divided(moduli), 4)["count_errors"] == clock["periods"]


def test_divided_clock_needs_whole_periods():
    with pytest.raises(MeasureError):
        measure.divided_clock(divided([8, 8]), 8)


def restart(modulus, fck, clock_to_q, periods=3):
    period = 1 / fck
    t = np.arange(0, (5.5 + modulus * (periods + 1) + 2) * period, period / 200)
    ck = VDD * (np.mod(t / period, 1.0) < 0.5)
    align = VDD * (t < 4.5 * period)
    first = 5 * period + modulus * period + clock_to_q
    out = np.zeros_like(t)
    for k in range(periods + 1):
        out = np.where((t >= first + k * modulus * period) & (t < first + (k + 1) * period + k * modulus * period), VDD, out)
    return {"t": t, "vdd": np.full_like(t, VDD), "ck": ck, "align": align, "fb": out}


def test_restart_counts_cycles_from_align_and_carries_the_clock_to_q():
    slow = measure.restart_cycles(restart(12, 300e6, 0.3e-9))
    assert slow["cycles"] == 12
    assert slow["clock_to_q"] == pytest.approx(0.3e-9, abs=20e-12)
    assert slow["periods"] == [12, 12, 12]
    fast = measure.restart_cycles(restart(18, 1550e6, 0.9e-9), slow["clock_to_q"] + 0.6e-9)
    assert fast["cycles"] == 18
    late = measure.restart_cycles(restart(19, 1550e6, 0.9e-9), 0.9e-9)
    assert late["cycles"] == 19


def test_restart_needs_one_release_of_align():
    case = restart(12, 300e6, 0.3e-9)
    case["align"] = np.zeros_like(case["t"])
    with pytest.raises(MeasureError):
        measure.restart_cycles(case)


# FILES

def test_a_garbled_or_missing_search_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "pd_search_garbled.txt", ["vdd", "fb", "ref", "q"])
    with pytest.raises(MeasureError):
        block_post.pd_figures(tmp_path, sample=True)


def test_post_prints_the_offset_of_written_runs(tmp_path):
    for index, run in enumerate(bisection(-4.2e-12)):
        data = np.column_stack([run["t"], run["vdd"], run["t"], run["fb"], run["t"], run["ref"], run["t"], run["q"]])
        np.savetxt(tmp_path / f"pd_search_{index}.txt", data)
    lines = block_post.pd_figures(tmp_path, sample=True)
    offset = float(next(line for line in lines if line.startswith("offset_signed_ps")).split("=")[1])
    assert offset == pytest.approx(-4.2, abs=0.6)
    assert any(line.startswith("offset_ps = 4.") for line in lines)


def write_columns(path, run, names):
    data = np.column_stack([column for name in names for column in (run["t"], run[name])])
    np.savetxt(path, data)


def write_search(folder, flip):
    for index, run in enumerate(bisection(flip)):
        write_columns(folder / f"pd_search_{index}.txt", run, ["vdd", "fb", "ref", "q"])


def figure(lines, name):
    found = [line for line in lines if line.startswith(f"{name} = ")]
    assert len(found) == 1, lines
    return float(found[0].split("=")[1])


@pytest.mark.parametrize("tight", [11, 31])
def test_post_takes_the_least_margin_of_either_frequency(tmp_path, tight):
    write_search(tmp_path, 2e-12)
    names = ["vdd", "fb", "ref", "q", "toggle", "dsp", "bb_d", "bb_t"]
    for ndiv in (11, 31):
        ripple = 0.4e-9 if ndiv == tight else 0.55e-9
        write_columns(tmp_path / f"pd_slots_{ndiv}.txt", slot_run(ripple=ripple, clock_to_t=0.2e-9, step=8e-12), names)
    lines = block_post.pd_figures(tmp_path, sample=False)
    assert figure(lines, "toggle_margin_ps") == pytest.approx(200, abs=10)
    assert figure(lines, "decisions_wrong") == 0
    assert figure(lines, "toggles_missed") == 0


def test_post_of_a_sample_reads_no_slot_runs(tmp_path):
    write_search(tmp_path, 2e-12)
    lines = block_post.pd_figures(tmp_path, sample=True)
    assert not any(line.startswith("toggle") for line in lines)
    with pytest.raises(MeasureError):
        block_post.pd_figures(tmp_path, sample=False)


@pytest.mark.parametrize("late_case", [1, 3])
def test_top_divider_post_reads_every_case_and_a_late_restart(tmp_path, late_case):
    for case, (modulus, fmhz) in enumerate(block_post.DIV_FB_TOP_RUNS):
        write_columns(tmp_path / f"div_fb_top_{case}.txt", restart(modulus, fmhz * 1e6, 0.25e-9, periods=2),
                      ["vdd", "ck", "align", "fb"])
    lines = block_post.div_fb_top_figures(tmp_path, sample=False)
    assert figure(lines, "align_error") == 0
    assert figure(lines, "count_errors") == 0
    assert figure(lines, "align_cycles_n15_f1600") == 15
    modulus, fmhz = block_post.DIV_FB_TOP_RUNS[late_case]
    write_columns(tmp_path / f"div_fb_top_{late_case}.txt", restart(modulus + 1, fmhz * 1e6, 0.25e-9, periods=2),
                  ["vdd", "ck", "align", "fb"])
    lines = block_post.div_fb_top_figures(tmp_path, sample=False)
    assert figure(lines, "align_error") == 1
    assert figure(lines, "count_errors") == 2
    (tmp_path / "div_fb_top_2.txt").unlink()
    with pytest.raises(MeasureError):
        block_post.div_fb_top_figures(tmp_path, sample=False)


def bias_run(settle, start=0.2e-6, stop=2e-6, final=0.46):
    """vbp from vdd down to final, reaching it exactly settle after start and resting there."""
    t = np.linspace(0, stop, 4001)
    vbp = np.where(t < start, 1.8, np.where(t < start + settle, final + (1.8 - final) * (1 - (t - start) / settle), final))
    step = VDD * (t >= start)
    return {"t": t, "vbp": vbp, "en": step, "vdd_bias": np.where(t >= start, VDD, 0.0)}


@pytest.mark.parametrize("settle_en, settle_supply", [(0.35e-6, 0.5e-6), (0.5e-6, 0.35e-6)])
def test_bias_post_reads_each_settling(tmp_path, settle_en, settle_supply):
    write_columns(tmp_path / "bias_en.txt", bias_run(settle_en), ["vbp", "en", "vdd_bias"])
    write_columns(tmp_path / "bias_supply.txt", bias_run(settle_supply, stop=1.2e-6), ["vbp", "vdd_bias"])
    lines = block_post.bias_figures(tmp_path, sample=False)
    assert figure(lines, "settle_en_us") == pytest.approx(settle_en * 1e6, abs=0.005)
    assert figure(lines, "vbp_v") == pytest.approx(0.46, abs=1e-4)
    lines = block_post.bias_start_figures(tmp_path, sample=False)
    assert figure(lines, "settle_supply_us") == pytest.approx(settle_supply * 1e6, abs=0.005)
    assert figure(lines, "vbp_supply_v") == pytest.approx(0.46, abs=1e-4)


def test_bias_post_fails_when_vbp_settles_too_late(tmp_path):
    write_columns(tmp_path / "bias_en.txt", bias_run(1.7e-6), ["vbp", "en", "vdd_bias"])
    write_columns(tmp_path / "bias_supply.txt", bias_run(1.05e-6, stop=1.2e-6), ["vbp", "vdd_bias"])
    with pytest.raises(MeasureError):
        block_post.bias_figures(tmp_path, sample=False)
    with pytest.raises(MeasureError):
        block_post.bias_start_figures(tmp_path, sample=False)
    write_columns(tmp_path / "bias_en.txt", bias_run(0.35e-6), ["vbp", "en", "vdd_bias"])
    write_columns(tmp_path / "bias_supply.txt", bias_run(0.3e-6, stop=1.2e-6), ["vbp", "vdd_bias"])
    assert block_post.bias_figures(tmp_path, sample=False)
    assert block_post.bias_start_figures(tmp_path, sample=False)
    (tmp_path / "bias_supply.txt").unlink()
    with pytest.raises(MeasureError):
        block_post.bias_start_figures(tmp_path, sample=False)
    (tmp_path / "bias_en.txt").write_text("garbled\n")
    with pytest.raises(MeasureError):
        block_post.bias_figures(tmp_path, sample=False)
