import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import budget  # noqa: E402
from budget import BudgetError  # noqa: E402

RATE = budget.REF_FREQUENCY
RTL = Path(__file__).resolve().parents[1] / "rtl" / "annlock_logic.sv"


# INTEGRATION BAND

def test_band_power_integrates_only_inside_the_band():
    frequencies = np.linspace(0, 50e6, 501)
    density = np.where(frequencies < 30e6, 2.0, 100.0)
    assert budget.band_power(frequencies, density, 10e3, 25e6) == pytest.approx(2.0 * (25e6 - 10e3))


def test_band_power_is_exact_for_a_straight_density():
    frequencies = np.array([0.0, 1e6, 2e6, 3e6])
    density = frequencies * 1e-6
    # integral of f from 0.5 to 2.5 MHz, in units of 1e-6
    assert budget.band_power(frequencies, density, 0.5e6, 2.5e6) == pytest.approx(3e6)


def test_band_power_refuses_a_band_outside_the_points_and_garbled_rows():
    frequencies = np.linspace(1e3, 1e6, 10)
    with pytest.raises(BudgetError):
        budget.band_power(frequencies, np.ones(10), 10, 1e5)
    with pytest.raises(BudgetError):
        budget.band_power(frequencies, np.ones(9))
    with pytest.raises(BudgetError):
        budget.band_power(frequencies, np.full(10, np.nan), 2e3, 1e5)
    with pytest.raises(BudgetError):
        budget.band_power(frequencies[::-1], np.ones(10), 2e3, 1e5)


# RMS OF A KNOWN SPECTRUM

def test_band_rms_of_a_tone_inside_and_outside_the_band():
    count = 2 ** 14
    n = np.arange(count)
    inside = 3e-12 * np.sin(2 * np.pi * 1e6 * n / RATE)
    outside = 3e-12 * np.sin(2 * np.pi * 2e3 * n / RATE)
    assert budget.band_rms(inside, RATE) == pytest.approx(3e-12 / math.sqrt(2), rel=0.02)
    assert budget.band_rms(outside, RATE) < 0.05e-12


def test_band_rms_of_white_noise_follows_the_share_of_the_band():
    generator = np.random.default_rng(3)
    samples = 5e-12 * generator.standard_normal(2 ** 16)
    assert budget.band_rms(samples, RATE, 10e3, 25e6) == pytest.approx(5e-12, rel=0.02)
    # a quarter of the band carries a quarter of the power, so half the rms
    assert budget.band_rms(samples, RATE, 0.25e6, 6.5e6) == pytest.approx(2.5e-12, rel=0.03)


def test_synthesized_noise_has_the_density_asked_for():
    generator = np.random.default_rng(5)
    frequencies = np.geomspace(100, 25e6, 50)
    density = 1e-30 * (1e6 / frequencies) ** 2
    samples = budget.synthesize(frequencies, density, 2 ** 16, RATE, generator)
    expected = math.sqrt(budget.band_power(frequencies, density, 100e3, 20e6))
    assert budget.band_rms(samples, RATE, 100e3, 20e6) == pytest.approx(expected, rel=0.05)


def test_spectrum_refuses_garbled_samples():
    with pytest.raises(BudgetError):
        budget.spectrum([1.0, 2.0], RATE)
    with pytest.raises(BudgetError):
        budget.spectrum(np.append(np.zeros(40), np.nan), RATE)
    with pytest.raises(BudgetError):
        budget.spectrum(np.zeros(40), 0)


# NOISE SOURCES

def test_reference_density_at_10_khz_and_far_out():
    to_dbc = (2 * math.pi * RATE) ** 2 / 2
    near = budget.reference_density(np.array([10e3]))[0] * to_dbc
    far = budget.reference_density(np.array([10e6]))[0] * to_dbc
    # the floor adds 0.14 dB at 10 kHz
    assert 10 * math.log10(near) == pytest.approx(10 * math.log10(1e-14 + 10 ** -15.5), abs=0.01)
    assert 10 * math.log10(far) == pytest.approx(-155, abs=0.01)


def test_ring_density_from_a_flat_sensitivity():
    frequencies = np.array([1e5, 1e6])
    sensitivity = np.full(4, 2e12)
    white = np.full(4, 1e-22)
    flicker = np.zeros((4, 2))
    ring_white, ring_flicker = budget.ring_density(frequencies, sensitivity, white, flicker, 800e6)
    expected = 3 * (2e12) ** 2 * 1e-22 / (2 * math.pi * frequencies) ** 2 / (2 * math.pi * 800e6) ** 2
    assert ring_white == pytest.approx(expected)
    assert np.all(ring_flicker == 0)


def test_ring_density_flicker_follows_the_mean_sensitivity():
    frequencies = np.array([1e5])
    sensitivity = np.array([1e12, -1e12, 3e12, 1e12])
    flicker = np.full((4, 1), 4e-22)
    _, ring_flicker = budget.ring_density(frequencies, sensitivity, np.zeros(4), flicker, 800e6)
    expected = 3 * (1e12 * 2e-11) ** 2 / (2 * math.pi * 1e5) ** 2 / (2 * math.pi * 800e6) ** 2
    assert ring_flicker[0] == pytest.approx(expected)


def test_ring_density_refuses_unequal_points_and_negative_noise():
    with pytest.raises(BudgetError):
        budget.ring_density([1e5], np.ones(4), np.ones(3), np.zeros((4, 1)), 800e6)
    with pytest.raises(BudgetError):
        budget.ring_density([1e5], np.ones(2), np.array([1.0, -1.0]), np.zeros((2, 1)), 800e6)


# PEAKING OF A KNOWN TRANSFER

def second_order(frequencies, natural, damping):
    s = 2j * np.pi * np.asarray(frequencies) / natural
    return (1 + 2 * damping * s) / (s ** 2 + 2 * damping * s + 1)


def test_peaking_of_a_second_order_transfer():
    frequencies = np.geomspace(1e3, 1e8, 4001)
    gains = second_order(frequencies, 2 * np.pi * 1e6, 0.5)
    # closed form of the peak of (1 + 2 z s) / (s^2 + 2 z s + 1)
    damping = 0.5
    peak = (math.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    expected = 10 * math.log10((1 + 4 * damping ** 2 * peak) / ((1 - peak) ** 2 + 4 * damping ** 2 * peak))
    assert expected == pytest.approx(3.33, abs=0.01)
    assert budget.peaking_db(frequencies, gains) == pytest.approx(expected, abs=1e-4)
    # the same points in the other order
    assert budget.peaking_db(frequencies[::-1], gains[::-1]) == pytest.approx(expected, abs=1e-4)


def test_peaking_is_taken_over_the_lowest_frequency():
    frequencies = np.array([1e5, 1e6, 5e6])
    assert budget.peaking_db(frequencies, [0.5, 0.6, 0.4]) == pytest.approx(20 * math.log10(1.2))
    assert budget.peaking_db(frequencies[::-1], [0.4, 0.6, 0.5]) == pytest.approx(20 * math.log10(1.2))


def test_peaking_refuses_missing_or_garbled_gains():
    with pytest.raises(BudgetError):
        budget.peaking_db([1e5], [1.0])
    with pytest.raises(BudgetError):
        budget.peaking_db([1e5, 1e6], [1.0, 0.0])
    with pytest.raises(BudgetError):
        budget.peaking_db([1e5, 1e6], [1.0, np.nan])
    with pytest.raises(BudgetError):
        budget.peaking_db([1e5, 1e6, 2e6], [1.0, 1.0])


def test_transfer_gain_of_a_delayed_and_scaled_copy():
    count = 2 ** 12
    frequency = budget.transfer_frequencies(count, low=1e6, high=1e6, points=1)[0]
    stimulus = budget.tone(frequency, 1e-12, count)
    base = np.random.default_rng(1).standard_normal(count) * 1e-12
    delayed = budget.tone(frequency, 1e-12, count, start=-3)
    gain = budget.transfer_gain(base + 2 * delayed, base, stimulus, frequency)
    assert abs(gain) == pytest.approx(2, rel=1e-6)
    assert np.angle(gain) == pytest.approx(-2 * np.pi * frequency * 3 / RATE, abs=1e-6)


def test_transfer_gain_refuses_a_frequency_off_the_bins_and_a_silent_stimulus():
    count = 2 ** 10
    stimulus = budget.tone(RATE / count * 7, 1e-12, count)
    with pytest.raises(BudgetError):
        budget.transfer_gain(stimulus, np.zeros(count), stimulus, RATE / count * 7.5)
    with pytest.raises(BudgetError):
        budget.transfer_gain(stimulus, np.zeros(count), np.zeros(count), RATE / count * 7)
    with pytest.raises(BudgetError):
        budget.transfer_gain(stimulus[:-1], np.zeros(count), stimulus, RATE / count * 7)


# SLOWEST CASE

def test_slowest_picks_the_largest_in_either_order():
    assert budget.slowest({"phase 0": 11.5, "offset +2 MHz": 14.25}) == ("offset +2 MHz", 14.25)
    assert budget.slowest({"offset +2 MHz": 14.25, "phase 0": 11.5}) == ("offset +2 MHz", 14.25)


def test_slowest_refuses_a_case_without_a_figure():
    with pytest.raises(BudgetError):
        budget.slowest({})
    with pytest.raises(BudgetError):
        budget.slowest({"phase 0": 11.5, "phase 10 ns": None})
    with pytest.raises(BudgetError):
        budget.slowest({"phase 0": float("nan")})
    with pytest.raises(BudgetError):
        budget.slowest({"phase 0": "12.0"})


# LOOP MODEL

def loop_at(divide=16, latency=9.3e-9, share=0.0, **gains):
    """A loop whose loads fall on dsp_ck edges: latency for decision 0, the others as div8 places them."""
    f_out = divide * RATE
    pattern = next(row for row in budget.latency_patterns(divide, latency, f_out) if row[0] == latency)
    return budget.Loop(divide, 0.12e6, pattern, lag_share=share, ideal_code=32.4, **gains)


def test_latency_patterns_follow_the_divider_against_div8():
    f_out = 800e6
    sixteen = budget.latency_patterns(16, 10e-9, f_out)
    assert len(sixteen) == 8 and all(len(pattern) == 1 for pattern in sixteen)
    assert max(pattern[0] for pattern in sixteen) == pytest.approx(10e-9 + 7 / f_out)
    twelve = budget.latency_patterns(12, 10e-9, 600e6)
    assert len(twelve) == 4
    assert all(abs(pattern[1] - pattern[0]) == pytest.approx(4 / 600e6) for pattern in twelve)
    assert len(budget.latency_patterns(18, 10e-9, 900e6)) == 2


def test_loop_follows_a_later_reference_with_its_output():
    cycles = 400
    step = np.where(np.arange(cycles) >= 50, 100e-12, 0.0)
    run = budget.simulate(loop_at(), cycles, modulation=step)
    assert np.mean(run.output[-100:]) == pytest.approx(100e-12, abs=10e-12)
    assert run.decisions[55] == -1


def test_batch_and_single_runs_agree():
    cycles = 3000
    generator = np.random.default_rng(2)
    oscillator = np.cumsum(generator.standard_normal(cycles)) * 0.3e-12
    loop = loop_at(12, 23.9e-9, 0.4)
    single = budget.simulate(loop, cycles, budget.Noise(oscillator=oscillator))
    output, _ = budget.simulate_batch(loop, cycles, oscillator=np.vstack([oscillator, oscillator]))
    assert output[1] == pytest.approx(single.output, abs=1e-18)


def test_loop_refuses_a_latency_beyond_two_periods():
    with pytest.raises(BudgetError):
        budget.simulate(loop_at(latency=45e-9), 10)
    with pytest.raises(BudgetError):
        budget.simulate_batch(loop_at(latency=0.0), 10)


def test_excursion_of_a_learned_step_is_smaller_than_of_a_first_step():
    loop = budget.Loop(16, 0.12e6, (9.3e-9,), ideal_code=50.0)
    run = budget.simulate(loop, 40000, drift=budget.Drift(1 / 1024, 44.5, 34.0))
    assert len(run.steps) >= 2 and run.steps[0][1] == 1 and run.steps[1][1] == -1
    first = budget.excursion(run, run.steps[0][0] - 64, run.steps[0][0] + 2048)
    learned = budget.excursion(run, run.steps[1][0] - 64, run.steps[1][0] + 2048)
    assert run.ratio == pytest.approx(44.5, abs=1.0)
    assert learned < first


def test_noise_records_start_at_zero_and_repeat_by_seed():
    frequencies = np.geomspace(100, 1e9, 20)
    sources = budget.Sources(frequencies, {"ring thermal": 1e-28 * (1e6 / frequencies) ** 2})
    oscillator, reference, output = sources.records(("ring thermal", "reference"), [0, 1], 4096)
    assert np.all(oscillator[:, 0] == 0) and np.all(reference[:, 0] == 0)
    assert np.std(oscillator[0]) > 0 and np.std(reference[0]) > 0 and not np.any(output)
    again, _, _ = sources.records(("ring thermal",), [0], 4096)
    assert np.array_equal(again[0], oscillator[0])
    assert np.max(np.abs(oscillator[0] - oscillator[1])) > 0.5 * np.std(oscillator[0])
    with pytest.raises(BudgetError):
        sources.records(("ring noise",), [0], 4096)


# EDGE NOISE SOURCES

def test_edge_density_holds_an_edge_variance_in_the_sampled_band():
    frequencies = np.geomspace(100, 1e9, 60)
    density = budget.edge_density(frequencies, (200e-15) ** 2, RATE)
    samples = budget.synthesize(frequencies, density, 2 ** 16, RATE, np.random.default_rng(4))
    assert np.std(samples) == pytest.approx(200e-15, rel=0.02)
    # an edge train at 800 MHz puts only 25 of its 400 MHz into the band of a 50 MHz record
    fast = budget.edge_density(frequencies, (200e-15) ** 2, 800e6)
    assert math.sqrt(budget.band_power(frequencies, fast, 1e3, 25e6)) == pytest.approx(50e-15, rel=1e-3)
    flicker = 1e-30 * 1e6 / frequencies
    assert budget.edge_density(frequencies, 0.0, RATE, flicker) == pytest.approx(flicker)
    with pytest.raises(BudgetError):
        budget.edge_density(frequencies, -1e-30, RATE)
    with pytest.raises(BudgetError):
        budget.edge_density(frequencies, 1e-30, RATE, flicker[:10])


def test_edge_sources_act_at_their_own_place():
    frequencies = np.geomspace(100, 1e9, 20)
    white = budget.edge_density(frequencies, (300e-15) ** 2, RATE)
    sources = budget.Sources(frequencies, {}, {"ref_buf": white, "div_fb": white, "out_buf": white, "pd": white})
    oscillator, detector, output = sources.records(("out_buf",), [0], 4096)
    assert not np.any(oscillator) and not np.any(detector) and np.std(output) > 100e-15
    _, buffer_only, _ = sources.records(("ref_buf",), [0], 4096)
    _, divider_only, _ = sources.records(("div_fb",), [0], 4096)
    _, both, _ = sources.records(("ref_buf", "div_fb"), [0], 4096)
    # a late feedback edge counts against a late reference edge
    assert both == pytest.approx(buffer_only + divider_only, abs=1e-20)
    for name, sign, row in (("ref_buf", 1, buffer_only), ("div_fb", -1, divider_only)):
        generator = np.random.default_rng([budget.SEED, 0, budget.SOURCES.index(name)])
        record = budget.synthesize(frequencies, white, 4096, RATE, generator)
        assert row[0] == pytest.approx(sign * (record - record[0]), abs=1e-20)
    assert np.std(divider_only) == pytest.approx(300e-15, rel=0.1)
    with pytest.raises(BudgetError):
        budget.Sources(frequencies, {}).records(("pd",), [0], 4096)


def test_output_buffer_noise_reaches_the_jitter_figure_alone():
    frequencies = np.geomspace(100, 1e9, 20)
    quiet = budget.edge_density(frequencies, 1e-40, RATE)
    loud = budget.edge_density(frequencies, (4e-12) ** 2, RATE)
    edges = {name: quiet for name in ("ref_buf", "pd", "div_fb")}
    sources = budget.Sources(frequencies, {name: 1e-60 * np.ones(20) for name in budget.OSCILLATOR_SOURCES},
                             {**edges, "out_buf": loud})
    budget_cycles = budget.CYCLES
    try:
        budget.CYCLES = 2 ** 13
        _, _, breakdown, _, _ = budget.jitter(loop_at(), sources)
    finally:
        budget.CYCLES = budget_cycles
    assert breakdown["out_buf"] == pytest.approx(math.hypot(4e-12, breakdown["no noise"]), rel=0.1)
    assert breakdown["ref_buf"] < 1.1 * breakdown["no noise"]


def test_transfer_gain_takes_rows_of_runs():
    count = 4096
    frequency = 40 * RATE / count
    stimulus = budget.tone(frequency, 1e-12, count)
    base = np.random.default_rng(6).standard_normal((3, count)) * 1e-13
    response = base + np.vstack([0.5 * stimulus, -2.0 * stimulus, stimulus])
    gains = budget.transfer_gain(response, base, stimulus, frequency)
    assert gains == pytest.approx([0.5, -2.0, 1.0], abs=1e-9)
    with pytest.raises(BudgetError):
        budget.transfer_gain(response, base[:2], stimulus, frequency)


def test_batch_without_the_detector_record_gives_the_same_output():
    cycles = 2000
    oscillator = np.cumsum(np.random.default_rng(8).standard_normal((2, cycles)), axis=1) * 0.3e-12
    kept, seen = budget.simulate_batch(loop_at(12, 23.9e-9, 0.4), cycles, oscillator)
    alone, none = budget.simulate_batch(loop_at(12, 23.9e-9, 0.4), cycles, oscillator, keep_seen=False)
    assert none is None and np.array_equal(kept, alone) and seen.shape == (2, cycles)


# FINAL GEAR AND SIGMA-DELTA

KP8_EDGES = ((0, 2), (31, 2), (32, 3), (55, 3), (56, 4), (89, 4), (90, 5), (119, 5), (120, 6), (169, 6),
             (170, 7), (255, 7))


def test_kp8_on_both_sides_of_every_band_edge():
    for coarse, expected in KP8_EDGES:
        assert budget.kp8(coarse) == expected, coarse
    for coarse, expected in reversed(KP8_EDGES):
        assert budget.kp8(np.int64(coarse)) == expected, coarse


def test_final_gains_keep_ki_at_kp_over_128():
    assert budget.final_gains(20) == (0.25, 2 / 1024)
    assert budget.final_gains(150) == (0.75, 6 / 1024)
    for coarse, _ in KP8_EDGES:
        kp, ki = budget.final_gains(coarse)
        assert ki == kp / 128


def test_kp8_refuses_codes_off_the_register():
    for coarse in (-1, 256, 31.5, True, "40", None):
        with pytest.raises(BudgetError):
            budget.kp8(coarse)


def test_sigma_delta_mean_over_many_edges_is_the_target_cut_to_sixteenths():
    assert budget.RENDER_BITS == 4
    for target, rendered in ((32.375, 32.375), (0.0009765625, 0.0), (62.9990234375, 62.9375), (17.5, 17.5),
                             (20.0615234375, 20.0), (20.0625, 20.0625), (5.123046875, 5.0625)):
        accumulator, codes = 0.0, []
        for _ in range(1024):
            code, accumulator = budget.render(target, accumulator)
            codes.append(code)
        assert np.mean(codes) == pytest.approx(rendered, abs=1 / 1024), target
        assert set(codes) <= {math.floor(target), math.floor(target) + 1}
        assert (accumulator * 16) % 1 == 0
    # the ends of the array are never left
    for target in (0.0, 63.0):
        accumulator = 0.999
        for _ in range(16):
            code, accumulator = budget.render(target, accumulator)
            assert code == target


def test_frozen_loop_keeps_its_target_and_dithers_the_code():
    loop = loop_at(kp=0, ki=0)
    loop.ideal_code = 32.375
    run = budget.simulate(loop, 4000)
    assert np.all(run.targets == 32.375)
    assert set(run.codes) == {32.0, 33.0}
    # the dithered code holds the ideal frequency, so the phase stays within a code's shift
    assert np.ptp(run.output) < loop.code_shift
    # rendered by floor alone the same target leaves 0.375 codes of frequency error
    loop.sigma_delta = False
    run = budget.simulate(loop, 4000)
    slope = (run.output[-1] - run.output[0]) / 3999
    assert slope == pytest.approx(0.375 * loop.code_shift, rel=1e-6)


def test_reference_step_is_recovered_at_kp_a_cycle_plus_the_integral():
    kp, ki = budget.final_gains(60)
    loop = loop_at(kp=kp, ki=ki)
    cycles, start = 400, 100
    step = np.where(np.arange(cycles) >= start, 100e-12, 0.0)
    run = budget.simulate(loop, cycles, modulation=step)
    shift = loop.code_shift

    def expected(k):
        return (kp * k + ki * k * (k + 1) / 2) * shift

    # a later reference gives late decisions, a lower code and a later output
    assert np.all(run.decisions[start:start + 30] == -1)
    moved = run.output[start + 20] - run.output[start]
    assert moved == pytest.approx(expected(20), rel=0.1)
    rate = run.output[start + 30] - run.output[start + 10]
    assert rate == pytest.approx(expected(30) - expected(10), rel=0.05)
    assert np.mean(run.output[-100:]) == pytest.approx(100e-12, abs=5e-12)


def test_fractional_kp_needs_the_sigma_delta():
    loop = loop_at(kp=0.375, ki=3 / 1024, sigma_delta=False)
    with pytest.raises(BudgetError):
        budget.simulate(loop, 10)
    with pytest.raises(BudgetError):
        budget.simulate_batch(loop_at(kp=0.3), 10)


def test_dsp_edges_follow_div8_and_carry_every_load_once():
    # N = 12: three dsp_ck edges in two reference cycles, one load in each
    rows = budget.dsp_schedule(loop_at(12, 23.9e-9))
    assert len(rows) == 2 and [len(events) for events, _ in rows] == [1, 2]
    for events, rest in rows:
        assert sum(span for span, _ in events) + rest == pytest.approx(budget.REF_PERIOD, rel=1e-12)
        assert sum(relative is not None for _, relative in events) == 1
    assert [relative for _, relative in rows[1][0]] == [-1, None]
    # N = 18: nine edges in four cycles
    rows = budget.dsp_schedule(loop_at(18, 10e-9))
    assert len(rows) == 4 and sum(len(events) for events, _ in rows) == 9
    # a load off the grid is refused
    with pytest.raises(BudgetError):
        budget.dsp_schedule(budget.Loop(12, 0.12e6, (23.9e-9,)))


def test_latency_patterns_put_every_load_on_one_dsp_grid():
    f_out = 900e6
    for pattern in budget.latency_patterns(18, 10e-9, f_out):
        waits = [round((value - 10e-9) * f_out) for value in pattern]
        assert all((waits[n + 1] - waits[n]) % 8 == 6 for n in range(len(waits) - 1))
        loads = [n * 18 + wait for n, wait in enumerate(waits)]
        assert len({load % 8 for load in loads}) == 1


def test_batch_and_single_runs_agree_with_the_sigma_delta():
    cycles = 3000
    generator = np.random.default_rng(9)
    oscillator = np.cumsum(generator.standard_normal(cycles)) * 0.3e-12
    kp, ki = budget.final_gains(40)
    loop = loop_at(18, 14.1e-9, 0.3, kp=kp, ki=ki)
    single = budget.simulate(loop, cycles, budget.Noise(oscillator=oscillator))
    output, _ = budget.simulate_batch(loop, cycles, oscillator=np.vstack([oscillator, oscillator]))
    assert output[1] == pytest.approx(single.output, abs=1e-18)
    assert len(set(single.targets)) > 20


def rtl_kp8(text):
    """kp8 for every coarse code from the logic's kp_eighths function; every line of it must parse."""
    found = re.search(r"function\s+automatic\s+logic\s*\[2:0\]\s*kp_eighths\s*\(input\s+logic\s*\[7:0\]\s*band\);"
                      r"(.*?)endfunction", text, re.S)
    if not found:
        raise ValueError("no function kp_eighths(band) in the RTL")
    rows, last = [], None
    for line in filter(None, (line.strip() for line in found.group(1).splitlines())):
        row = re.fullmatch(r"(?:else\s+)?if\s*\(band\s*<=\s*8'd(\d+)\)\s*kp_eighths\s*=\s*3'd(\d);", line)
        tail = re.fullmatch(r"else\s+kp_eighths\s*=\s*3'd(\d);", line)
        if row and last is None:
            rows.append((int(row.group(1)), int(row.group(2))))
        elif tail and last is None and rows:
            last = int(tail.group(1))
        else:
            raise ValueError(f"kp_eighths line not understood: {line!r}")
    if last is None or [top for top, _ in rows] != sorted({top for top, _ in rows}):
        raise ValueError("kp_eighths has no final else or its bands do not rise")
    return [next((value for top, value in rows if coarse <= top), last) for coarse in range(256)]


def test_kp8_table_is_the_logic_own():
    table = rtl_kp8(RTL.read_text())
    assert table == [budget.kp8(coarse) for coarse in range(256)]


def test_rtl_table_reader_refuses_a_garbled_function():
    good = """function automatic logic [2:0] kp_eighths(input logic [7:0] band);
    if (band <= 8'd31)       kp_eighths = 3'd2;
    else if (band <= 8'd55)  kp_eighths = 3'd3;
    else                     kp_eighths = 3'd4;
  endfunction"""
    assert rtl_kp8(good)[31:33] == [2, 3] and rtl_kp8(good)[55:57] == [3, 4]
    for text in ("module m; endmodule",
                 good.replace("else                     kp_eighths = 3'd4;\n", ""),
                 good.replace("8'd55", "8'd25"),
                 good.replace("kp_eighths = 3'd3;", "kp_eighths = band[2:0];")):
        with pytest.raises(ValueError):
            rtl_kp8(text)


def test_integer_gears_limit_the_step_to_the_nearer_end():
    for ideal, expected in ((3.5, {0.0, 6.0}), (60.5, {57.0, 63.0}), (20.5, {12.0, 28.0})):
        loop = loop_at(kp=8, ki=0, sigma_delta=False)
        loop.ideal_code = ideal
        run = budget.simulate(loop, 400)
        assert set(run.targets[2:]) == expected and set(run.codes[2:]) == expected
        output, _ = budget.simulate_batch(loop, 400)
        assert output[0] == pytest.approx(run.output, abs=1e-18)


def test_slip_test_judges_blocks_of_512_decisions():
    kp, ki = budget.final_gains(10)
    cycles = 4096
    lost = {}
    for slope in (2.0, 0.1):
        loop = loop_at(kp=kp, ki=ki)
        loop.ideal_code = 32.0
        ramp = np.arange(cycles) * slope * loop.code_shift
        run = budget.simulate(loop, cycles, modulation=ramp, drift=budget.Drift(0.0, 40.0, 40.0))
        assert not run.steps
        lost[slope] = run.lock_lost
    # two codes a cycle of frequency error hold e at one sign for the whole first block
    assert lost[2.0][0] == budget.LOSS_BLOCK - 1
    assert all((n + 1) % budget.LOSS_BLOCK == 0 for n in lost[2.0])
    # a tenth of a code a cycle is followed within Kp
    assert lost[0.1] == []


def rtl_render_and_slip(text):
    """Render width, slip block and slip threshold as the logic declares them."""
    accumulator = re.search(r"logic\s*\[(\d+):0\]\s*sd_acc;", text)
    block = re.search(r"logic\s*\[(\d+):0\]\s*block_count;", text)
    threshold = re.search(r"block_slip\s*<=\s*block_total\s*>\s*11'sd(\d+)\s*\|\|\s*block_total\s*<\s*-11'sd(\d+);", text)
    if not (accumulator and block and threshold) or threshold.group(1) != threshold.group(2):
        raise ValueError("sd_acc, block_count or the block_slip test not found in the RTL")
    return int(accumulator.group(1)) + 1, 2 ** (int(block.group(1)) + 1), int(threshold.group(1))


def test_render_width_and_slip_test_are_the_logic_own():
    assert rtl_render_and_slip(RTL.read_text()) == (budget.RENDER_BITS, budget.LOSS_BLOCK, budget.LOSS_SUM)


def test_rtl_render_reader_refuses_a_garbled_text():
    good = """  logic [3:0]  sd_acc;              // sigma-delta accumulator
  logic [8:0]         block_count;
          block_slip <= block_total > 11'sd320 || block_total < -11'sd320;"""
    assert rtl_render_and_slip(good) == (4, 512, 320)
    assert rtl_render_and_slip(good.replace("[3:0]", "[4:0]").replace("[8:0]", "[7:0]")) == (5, 256, 320)
    for text in ("module m; endmodule", good.replace("-11'sd320", "-11'sd310"), good.replace("sd_acc;", "acc;")):
        with pytest.raises(ValueError):
            rtl_render_and_slip(text)
