"""Generates doc/plots/step.png from the step_frequency.csv that benches/loop.py writes in its run folder.

usage: python3 doc/plots/step.py RUN_FOLDER/step_frequency.csv "LABEL"
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from venfracsynth.model import read_step_csv  # noqa: E402


def main():
    columns = read_step_csv(sys.argv[1])
    label = sys.argv[2]
    figure, (axis, difference) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=90,
                                              gridspec_kw={"height_ratios": [2, 1]})
    axis.plot(columns["cycle"], columns["transistor_mhz"], ".-", markersize=3, linewidth=0.8, label="transistors")
    axis.plot(columns["cycle"], columns["model_mhz"], linewidth=1.0, label="model")
    axis.set_ylabel("output (MHz)")
    axis.set_title(f"Step from 15.98 to 15.82, output per division cycle ({label})", fontsize=10)
    axis.legend(fontsize=8)
    difference.plot(columns["cycle"], columns["model_mhz"] - columns["transistor_mhz"], ".-", markersize=3,
                    linewidth=0.8)
    difference.axhline(0, color="grey", linewidth=0.5)
    difference.set_ylabel("model - transistors (MHz)")
    difference.set_xlabel("reference cycle")
    for item in (axis, difference):
        item.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("step.png"))


if __name__ == "__main__":
    main()
