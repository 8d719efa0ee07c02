#!/usr/bin/env python3
"""Generates doc/plots/tuning.png from the tuning.csv that benches/osc.py writes in its run folder.

Usage: python3 doc/plots/tuning.py RUN_FOLDER/tuning.csv [CORNER]
"""
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    source = Path(sys.argv[1])
    corner = sys.argv[2] if len(sys.argv) > 2 else "tt"
    curves = defaultdict(list)
    with open(source) as handle:
        for row in csv.DictReader(handle):
            curves[int(row["band"])].append((float(row["vctrl_v"]), float(row["freq_mhz"])))
    if len(curves) != 16:
        raise SystemExit(f"{source} holds {len(curves)} bands, not 16")

    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    colours = plt.get_cmap("viridis")
    for band, points in sorted(curves.items()):
        vctrl, freq = zip(*sorted(points))
        axes.plot(vctrl, freq, marker="o", markersize=2.5, linewidth=1, color=colours(band / 15))
        axes.annotate(str(band), (vctrl[-1], freq[-1]), xytext=(3, -2), textcoords="offset points", fontsize=6)
    for limit in (400, 800):
        axes.axhline(limit, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("clk_out frequency (MHz)")
    axes.set_title(f"Ring tuning curves, bands 0 to 15, {corner}", fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_suffix(".png"), dpi=100)


if __name__ == "__main__":
    main()
