#!/usr/bin/env python3
"""Datasheet plots from the waveforms and logs that a sign-off run leaves in build/signoff."""

import argparse
import pathlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]


def waves(path, names):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise SystemExit(f"{path}: expected {len(names) + 1} columns, found {data.shape[1]}")
    return data[:, 0] * 1e9, dict(zip(names, data.T[1:]))


def stack(time, signals, window, title, target, limits=(-0.3, 1.4)):
    shown = (time >= window[0]) & (time <= window[1])
    figure, axes = plt.subplots(len(signals), 1, sharex=True, figsize=(6, 1 + 0.8 * len(signals)), dpi=80)
    for axis, (name, values) in zip(axes, signals.items()):
        axis.plot(time[shown], values[shown], linewidth=1)
        axis.set_ylabel(f"{name} (V)", rotation=0, labelpad=30)
        axis.set_ylim(*limits)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def read_plot(run, target, label):
    names = ["CLK", "WL5", "BL0", "BLB0", "SAE", "Q0"]
    time, signals = waves(run / "read" / "ss_temp_-40" / "waves.txt", names)
    # the read of word 5 starts at the third edge, 50 ns
    stack(time, signals, (49, 55), f"read of word 5 at ss, 1.08 V, -40 C, extracted columns\n({label})", target)


def boost_plot(run, target, label):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=80)
    for corner in CORNERS:
        time, signals = waves(run / "write" / corner / "waves.txt", ["WL3", "BL", "BLB", "PLATE"])
        shown = (time >= 0.5) & (time <= 3.0)
        axis.plot(time[shown], signals["BLB"][shown] * 1e3, linewidth=1, label=corner)
    axis.axhspan(-200, -100, color="0.9", label="boost window")
    axis.set_ylim(-250, 150)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("BLB (mV)")
    axis.legend(fontsize=7, ncol=3)
    axis.set_title(f"boosted bitline in the first write, every corner,\nextracted column ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def sample_figures(folder, name):
    values = []
    for log in sorted(folder.glob("*_sample_*/run.log")):
        found = re.findall(rf"^{name} = (\S+)$", log.read_text(), re.M)
        if len(found) != 1:
            raise SystemExit(f"{log}: {len(found)} lines of {name}")
        values.append(float(found[0]))
    if not values:
        raise SystemExit(f"{folder}: no sample logs")
    return np.array(values)


def histogram(values, target, xlabel, title, limit=None):
    figure, axis = plt.subplots(figsize=(6, 3), dpi=80)
    axis.hist(values, bins=20, color="0.5")
    if limit is not None:
        axis.axvline(limit, color="k", linestyle="--", linewidth=1)
    axis.set_xlabel(xlabel)
    axis.set_ylabel("samples")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def wmargin_plot(run, target, label):
    values = sample_figures(run / "wmargin", "wm_mv")
    mean, sigma = values.mean(), values.std(ddof=1)
    histogram(values, target, "write margin (mV)",
              f"write margin at sf, {len(values)} samples, extracted column ({label})\n"
              f"mean {mean:.1f} mV, sigma {sigma:.1f} mV, mean - 4 sigma {mean - 4 * sigma:.1f} mV (dashed)", mean - 4 * sigma)


def wake_plot(run, target, label):
    names = ["CLK", "SLEEP", "ISO", "VDDP", "CS", "Q1", "RET", "VSSA"]
    time, signals = waves(run / "checkerboard" / "ss" / "wake_waves.txt", names)
    shown = {name: signals[name] for name in ["CLK", "SLEEP", "RET", "ISO", "VDDP", "VSSA", "CS", "Q1"]}
    # from the last write before the power-down to the second read after the wake
    stack(time, shown, (480, 680), f"retention and wake-up in the checkerboard at ss, sequencer co-simulated,\n"
          f"extracted columns ({label})", target)


PLOTS = {"read": read_plot, "boost": boost_plot, "wmargin": wmargin_plot, "wake": wake_plot}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=PLOTS)
    parser.add_argument("target", type=pathlib.Path)
    parser.add_argument("--run", required=True, help="name of the run, printed in the title")
    parser.add_argument("--folder", type=pathlib.Path, default=pathlib.Path("build/signoff/sram16x16/spec"))
    args = parser.parse_args()
    PLOTS[args.plot](args.folder, args.target, args.run)


if __name__ == "__main__":
    main()
