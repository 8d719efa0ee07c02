#!/usr/bin/env python3
"""Generates doc/plots/noise.png from the noise.csv that python3 -m venfracsynth.jitter or the model bench at tt
writes in its run folder.

Usage: python3 doc/plots/noise.py RUN_FOLDER/noise.csv [TITLE]
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    source = Path(sys.argv[1])
    title = sys.argv[2] if len(sys.argv) > 2 else "tt, schematic, estimate"
    with open(source) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "freq_hz" not in rows[0] or "total" not in rows[0]:
        raise SystemExit(f"{source} is not a noise table")
    names = [name for name in rows[0] if name not in ("freq_hz", "total")]
    freq = [float(row["freq_hz"]) for row in rows]

    figure, axes = plt.subplots(figsize=(5.6, 3.8), dpi=100)
    colours = plt.get_cmap("tab10")
    for index, name in enumerate(names):
        axes.semilogx(freq, [float(row[name]) for row in rows], linewidth=1.6, color=colours(index), label=name)
    axes.semilogx(freq, [float(row["total"]) for row in rows], linewidth=1.2, color="black", linestyle="--",
                  label="total")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at 799 MHz (dBc/Hz)")
    axes.set_title(f"Output phase noise by source, {title}", fontsize=9)
    axes.set_ylim(bottom=max(min(float(row["total"]) for row in rows) - 50, -200))
    axes.grid(linewidth=0.3, which="both")
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(Path(__file__).with_suffix(".png"), dpi=100)


if __name__ == "__main__":
    main()
