#!/usr/bin/env python3
"""Table and plot of the model bench over supply and temperature, from the runs of
`signoff sim ... model --at vdd=... --at temp=...`."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from model_bench import MeasureError, parse_figures  # noqa: E402

FIGURES = ["vdd_v", "temp_c", "tacc_model_ns", "tacc_spice_ns", "tacc_err_signed_pct", "split_model_mv",
           "split_spice_mv", "split_err_signed_pct", "cpu_s"]


def collect(folder):
    points = []
    for log in sorted(pathlib.Path(folder).glob("spec/model/*/command.log")):
        try:
            points.append(parse_figures(log.read_text(), FIGURES))
        except MeasureError as error:
            raise MeasureError(f"{log}: {error}")
    if not points:
        raise MeasureError(f"no model bench run under {folder}")
    return sorted(points, key=lambda point: (point["temp_c"], point["vdd_v"]))


def table(points):
    lines = ["| VDD (V) | temp (C) | model tacc (ns) | transistor tacc (ns) | error (%) | split, model / transistors (mV) "
             "| split error (%) |",
             "|---|---|---|---|---|---|---|"]
    for point in points:
        lines.append(f"| {point['vdd_v']:.2f} | {point['temp_c']:.0f} | {point['tacc_model_ns']:.3f} | "
                     f"{point['tacc_spice_ns']:.3f} | {point['tacc_err_signed_pct']:+.2f} | "
                     f"{point['split_model_mv']:.0f} / {point['split_spice_mv']:.0f} | "
                     f"{point['split_err_signed_pct']:+.1f} |")
    return "\n".join(lines)


def plot(points, path):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=120)
    for temp, colour in zip(sorted({point["temp_c"] for point in points}), ["tab:blue", "tab:green", "tab:red"]):
        row = [point for point in points if point["temp_c"] == temp]
        supply = [point["vdd_v"] for point in row]
        axes.plot(supply, [point["tacc_model_ns"] for point in row], "o-", color=colour, label=f"model, {temp:.0f} C")
        axes.plot(supply, [point["tacc_spice_ns"] for point in row], "x--", color=colour,
                  label=f"transistors, {temp:.0f} C")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access, CLK to Q (ns)")
    axes.set_title("sram16x16 read access at tt process,\nmodel and extracted column (schematic periphery)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of the signoff sim run")
    parser.add_argument("png", help="plot to write")
    parser.add_argument("--points", type=int, default=9, help="runs expected")
    args = parser.parse_args()
    try:
        points = collect(args.folder)
    except MeasureError as error:
        sys.exit(f"model pvt: {error}")
    if len(points) != args.points:
        sys.exit(f"model pvt: {len(points)} runs found, {args.points} expected")
    print(table(points))
    worst = max(abs(point["tacc_err_signed_pct"]) for point in points)
    worst_split = max(abs(point["split_err_signed_pct"]) for point in points)
    cpu = sum(point["cpu_s"] for point in points)
    print(f"\nlargest error {worst:.2f} % (access), {worst_split:.2f} % (split), {cpu:.0f} CPU s over {len(points)} runs")
    plot(points, args.png)


if __name__ == "__main__":
    main()
