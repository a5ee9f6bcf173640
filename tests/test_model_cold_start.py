import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1 / 600e6
DIVIDE = 12
DELAYS = model_bench.Delays(div_fb=310e-12, div8_rise=420e-12, div8_fall=380e-12, toggle_rise=250e-12,
                            toggle_fall=240e-12, toggle_periods=2, decision=290e-12, retime_rise=160e-12,
                            retime_fall=200e-12, code_path=415e-12)


def path_edges(delays=DELAYS, align=3, ones=(2, 3, 6), cycles=8):
    """Crossings of the latency path for an ideal circuit with the given delays.

    div_fb launches fb on every DCO edge 12 k + align, t toggles toggle_periods edges later, div8's
    rising edges fall on DCO edges 8 k, and set rises on the feedback edges listed in ones, reset on
    the others.
    """
    dco = 2e-9 + PERIOD * np.arange(cycles * DIVIDE + 40)
    launches = dco[align::DIVIDE][:cycles]
    fbs = launches + delays.div_fb
    rising = np.arange(cycles) % 2 == 0
    toggles = dco[align + delays.toggle_periods::DIVIDE][:cycles] + np.where(rising, delays.toggle_rise,
                                                                             delays.toggle_fall)
    dsp_rise = dco[::8] + delays.div8_rise
    dsp_fall = dco[4::8] + delays.div8_fall
    bb_t = np.array([dsp_fall[dsp_fall > toggle][0] for toggle in toggles]) + np.where(rising, delays.retime_rise,
                                                                                       delays.retime_fall)
    decided = fbs + delays.decision
    ones = np.isin(np.arange(cycles), list(ones))
    code = dsp_rise + delays.code_path
    return {"ck_dco": dco, "fb": fbs, "t": toggles, "t_rise": toggles[rising], "t_fall": toggles[~rising],
            "set": decided[ones], "reset": decided[~ones], "dsp_rise": dsp_rise, "dsp_fall": dsp_fall,
            "bb_t": bb_t, "bb_t_rise": bb_t[rising], "bb_t_fall": bb_t[~rising], "code": code}


# BLOCK DELAYS

def test_block_delays_of_an_ideal_path():
    found = model_bench.block_delays(path_edges(), 1e-9)
    for name in ("div_fb", "div8_rise", "div8_fall", "toggle_rise", "toggle_fall", "decision", "retime_rise",
                 "retime_fall", "code_path"):
        assert getattr(found, name) == pytest.approx(getattr(DELAYS, name), abs=1e-15), name
    assert found.toggle_periods == 2


def test_block_delays_keep_the_edges_of_dsp_ck_apart():
    swapped = replace(DELAYS, div8_rise=380e-12, div8_fall=420e-12)
    found = model_bench.block_delays(path_edges(swapped), 1e-9)
    assert (found.div8_rise, found.div8_fall) == (pytest.approx(380e-12), pytest.approx(420e-12))


@pytest.mark.parametrize("periods", [1, 3])
def test_block_delays_count_the_periods_to_the_toggle(periods):
    found = model_bench.block_delays(path_edges(replace(DELAYS, toggle_periods=periods)), 1e-9)
    assert found.toggle_periods == periods


def test_block_delays_take_the_decision_from_set_and_reset_alike():
    assert model_bench.block_delays(path_edges(ones=()), 1e-9).decision == pytest.approx(DELAYS.decision)
    assert model_bench.block_delays(path_edges(ones=range(8)), 1e-9).decision == pytest.approx(DELAYS.decision)


def test_block_delays_fail_without_a_decision():
    edges = path_edges()
    edges["set"], edges["reset"] = edges["set"][:0], edges["reset"][:0]
    with pytest.raises(MeasureError, match="decision"):
        model_bench.block_delays(edges, 1e-9)


def test_block_delays_fail_on_a_delay_that_moves():
    edges = path_edges()
    edges["fb"] = edges["fb"] + np.where(np.arange(edges["fb"].size) == 5, 30e-12, 0)
    with pytest.raises(MeasureError, match="div_fb"):
        model_bench.block_delays(edges, 1e-9)


def test_block_delays_fail_on_a_toggle_count_that_moves():
    edges = path_edges()
    edges["t"][3] += PERIOD
    with pytest.raises(MeasureError):
        model_bench.block_delays(edges, 1e-9)


# LEAST LATENCY

def test_latency_figures_take_the_wait_out():
    # fb to the capturing edge: the toggle comes 2 periods and 250 ps after the launch, and the
    # least latency runs from fb to the next rising edge of dsp_ck after the capture
    edges = path_edges()
    cycles, fixed, count = model_bench.latency_figures(edges, 1e-9)
    expected = (2 * PERIOD + DELAYS.toggle_rise - DELAYS.div_fb) / PERIOD
    # the capturing falling edge follows t by less than a period, the load 4 periods after it
    first_fall = edges["dsp_fall"][edges["dsp_fall"] > edges["t"][0]][0]
    lead = (first_fall - edges["t"][0]) / PERIOD
    expected += lead - np.floor(lead) + 4 + (DELAYS.div8_rise - DELAYS.div8_fall) / PERIOD
    assert cycles == pytest.approx(expected, abs=1e-6)
    assert fixed == pytest.approx(DELAYS.code_path, abs=1e-15)
    assert count == 7


@pytest.mark.parametrize("align", [0, 5])
def test_latency_figures_hold_for_any_alignment(align):
    base = model_bench.latency_figures(path_edges(align=3), 1e-9)[0]
    assert model_bench.latency_figures(path_edges(align=align), 1e-9)[0] == pytest.approx(base, abs=1e-6)


def test_latency_figures_fail_without_a_capture():
    edges = path_edges()
    edges["bb_t"] = edges["bb_t"][:2]
    with pytest.raises(MeasureError, match="bb_t"):
        model_bench.latency_figures(edges, 1e-9)


# BEHAVIOURAL LOOP AGAINST THE TRANSISTORS

def test_agree_latency_passes_equal_runs():
    model_bench.agree_latency((6.2, 0.41e-9), (6.21, 0.425e-9), DELAYS, DELAYS)


@pytest.mark.parametrize("field", ["div_fb", "div8_rise", "div8_fall", "toggle_rise", "toggle_fall", "decision",
                                   "retime_rise", "retime_fall", "code_path"])
@pytest.mark.parametrize("sign", [1, -1])
def test_agree_latency_fails_on_any_block_delay(field, sign):
    model = replace(DELAYS, **{field: getattr(DELAYS, field) + sign * 6e-12})
    with pytest.raises(MeasureError, match=field):
        model_bench.agree_latency((6.2, 0.41e-9), (6.2, 0.41e-9), DELAYS, model)


@pytest.mark.parametrize("transistors, behavioural", [((6.2, 0.41e-9), (6.3, 0.41e-9)),
                                                      ((6.3, 0.41e-9), (6.2, 0.41e-9)),
                                                      ((6.2, 0.41e-9), (6.2, 0.435e-9)),
                                                      ((6.2, 0.435e-9), (6.2, 0.41e-9))])
def test_agree_latency_fails_on_the_least_latency(transistors, behavioural):
    with pytest.raises(MeasureError, match="least latency"):
        model_bench.agree_latency(transistors, behavioural, DELAYS, DELAYS)


def test_agree_latency_fails_on_the_toggle_count():
    with pytest.raises(MeasureError, match="periods"):
        model_bench.agree_latency((6.2, 0.41e-9), (6.2, 0.41e-9), DELAYS, replace(DELAYS, toggle_periods=3))


def test_behavioural_blocks_take_the_gates_out_of_the_measured_delays():
    text = model_bench.behavioural_blocks(DIVIDE, DELAYS)
    assert ".model toggle d_dff clk_delay=2.29e-10 rise_delay=2e-11 fall_delay=1e-11" in text
    assert ".model retime d_dff clk_delay=1.49e-10 rise_delay=1e-11 fall_delay=5e-11" in text
    assert ".model decision d_buffer rise_delay=2.89e-10 " in text
    assert "rise_delay=4.19e-10 fall_delay=3.79e-10" in text
    assert "clk_delay=2.99e-10 " in text                         # div_fb's counter
    assert ".model code_path d_buffer rise_delay=1.35e-10 " in text
    assert "aedge [d_fb_1 d_fb_2n] d_edge edge_and" in text


def test_behavioural_blocks_refuse_a_delay_shorter_than_their_gates():
    with pytest.raises(MeasureError):
        model_bench.behavioural_blocks(DIVIDE, replace(DELAYS, retime_rise=5e-12))
    with pytest.raises(MeasureError):
        model_bench.behavioural_blocks(DIVIDE, replace(DELAYS, code_path=0.2e-9))


# NOISE AT THE DETECTOR

def sources():
    frequencies = np.geomspace(100, 1e9, 40)
    white = np.full(frequencies.size, 1e-26)
    oscillator = {name: white * (1 + 1e8 / frequencies ** 2) for name in budget.OSCILLATOR_SOURCES}
    edges = {name: white for name in ("ref_buf", "pd", "div_fb", "out_buf")}
    return budget.Sources(frequencies, oscillator, edges)


def test_reference_shift_gives_budget_detector_its_own_noise():
    # With no gain the loop holds its code, so budget.py's detector sees the noise alone: the
    # feedback's time error less the reference's, and fb late means e = +1.
    noise = sources()
    shift, oscillator, detector = model_bench.reference_shift(noise, 3, 1500)
    loop = budget.Loop(16, 0.1e6, (12e-9,), kp=0.0, ki=0.0, ideal_code=30.0)
    run = budget.simulate(loop, 1500, budget.Noise(oscillator[:1500], detector[:1500]))
    assert np.allclose(run.detector, -shift, atol=1e-18, rtol=0)
    assert np.std(shift) > 1e-13
    late = np.argmax(-shift)
    assert run.decisions[late] == 1


def test_reference_shift_is_seeded():
    noise = sources()
    first, _, _ = model_bench.reference_shift(noise, 3, 200)
    again, _, _ = model_bench.reference_shift(noise, 3, 200)
    other, _, _ = model_bench.reference_shift(noise, 4, 200)
    assert np.array_equal(first, again) and not np.allclose(first, other, rtol=0, atol=1e-15)


def test_reference_shift_leaves_the_output_buffer_out():
    assert "out_buf" not in model_bench.DETECTOR_NAMES
    assert set(model_bench.DETECTOR_NAMES) == set(budget.SOURCES) - {"out_buf"}


def test_reference_shift_refuses_a_start_longer_than_its_record():
    with pytest.raises(MeasureError):
        model_bench.reference_shift(sources(), 1, budget.WARMUP + budget.CYCLES + 1)


def test_reference_table_keeps_full_precision(tmp_path):
    rises = 5e-9 + 20e-9 * np.arange(4) + np.array([0.0, 1.234e-13, -2e-12, 0.0])
    model_bench.reference_table(tmp_path / "ref.txt", rises)
    lines = (tmp_path / "ref.txt").read_text().split("\n")
    assert lines[0] == "0 0s"
    times = [float(line.split()[0]) for line in lines[1:-1]]
    states = [line.split()[1] for line in lines[1:-1]]
    assert times[0::2] == list(rises) and states == ["1s", "0s"] * 4
    assert times[1] == pytest.approx(0.5 * (rises[0] + rises[1]), abs=1e-24)
    with pytest.raises(MeasureError):
        model_bench.reference_table(tmp_path / "bad.txt", rises[::-1])


# SENSE AMPLIFIER'S OPERATING POINT

def test_sense_nodesets_start_both_sides_at_mid_supply():
    assert model_bench.sense_nodesets(1.71) == [".nodeset v(sa_a)=0.855 v(sa_b)=0.855"]


def test_block_delays_allow_the_code_probe_a_time_step_of_spread():
    edges = path_edges()
    steps = np.where(np.arange(edges["code"].size) % 2 == 0, 0.0, 30e-12)
    edges["code"] = edges["code"] + steps
    assert model_bench.block_delays(edges, 1e-9).code_path == pytest.approx(DELAYS.code_path + 15e-12, abs=15.1e-12)
    edges["code"] = edges["code"] + 2 * steps
    with pytest.raises(MeasureError, match="code pin"):
        model_bench.block_delays(edges, 1e-9)
