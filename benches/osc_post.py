#!/usr/bin/env python3
"""Figures of the oscillator benches from the tables their decks write.

    python3 benches/osc_post.py fine|range|carry|hit [FOLDER]

FOLDER defaults to $SIGNOFF_DIR, the run's folder.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def fine(folder):
    band = measure.read_table(folder / "osc_fine_band.dat", ["code", "mhz", "current_ua"], rows=4)
    sweep = measure.read_table(folder / "osc_fine_sweep.dat", ["code", "current_ua"], rows=64)
    gain = measure.current_gain(band["mhz"], band["current_ua"])
    steps = measure.fine_steps(sweep["current_ua"], gain)
    largest, at_largest, least, at_least = measure.step_extremes(steps)
    span = sweep["current_ua"][-1] - sweep["current_ua"][0]
    print(f"fine_gain_mhz_per_ua = {gain:.6g}")
    print(f"fine_range_ua = {span:.6g}")
    print(f"fine_step_mhz = {largest:.6g}")
    print(f"fine_step_min_mhz = {least:.6g}")
    print(f"fine_step_avg_mhz = {np.mean(steps):.6g}")
    print(f"largest step from fine {at_largest}, least from fine {at_least}")
    print("fine steps, MHz, fine 0 to 63:", " ".join(f"{step:.5f}" for step in steps))


def span(folder):
    names = ["code", "low_mhz", "high_mhz", "coarse_top_ua", "coarse_next_ua", "fine_top_ua", "fine_next_ua"]
    bands = measure.read_table(folder / "osc_range_bands.dat", names)
    band = measure.read_table(folder / "osc_range_band.dat", ["step", "coarse", "fine", "mhz"], rows=3)
    codes = bands["code"]
    if np.any(np.diff(codes) != 1):
        raise MeasureError("the DC bands are not consecutive codes")
    ratios = measure.span_ratios(bands["coarse_top_ua"], bands["coarse_next_ua"],
                                 bands["fine_top_ua"], bands["fine_next_ua"])
    counted = measure.bands_counted(int(codes[0]), bands["low_mhz"], bands["high_mhz"])
    least, worst = measure.least_span(ratios, counted)

    coarse, fine, mhz = band["coarse"], band["fine"], band["mhz"]
    if list(fine) != [0, 0, 63] or coarse[1] != coarse[0] + 1 or coarse[2] != coarse[0]:
        raise MeasureError("the transient band is not (c, 0), (c + 1, 0), (c, 63)")
    at_band = np.nonzero(codes == coarse[0])[0]
    if at_band.size != 1:
        raise MeasureError(f"band {coarse[0]:g} of the transient has no DC point")
    span_dc = float(ratios[at_band[0]])
    span_transient = measure.transient_span(mhz[0], mhz[2], mhz[1])

    print(f"fine_span_coarse = {least:.6g}")
    print(f"bands_measured = {int(np.count_nonzero(counted))}")
    print(f"fine_span_800_dc = {span_dc:.6g}")
    print(f"fine_span_800_transient = {span_transient:.6g}")
    print(f"fine_span_800_difference = {abs(span_dc - span_transient):.6g}")
    print(f"least span at band {int(codes[worst])}")
    print("dc band coarse", " ".join(f"{code:.0f}" for code in codes))
    print("dc band span", " ".join(f"{ratio:.5f}" for ratio in ratios))
    print("dc band counted", " ".join(str(int(flag)) for flag in counted))


def carry(folder):
    table = measure.read_table(folder / "osc_carry.dat", ["code", "current_ua", "vr_v"], rows=6)
    unit, step64, step128 = measure.carry_steps(table["code"], table["current_ua"])
    print(f"coarse_unit_ua = {unit:.6g}")
    print(f"carry_64_ic = {step64:.6g}")
    print(f"carry_128_ic = {step128:.6g}")


# windows of the hit bench, from each step
HIT_BEFORE = (-20e-9, -1e-9)
HIT_PEAK = 20e-9
HIT_SETTLED = (20e-9, 35e-9)


def hit(folder):
    codes = measure.read_table(folder / "osc_carry_hit_codes.dat", ["time", "coarse", "fine"], rows=3)
    coarse, fine = codes["coarse"], codes["fine"]
    if list(coarse) != [127, 128, 127] or fine[2] != fine[0] or not 0 < fine[0] - fine[1] < 64:
        raise MeasureError("the codes are not a step from coarse 127 to 128 with the fine code moved down, and back")
    wave = measure.read_wrdata(folder / "osc_carry_hit.dat", ["vdd", "ck_dco", "gon0", "gon7", "gdump0", "gdump7"])
    t = wave["t"]
    half = 0.5 * float(np.median(wave["vdd"]))
    rises = measure.crossings(t, wave["ck_dco"], half, "rise")

    # each step is placed where bit 7's switch gate and bit 0's cross mid-rail
    worst = 0.0
    for step, name in ((1, "up"), (2, "down")):
        requested = float(codes["time"][step])
        gates = {line: measure.crossing_near(t, wave[line], half, requested, 1e-9)
                 for line in ("gon0", "gon7", "gdump0", "gdump7")}
        change = 0.5 * (gates["gon0"] + gates["gon7"])
        result = measure.phase_hit(rises, change, [change + offset for offset in HIT_BEFORE],
                                   [change + offset for offset in HIT_SETTLED], HIT_PEAK)
        worst = max(worst, abs(result["worst"]))
        print(f"hit_{name}_peak_ps = {result['peak'] * 1e12:.3f}")
        print(f"hit_{name}_settled_ps = {result['settled'] * 1e12:.3f}")
        print(f"skew_on_{name}_ps = {(gates['gon7'] - gates['gon0']) * 1e12:.2f}")
        print(f"skew_dump_{name}_ps = {(gates['gdump7'] - gates['gdump0']) * 1e12:.2f}")
        print(f"step_{name}_mhz = {(result['f_after'] - result['f_before']) / 1e6:.4f}")
        print(f"fit_residual_{name}_ps = {result['residual'] * 1e12:.3f}")
        if step == 1:
            print(f"f_before_mhz = {result['f_before'] / 1e6:.4f}")
    print(f"hit_ps = {worst * 1e12:.3f}")
    print(f"steps between ({coarse[0]:.0f}, {fine[0]:.0f}) and ({coarse[1]:.0f}, {fine[1]:.0f})")


def main():
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in ("fine", "range", "carry", "hit"):
        raise SystemExit(__doc__)
    folder = Path(sys.argv[2] if len(sys.argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        raise SystemExit(f"error: no run folder {folder}")
    try:
        {"fine": fine, "range": span, "carry": carry, "hit": hit}[sys.argv[1]](folder)
    except MeasureError as error:
        raise SystemExit(f"error: {error}") from None


if __name__ == "__main__":
    main()
