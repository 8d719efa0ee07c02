"""Generates doc/plots/lock.png from the lock_transient.csv that benches/loop.py writes in its run folder.

usage: python3 doc/plots/lock.py RUN_FOLDER/lock_transient.csv "LABEL"
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    source, label = Path(sys.argv[1]), sys.argv[2]
    data = np.genfromtxt(source, delimiter=",", names=True)
    figure, (error_axis, vctrl_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=90)
    error_axis.plot(data["time_s"] * 1e6, data["phase_error_ps"], ".-", markersize=3, linewidth=0.8)
    error_axis.axhline(0, color="grey", linewidth=0.5)
    error_axis.set_ylabel("phase error (ps)")
    error_axis.set_title(f"Lock from 1 ns of phase error, ratio 15.98 ({label})", fontsize=10)
    vctrl_axis.plot(data["time_s"] * 1e6, data["vctrl_v"], linewidth=0.8)
    vctrl_axis.set_ylabel("vctrl (V)")
    vctrl_axis.set_xlabel("time after the first compared edge (us)")
    for axis in (error_axis, vctrl_axis):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("lock.png"))


if __name__ == "__main__":
    main()
