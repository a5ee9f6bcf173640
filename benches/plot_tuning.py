#!/usr/bin/env python3
"""Tuning plot from osc_range run folders: the transient grid at fine 0 with both ends of the
range, and every band's fine span from the DC band sweep.

    python3 benches/plot_tuning.py OUT.png LABEL=RUN_FOLDER [LABEL=RUN_FOLDER ...]

Each folder holds the run.log and post.log of one osc_range run.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SPAN_LIMIT = 1.5


def row(log, name, path):
    found = re.search(rf"^{name} (.*)$", log, re.M)
    if not found:
        raise SystemExit(f"{path}: no '{name}' line")
    return [float(x) for x in found.group(1).split()]


def figure_value(log, name, path):
    found = re.search(rf"^{name} = (\S+)$", log, re.M)
    if not found:
        raise SystemExit(f"{path}: no '{name} =' line")
    return float(found.group(1))


def main():
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    out = sys.argv[1]
    figure, (tuning, span) = plt.subplots(2, 1, figsize=(6, 5.6), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    for index, item in enumerate(sys.argv[2:]):
        label, _, folder = item.partition("=")
        run_path, post_path = Path(folder) / "run.log", Path(folder) / "post.log"
        run = run_path.read_text(errors="replace")
        post = post_path.read_text(errors="replace")
        grid = sorted(zip(row(run, "run 1 coarse", run_path), row(run, "run 1 mhz", run_path)))
        bands = row(post, "dc band coarse", post_path)
        ratios = row(post, "dc band span", post_path)
        counted = row(post, "dc band counted", post_path)
        colour = f"C{index}"

        # TRANSIENT GRID
        tuning.plot(*zip(*grid), "o-", color=colour, ms=3, lw=0.6,
                    label=f"{label}: grid at fine 0, ends (0, 0) and (255, 63)")

        # DC FINE SPAN
        inside = [(c, r) for c, r, k in zip(bands, ratios, counted) if k > 0]
        outside = [(c, r) for c, r, k in zip(bands, ratios, counted) if k == 0]
        span.plot(*zip(*inside), ".", color=colour, ms=3, label=f"{label}: DC, bands in 600 to 900 MHz")
        if outside:
            span.plot(*zip(*outside), "x", color=colour, ms=3)
        span.plot(figure_value(run, "band_coarse", run_path),
                  figure_value(post, "fine_span_800_transient", post_path),
                  "D", color=colour, mfc="none", ms=6, label=f"{label}: transient, band near 800 MHz")

    for level in (600, 900):
        tuning.axhline(level, color="0.8", lw=0.8)
    tuning.set_ylabel("frequency (MHz)")
    tuning.set_xlim(0, 260)
    tuning.set_title("bench osc_range, tt, schematic", fontsize=10)
    tuning.legend(fontsize=7, loc="upper left")
    tuning.grid(alpha=0.3)

    span.axhline(SPAN_LIMIT, color="C3", ls="--", lw=0.8, label=f"limit {SPAN_LIMIT}")
    span.set_ylim(1.3, 2.3)
    span.set_xlabel("coarse code")
    span.set_ylabel("fine range / coarse step")
    span.legend(fontsize=7, loc="lower right")
    span.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
