import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402


# CODES AND PINS

def test_code_levels_split_coarse_binary_and_fine_thermometer():
    levels = loop.code_levels(0b10000001, 37)
    assert levels[:8] == [1, 0, 0, 0, 0, 0, 0, 1]
    # fine 37: bits 5..2 are 9, so fine_t8..fine_t0 are on; fine_b1 = 0, fine_b0 = 1
    assert levels[8:23] == [0] * 6 + [1] * 9
    assert levels[23:] == [0, 1]


def test_code_levels_at_the_ends():
    assert loop.code_levels(0, 0) == [0] * 25
    assert loop.code_levels(255, 63) == [1] * 25


def test_divider_pins_follow_the_div_register():
    assert loop.divider_pins(16) == [0, 0, 0, 0, 0]
    assert loop.divider_pins(18) == [0, 0, 1, 0, 0]
    assert loop.divider_pins(12) == [0, 1, 0, 0, 1]
    assert loop.divider_pins(15) == [0, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        loop.divider_pins(11)
    with pytest.raises(ValueError):
        loop.divider_pins(19)


# REFERENCE

def test_tracking_edges_follow_the_setup_then_step_later():
    setup = loop.setup_edges(3)
    assert setup == pytest.approx([2.5e-9, 7.5e-9, 12.5e-9])
    edges = loop.tracking_edges(setup, 30e-9, 4, 2)
    assert edges == pytest.approx([2.5e-9, 7.5e-9, 12.5e-9, 30e-9, 50e-9, 70.1e-9, 90.1e-9], abs=1e-18)


def test_reference_source_falls_midway_between_rises():
    text = loop.reference_source([10e-9, 30e-9], 1.8, rise=1e-9)
    values = [float(v) for v in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 9.5e-9, 10.5e-9, 19.5e-9, 20.5e-9, 29.5e-9, 30.5e-9, 39.5e-9, 40.5e-9])
    assert levels == [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0]


# BEHAVIOURAL DIVIDER

def run_divider(text, divide, clocks):
    """Clock the generated look-up tables and flops in Python, from the cleared state."""
    tables = dict(re.findall(r"\.model lut_(\w+) d_lut table_values=\"([01]+)\"", text))
    state = {name: 0 for name in tables}
    outputs = []
    for _ in range(clocks):
        index = sum(state[f"divs{k}"] << k for k in range(5)) + (state["divrun"] << 5)
        state = {name: int(table[index]) for name, table in tables.items()}
        outputs.append(state["divout"])
    return np.array(outputs)


@pytest.mark.parametrize("divide", [12, 16, 17])
def test_divider_model_rises_first_after_n_clocks_then_every_n(divide):
    text = loop.divider_model(divide, "ck", "rst", "out")
    out = run_divider(text, divide, 5 * divide)
    rises = np.nonzero(np.diff(np.r_[0, out]) == 1)[0] + 1
    assert rises[0] == divide
    assert np.all(np.diff(rises) == divide)
    assert out[divide - 1] == 1 and out[: divide - 1].sum() == 0


def test_divider_model_reads_its_state_bits_in_order():
    text = loop.divider_model(16, "ck", "rst", "out")
    inputs = re.findall(r"^adivs0_next \[([^\]]+)\]", text, re.MULTILINE)[0].split()
    assert inputs == ["divs0", "divs1", "divs2", "divs3", "divs4", "divrun"]


# FIT

def test_fit_picks_the_fine_code_nearest_the_target():
    fit = loop.Fit(coarse_mid=100, f_mid=799e6, k_c=3.5e6, k_f=0.125e6, k_ff=0.0, points=[])
    assert fit.fine_for(800e6) == 40
    assert fit.fine_for(798e6) == 24
    assert fit.frequency(101, 32) == pytest.approx(802.5e6)



def bent_sweep(codes):
    """A coarse sweep that bends down like the ring's: 400 MHz and 4.8 MHz a code at code 0."""
    codes = np.asarray(codes, float)
    return 400e6 + 4.8e6 * codes - 0.008e6 * codes ** 2


@pytest.mark.parametrize("target", [600e6, 800e6, 1000e6])
def test_coarse_for_finds_the_code_of_a_bent_sweep(target):
    codes = (0, 85, 170, 255)
    exact = (4.8e6 - np.sqrt(4.8e6 ** 2 - 4 * 0.008e6 * (target - 400e6))) / (2 * 0.008e6)
    found = loop.coarse_for(target, codes, bent_sweep(codes))
    assert found == pytest.approx(exact, abs=0.01)
    # a straight line between neighbours lands three codes high
    assert np.interp(target, bent_sweep(codes), codes) - exact > 3.0


def test_coarse_for_reads_the_tt_sweep_of_the_ring():
    # oscillator sweep of a tt loop bench run: the band run found 800.0 MHz at coarse 97, fine 32
    swept = [409.3e6, 757.8e6, 1031.7e6, 1263.5e6]
    assert round(loop.coarse_for(800e6, (0, 85, 170, 255), swept)) == 97


def test_coarse_for_refuses_a_garbled_sweep():
    codes = (0, 85, 170, 255)
    with pytest.raises(MeasureError):
        loop.coarse_for(800e6, codes, [409e6, 757e6, 740e6, 1263e6])
    with pytest.raises(MeasureError):
        loop.coarse_for(300e6, codes, bent_sweep(codes))
    with pytest.raises(MeasureError):
        loop.coarse_for(1400e6, codes, bent_sweep(codes))
    with pytest.raises(MeasureError):
        loop.coarse_for(800e6, codes, [409e6, np.nan, 1031e6, 1263e6])
    with pytest.raises(MeasureError):
        loop.coarse_for(800e6, codes[:3], bent_sweep(codes[:3]))
    with pytest.raises(MeasureError):
        loop.coarse_for(800e6, codes, bent_sweep(codes)[:3])



# DECKS

def test_loop_decks_carry_the_wires_between_blocks():
    core = loop.analog_core(None).splitlines()
    for net, farads in (("ck_dco", "8f"), ("fb", "5f"), ("dsp_ck", "5f"), ("bb_d", "5f"), ("bb_t", "5f")):
        assert f"cw_{net} {net} 0 {farads}" in core
    # the oscillator runs load ck_dco alone, as the loop does
    oscillator = loop.oscillator_core().splitlines()
    assert "cw_ck_dco ck_dco 0 8f" in oscillator
    assert not any(line.startswith("cw_fb ") for line in oscillator)


# WAVEFORM FILES

def test_read_single_takes_names_from_the_header(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time v(ref) v(fb)\n0 0 1\n1e-9 1.8 0\n")
    wave = loop.read_single(path)
    assert wave["v(fb)"] == pytest.approx([1, 0])
    assert wave["t"] == pytest.approx([0, 1e-9])


def test_read_single_refuses_a_garbled_or_missing_file(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time v(ref) v(fb)\n0 0\n1e-9 1.8\n")
    with pytest.raises(MeasureError):
        loop.read_single(path)
    with pytest.raises(MeasureError):
        loop.read_single(tmp_path / "none.dat")


def test_read_single_refuses_a_run_that_stopped_early(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time v(a)\n0 0\n1e-9 1\n2e-9 0\n")
    assert loop.read_single(path, 2e-9)["v(a)"].size == 3
    with pytest.raises(loop.MeasureError):
        loop.read_single(path, 3e-9)


@pytest.mark.parametrize("line, fails", [
    ("Warning: Dynamic gmin stepping failed", False),
    ("Note: True gmin stepping completed", False),
    ("Warning: True gmin stepping failed", False),
    ("Warning: source stepping failed", True),
    ("Error: no such vector v(fb)", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-07", True),
])
def test_ngspice_log_check_passes_only_gmin_steps_that_source_stepping_recovers(line, fails):
    log = f"Note: Starting dynamic gmin stepping\n{line}\nCircuit: closed loop\n"
    assert bool(loop.NGSPICE_ERRORS.search(log)) == fails


def test_transient_stop_keeps_the_digits_that_the_end_check_needs():
    stop = 358.4324973e-9
    text = loop.control(None, stop, 25e-12, ["v(a)"], Path("a.dat"))
    written = float(re.search(r"^tran \S+ (\S+)", text, re.M).group(1))
    assert abs(written - stop) < stop * 1e-7
