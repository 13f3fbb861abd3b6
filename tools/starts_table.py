#!/usr/bin/env python3
"""Table of the checkerboard runs that make starts leaves in its folder, one row a corner and
initial contents; exits 1 unless every run ran to the end with all its figures."""

import argparse
import pathlib
import re

# initial contents of the array, and the bench that starts from them
STARTS = {"inverse": "checkerboard", "checkerboard": "checkerboard_from_checkerboard"}
FIGURES = ["bits_ok", "wake_bits_ok", "t_wake_ns"]
COUNTS = {"Transient timepoints": "time points", "Transient iterations": "iterations",
          "Transient analysis time": "analysis s"}


def read_run(text):
    """Figures, ngspice's counts and the stop, if any, from one run.log."""
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        if name in FIGURES:
            try:
                figures[name] = float(value)
            except ValueError:
                raise SystemExit(f"unreadable figure: {name} = {value}")
    counts = {}
    for name, value in re.findall(r"^(Transient [a-z ]+?) = (\S+)\s*$", text, re.M):
        if name in COUNTS:
            counts[COUNTS[name]] = float(value)
    stop = re.search(r"[Tt]imestep too small.*?time = (\S+?),.*?(?:node \"?([^\"\s]+)\"?)?$", text, re.M)
    stopped = None
    if stop:
        stopped = f"stopped at {float(stop[1]) * 1e9:.2f} ns" + (f", node {stop[2]}" if stop[2] else "")
    return figures, counts, stopped


def row(corner, start, folder):
    log = folder / f"{start}.{corner}" / "spec" / STARTS[start] / corner / "run.log"
    if not log.exists():
        return [corner, start, "no log"] + [""] * (len(FIGURES) + len(COUNTS)), False
    figures, counts, stopped = read_run(log.read_text())
    complete = not stopped and all(name in figures for name in FIGURES)
    result = "ran to the end" if complete else stopped or "figures missing"
    cells = [f"{figures[name]:g}" if name in figures else "" for name in FIGURES]
    cells += [f"{counts[name]:g}" if name in counts else "" for name in COUNTS.values()]
    return [corner, start, result] + cells, complete


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args()
    header = ["corner", "initial contents", "result"] + FIGURES + list(COUNTS.values())
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    ok = True
    for corner in args.corners:
        for start in STARTS:
            cells, complete = row(corner, start, args.folder)
            ok &= complete
            print("| " + " | ".join(cells) + " |")
    raise SystemExit(0 if ok else 1)


if __name__ == "__main__":
    main()
