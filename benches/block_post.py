"""Figures of the block benches from the waveforms that their decks write."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, crossings, detector_offset, divided_clock, read_wrdata,  # noqa: E402
                     restart_cycles, settling_time, toggle_timing)

SEARCH_RUNS = 8
SLOT_RUNS = {11: "f550", 31: "f1550"}  # N at 50 MHz, and the figure suffix
DIV8_RUNS = (300, 1550, 800)  # MHz
DIV_FB_RUNS = ((12, 300), (18, 300), (12, 1500), (15, 1500), (18, 1500), (16, 800))  # N, MHz
DIV_FB_TOP_RUNS = ((12, 800), (12, 1600), (15, 1600), (18, 1600))


def pd_figures(folder, sample):
    runs = [read_wrdata(folder / f"pd_search_{index}.txt", ["vdd", "fb", "ref", "q"]) for index in range(SEARCH_RUNS)]
    search = detector_offset(runs)
    lines = []
    if search["offset"] is None:
        lines.append("offset outside +-64 ps, not measured")
    else:
        lines += [f"offset_signed_ps = {search['offset'] * 1e12:.3f}",
                  f"offset_ps = {abs(search['offset']) * 1e12:.3f}",
                  f"offset_resolution_ps = {search['resolution'] * 1e12:.3f}"]
    if search["fb_to_q_flip"] is not None:
        lines.append(f"fb_to_q_flip_ps = {search['fb_to_q_flip'] * 1e12:.1f}")
    if sample:
        return lines

    # NOMINAL RUNS ONLY
    margins = []
    wrong = missed = 0
    for ndiv, suffix in SLOT_RUNS.items():
        names = ["vdd", "fb", "ref", "q", "toggle", "dsp", "bb_d", "bb_t"]
        timing = toggle_timing(read_wrdata(folder / f"pd_slots_{ndiv}.txt", names))
        wrong += timing["decisions_wrong"]
        missed += timing["toggles_missed"]
        for name in ("setup", "hold"):
            if timing[name] is not None:
                lines.append(f"toggle_{name}_ps_{suffix} = {timing[name] * 1e12:.1f}")
                margins.append(timing[name])
        for name in ("fb_to_t", "fb_to_q", "q_to_t"):
            if timing[name] is not None:
                lines.append(f"{name}_ps_{suffix} = {timing[name] * 1e12:.1f}")
        if timing["setup"] is None or timing["hold"] is None:
            lines.append(f"t never moved at {suffix}, no toggle margin")
    lines += [f"decisions_wrong = {wrong}", f"toggles_missed = {missed}"]
    if len(margins) == 2 * len(SLOT_RUNS):
        lines.append(f"toggle_margin_ps = {min(margins) * 1e12:.1f}")
    return lines


def div8_figures(folder, sample):
    lines = []
    periods = errors = 0
    duty = []
    for fmhz in DIV8_RUNS:
        clock = divided_clock(read_wrdata(folder / f"div8_f{fmhz}.txt", ["vdd", "ck", "out"]), 8)
        periods += clock["periods"]
        errors += clock["count_errors"]
        if clock["duty_min"] is None:
            lines.append(f"dsp_ck has no falling edge inside its periods at {fmhz} MHz")
            continue
        duty += [clock["duty_min"], clock["duty_max"]]
        lines.append(f"duty_pct_f{fmhz} = {0.5 * (clock['duty_min'] + clock['duty_max']):.2f}")
    lines += [f"dsp_periods = {periods}", f"count_errors = {errors}"]
    if len(duty) == 2 * len(DIV8_RUNS):
        lines += [f"duty_min_pct = {min(duty):.2f}", f"duty_max_pct = {max(duty):.2f}"]
    return lines


def div_fb_figures(folder, sample, runs=DIV_FB_RUNS, prefix="div_fb"):
    lines = []
    clock_to_q = None
    periods = errors = align_error = 0
    for case, (modulus, fmhz) in enumerate(runs):
        restart = restart_cycles(read_wrdata(folder / f"{prefix}_{case}.txt", ["vdd", "ck", "align", "fb"]), clock_to_q)
        if clock_to_q is None:
            clock_to_q = restart["clock_to_q"]
        periods += len(restart["periods"])
        errors += sum(count != modulus for count in restart["periods"])
        align_error = max(align_error, abs(restart["cycles"] - modulus))
        lines.append(f"align_cycles_n{modulus}_f{fmhz} = {restart['cycles']}")
    lines += [f"fb_periods = {periods}", f"count_errors = {errors}", f"align_error = {align_error}",
              f"fb_clkq_ps = {clock_to_q * 1e12:.1f}"]
    return lines


def _bias_settling(folder, name, names, start_column, level, label):
    run = read_wrdata(folder / f"bias_{name}.txt", names)
    supply = float(run["vdd_bias"][-1])
    starts = crossings(run["t"], run[start_column], level * supply, "rise")
    if starts.size != 1:
        raise MeasureError(f"{start_column} rose {starts.size} times in the {name} run, once expected")

    # final value over the last 0.2 us, which must lie after the settling
    final = float(np.mean(run["vbp"][run["t"] >= run["t"][-1] - 0.2e-6]))
    settle = settling_time(run["t"], run["vbp"], starts[0], 1e-3 * abs(final), final)
    if starts[0] + settle > run["t"][-1] - 0.2e-6:
        raise MeasureError(f"vbp settles {settle * 1e6:.2f} us after {start_column}, inside the window of its final value")
    return [f"settle_{name}_us = {settle * 1e6:.4f}", f"{label} = {final:.5f}"]


def bias_figures(folder, sample):
    return _bias_settling(folder, "en", ["vbp", "en", "vdd_bias"], "en", 0.5, "vbp_v")


def bias_start_figures(folder, sample):
    return _bias_settling(folder, "supply", ["vbp", "vdd_bias"], "vdd_bias", 0.9, "vbp_supply_v")


def div_fb_top_figures(folder, sample):
    return div_fb_figures(folder, sample, DIV_FB_TOP_RUNS, "div_fb_top")


BENCHES = {"pd": pd_figures, "div8": div8_figures, "div_fb": div_fb_figures, "div_fb_top": div_fb_top_figures,
           "bias": bias_figures, "bias_start": bias_start_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: block_post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sample = bool(os.environ.get("SIGNOFF_SEED", ""))
    try:
        lines = BENCHES[argv[1]](folder, sample)
    except MeasureError as error:
        print(f"block_post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
