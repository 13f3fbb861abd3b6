#!/usr/bin/env python3
"""Plot a few checkerboard cycles (WL0, BL0, BLB0, SAE, Q0) from the bench's waves.txt."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

NAMES = ["CLK", "WL0", "BL0", "BLB0", "SAE", "Q0"]


def main(source, target, start_ns=165.0, stop_ns=210.0):
    data = np.loadtxt(source)
    if data.ndim != 2 or data.shape[1] != len(NAMES) + 1:
        raise SystemExit(f"{source}: expected {len(NAMES) + 1} columns")
    time = data[:, 0] * 1e9
    window = (time >= start_ns) & (time <= stop_ns)
    figure, axes = plt.subplots(len(NAMES), 1, sharex=True, figsize=(6, 5), dpi=80)
    for axis, name, column in zip(axes, NAMES, data.T[1:]):
        axis.plot(time[window], column[window], linewidth=1)
        axis.set_ylabel(f"{name} (V)", rotation=0, labelpad=28)
        axis.set_ylim(-0.3, 1.4)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("checkerboard bench at tt, extracted columns: writes to words 14 and 15, reads of words 0 and 1",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_checkerboard.py WAVES.txt OUT.png [START_NS STOP_NS]")
    main(sys.argv[1], sys.argv[2], *map(float, sys.argv[3:5]))
