import concurrent.futures
import re
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# SETUP REFERENCE

@pytest.mark.parametrize("divide, period", [(12, 10e-9), (16, 7.5e-9), (18, 6.67e-9)])
def test_setup_period_at_n(divide, period):
    assert loop.setup_period(divide) == pytest.approx(period, abs=1e-15)


@pytest.mark.parametrize("divide", range(12, 19))
def test_setup_period_gives_the_watchdog_half_again_the_first_toggle(divide):
    first_toggle = 8 * 8 / (divide * 50e6)
    assert 16 * loop.setup_period(divide) >= 1.5 * first_toggle - 1e-15
    assert 16 * loop.setup_period(divide) < 1.5 * first_toggle + 16 * 10e-12


def test_a_200_mhz_setup_reference_starves_the_watchdog_at_n_12():
    assert 16 * 5e-9 < 8 * 8 / (12 * 50e6)


# SETTLING RUN DIVIDERS

def clock_dividers(text, align, clocks):
    """Clock the generated look-up tables and flops in Python, from the cleared state."""
    tables = dict(re.findall(r"\.model lut_(\w+) d_lut table_values=\"([01]+)\"", text))
    inputs = re.findall(r"^adivs0_next \[([^\]]+)\]", text, re.MULTILINE)[0].split()
    state = {name: 0 for name in tables}
    fb, dsp = [], []
    for clock in range(clocks):
        levels = [state.get(f"{name}", 0) if name != "al" else align(clock) for name in inputs]
        index = sum(level << bit for bit, level in enumerate(levels))
        state = {name: int(table[index]) for name, table in tables.items()}
        fb.append(state["divout"])
        dsp.append(state["divdsp"])
    return np.array(fb), np.array(dsp)


def rises(levels):
    return np.nonzero(np.diff(np.r_[0, levels]) == 1)[0]


@pytest.mark.parametrize("divide", [12, 13, 16, 18])
@pytest.mark.parametrize("phase", range(8))
def test_settling_dividers_meet_dsp_ck_at_the_transistor_phases(divide, phase):
    text = loop.settling_dividers(divide, "ck", "al", "fb", "dsp", phase, 0.2e-9, 0.1e-9)
    release = 100
    fb, dsp = clock_dividers(text, lambda clock: int(90 <= clock < release), 400)
    fb_rises, dsp_rises = rises(fb), rises(dsp)
    after = fb_rises[fb_rises >= release]
    assert divide <= after[0] - release < divide + 8
    assert np.all(np.diff(after) == divide)
    assert not np.any(fb[91:release])
    phases = [(dsp_rises[dsp_rises >= edge][0] - edge) % 8 for edge in after[:-1]]
    assert phases == [(phase - index * divide) % 8 for index in range(len(phases))]
    assert np.all(np.diff(dsp_rises[1:]) == 8)


def test_settling_dividers_hold_fb_through_align_and_run_dsp_ck_on():
    text = loop.settling_dividers(12, "ck", "al", "fb", "dsp", 3, 0.2e-9, 0.1e-9)
    fb, dsp = clock_dividers(text, lambda clock: int(clock >= 50), 200)
    assert not np.any(fb[52:])
    assert np.all(np.diff(rises(dsp)[1:]) == 8) and rises(dsp)[-1] > 190


def test_settling_dividers_take_the_flop_delays():
    text = loop.settling_dividers(16, "ck", "al", "fb", "dsp", 3, 0.2e-9, 0.1e-9)
    assert ".model divider_flop d_dff clk_delay=2e-10" in text
    assert ".model dsp_flop d_dff clk_delay=1e-10" in text
    assert "adivout divout_next ck null null fb null divider_flop" in text
    assert "adivdsp divdsp_next ck null null dsp null dsp_flop" in text


# FINE STEP AROUND THE PRESET

def test_fit_takes_the_local_step_and_runs_at_the_preset():
    fit = loop.Fit(coarse_mid=97, f_mid=800e6, k_c=3.5e6, k_f=0.08e6, k_ff=0.0, points=[])
    fit.localize(43, 0.09e6, 801e6)
    assert fit.k_f == pytest.approx(0.09e6)
    assert fit.frequency(97, 43) == pytest.approx(801e6)
    assert fit.frequency(97, 51) - fit.frequency(97, 35) == pytest.approx(16 * 0.09e6)


@pytest.mark.parametrize("step", [0.0, -0.05e6, np.nan])
def test_fit_refuses_a_local_step_that_is_not_positive(step):
    fit = loop.Fit(coarse_mid=97, f_mid=800e6, k_c=3.5e6, k_f=0.08e6, k_ff=0.0, points=[])
    with pytest.raises(MeasureError):
        fit.localize(32, step, 800e6)


def test_local_steps_read_each_preset_from_its_own_codes(monkeypatch):
    runs = []

    def oscillator_run(corner, name, codes, holds):
        runs.append((codes, holds))
        frequencies = {(97, 24): 799.0e6, (97, 40): 800.6e6, (149, 35): 802.0e6, (149, 51): 803.28e6}
        return np.array([frequencies[code] for code in codes]), None, None

    monkeypatch.setattr(loop, "oscillator_run", oscillator_run)
    steps = loop.local_steps(None, "osc_local", [(97, 32), (149, 43)])
    assert steps[0] == pytest.approx((0.1e6, 799.8e6))
    assert steps[1] == pytest.approx((0.08e6, 802.64e6))
    assert runs[0][0] == [(97, 24), (97, 40), (149, 35), (149, 51)]
    assert runs[0][1] == [30e-9, 50e-9, 30e-9, 50e-9]
    steps = loop.local_steps(None, "osc_local", [(149, 43), (97, 32)])
    assert steps[0] == pytest.approx((0.08e6, 802.64e6))


@pytest.mark.parametrize("fine", [7, 56])
def test_local_steps_refuse_a_preset_near_the_ends(fine):
    with pytest.raises(MeasureError):
        loop.local_steps(None, "osc_local", [(97, fine)])


# STEP PLACEMENT

def control(late, step=100e-12, period=7.5e-9):
    return loop.placed_control(loop.Corner("tt", 1.8, 27, Path("."), Path("h"), Path("n")), 25e-12, ["v(ref)"],
                               "run.dat", 16, 8, 96, step, period, scale=1.0001, late=late)


def test_transistor_run_takes_the_step_at_the_lead():
    text = control(None)
    assert "while" not in text
    assert "let step_edge = 8" in text
    assert "alter vstep dc = 1e-10" in text
    assert "stop when time > 6e-07" in text
    assert "((step_edge + 95) * 2e-08 + (1e-10))" in text


@pytest.mark.parametrize("late, wanted", [(True, 1), (False, 0)])
def test_settling_run_waits_for_the_transistor_decision(late, wanted):
    text = control(late, -100e-12)
    assert f"let wanted = {wanted}" in text
    assert "while found = 0" in text
    assert "if v(xpd.q)[last] > 0.9" in text
    assert "if step_edge > 13" in text and "let step_edge = step_edge + 1" in text
    assert text.index("while found = 0") < text.index("alter vstep dc = -1e-10")
    assert "(-1e-10)" in text


def test_placement_reads_the_setup_period_and_step_edge():
    # settling run at ss with the transistor run's step at edge 9, matched at edge 10
    place = loop.placement((CASES / "loop_placement_matched.log").read_text())
    assert place["setup"] == pytest.approx(7.5e-9)
    assert place["step_edge"] == pytest.approx(10)
    assert place["t_end"] == pytest.approx(2.33e-6)


def test_placement_takes_5_ns_setup_and_no_step_edge_from_an_older_log():
    text = (CASES / "loop_placement.log").read_text()
    place = loop.placement(text)
    assert place["setup"] == pytest.approx(5e-9)
    assert "step_edge" not in place


def test_placement_judges_the_release_against_the_printed_setup_period():
    text = (CASES / "loop_placement_matched.log").read_text()
    late = text.replace("align_fall = 1.771178000000e-07", "align_fall = 1.801178000000e-07")
    with pytest.raises(MeasureError):
        loop.placement(late)
    assert loop.placement(late.replace("setup = 7.500000000000e-09", "setup = 1.000000000000e-08"))
    with pytest.raises(MeasureError):
        loop.placement(text.replace("shift = 2.260452902000e-07\n", ""))


@pytest.mark.parametrize("divide, stride", [(12, 2), (13, 8), (14, 4), (16, 1), (18, 4)])
def test_match_stride_returns_fb_to_the_same_phase_of_dsp_ck(divide, stride):
    assert loop.match_stride(divide) == stride
    assert (stride * divide) % 8 == 0
    assert all((shorter * divide) % 8 for shorter in range(1, stride))


# LEAD CYCLES WRITTEN AT THE STEP

def test_transistor_run_writes_its_lead_cycles_once_the_step_is_set():
    text = loop.placed_control(loop.Corner("tt", 1.8, 27, Path("."), Path("h"), Path("n")), 25e-12,
                               ["v(ref)", "v(fb)"], "run.dat", 16, 8, 10, 100e-12, 7.5e-9, lead_data="run_lead.dat")
    written = text.index("wrdata run_lead.dat v(ref) v(fb)")
    placed = text.index("t_end > run_lead.place")
    assert text.index("alter vstep dc = 1e-10") < written < placed < text.index("stop when time > $&t_end")
    assert "run_lead" not in control(None) and "run_lead" not in control(True)


PLACE = {"setup": 7.5e-9, "align_fall": 177.1e-9, "release": 176.25e-9, "hold": 181.9e-9, "fb_first": 206.75e-9,
         "period": 20e-9, "ref_delay": 0.7e-9, "scale": 1.0, "shift": 226.0e-9, "step_edge": 8, "t_end": 600e-9}


def square(t, rises, width=4e-9, edge=50e-12):
    level = np.zeros_like(t)
    for rise in rises:
        level = np.maximum(level, np.clip(np.minimum((t - rise) / edge + 0.5, (rise + width - t) / edge + 0.5), 0, 1))
    return 1.8 * level


def write_lead(folder, errors, stop, place=PLACE):
    first = place["shift"] + place["ref_delay"]
    refs = np.concatenate([first - 7.5e-9 * np.arange(4, 0, -1), first + 20e-9 * np.arange(len(errors))])
    fbs = np.concatenate([refs[:4] + 1e-9, refs[4:] + np.asarray(errors)])
    t = np.arange(first - 40e-9, stop, 5e-12)
    data = np.column_stack([t, square(t, refs), square(t, fbs)])
    np.savetxt(folder / "transistor_placed_lead.dat", data, header="time v(ref) v(fb)", comments="")
    (folder / "transistor_placed_lead.place").write_text(
        "".join(f"{name} = {value:.12e}\n" for name, value in place.items()))


def lead_corner(folder):
    return loop.Corner("tt", 1.8, 27, folder, Path("h"), Path("n"))


def test_lead_cycles_read_the_errors_before_the_step(tmp_path):
    errors = [4e-12, -3e-12, 6e-12, -2e-12, 5e-12, -7e-12, 1e-12, 8e-12]
    write_lead(tmp_path, errors, PLACE["shift"] + 7.75 * 20e-9 + 1e-12)
    run = loop.read_lead(lead_corner(tmp_path), "transistor_placed", 8, 100e-12)
    assert run.lead == 8
    assert run.errors == pytest.approx(errors, abs=0.05e-12)
    assert run.step_time == pytest.approx(PLACE["shift"] + PLACE["ref_delay"] + 160e-9 + 100e-12 - 1e-9)


def test_lead_cycles_end_at_the_step_check(tmp_path):
    write_lead(tmp_path, [4e-12] * 8, PLACE["shift"] + 7.5 * 20e-9)
    with pytest.raises(MeasureError, match="before the stop"):
        loop.read_lead(lead_corner(tmp_path), "transistor_placed", 8, 100e-12)


def test_lead_cycles_need_every_edge_before_the_step(tmp_path):
    write_lead(tmp_path, [4e-12] * 7, PLACE["shift"] + 7.75 * 20e-9 + 1e-12)
    with pytest.raises(MeasureError, match="7 phase errors"):
        loop.read_lead(lead_corner(tmp_path), "transistor_placed", 8, 100e-12)


def test_lead_cycles_need_their_placement(tmp_path):
    write_lead(tmp_path, [4e-12] * 8, PLACE["shift"] + 7.75 * 20e-9 + 1e-12)
    place = tmp_path / "transistor_placed_lead.place"
    place.write_text(place.read_text().replace("scale", "scole"))
    with pytest.raises(MeasureError, match="scale"):
        loop.read_lead(lead_corner(tmp_path), "transistor_placed", 8, 100e-12)
    place.unlink()
    with pytest.raises(MeasureError):
        loop.read_lead(lead_corner(tmp_path), "transistor_placed", 8, 100e-12)


def early_start(tmp_path, monkeypatch, run):
    monkeypatch.setattr(loop, "placed_run", run)
    with concurrent.futures.ThreadPoolExecutor(1) as slots:
        future, lead = loop.placed_run_early(lead_corner(tmp_path), "transistor_placed", "deck", 8, 10, 100e-12,
                                             slots)
        return future.result(), lead


def test_early_start_returns_the_lead_while_the_run_goes_on(tmp_path, monkeypatch):
    finish = threading.Event()

    def run(corner, name, text, lead, cycles, step):
        write_lead(corner.folder, [4e-12] * 8, PLACE["shift"] + 7.75 * 20e-9 + 1e-12)
        assert finish.wait(60)
        return "whole run"

    monkeypatch.setattr(loop, "placed_run", run)
    with concurrent.futures.ThreadPoolExecutor(1) as slots:
        future, lead = loop.placed_run_early(lead_corner(tmp_path), "transistor_placed", "deck", 8, 10, 100e-12,
                                             slots)
        assert not future.done() and lead.errors.size == 8
        finish.set()
        assert future.result() == "whole run"


def test_early_start_fails_on_a_run_that_writes_no_lead(tmp_path, monkeypatch):
    (tmp_path / "transistor_placed_lead.place").write_text("left from an earlier run\n")
    with pytest.raises(MeasureError, match="without its lead cycles"):
        early_start(tmp_path, monkeypatch, lambda *arguments: "whole run")


def test_early_start_passes_on_the_run_failure(tmp_path, monkeypatch):
    def run(*arguments):
        raise loop.SimulationError("ngspice transistor_placed: timestep too small")

    with pytest.raises(loop.SimulationError, match="timestep too small"):
        early_start(tmp_path, monkeypatch, run)
