#!/usr/bin/env python3
"""Markdown table of the crossings runs from the logs that `make crossings` leaves in build/crossings."""
import argparse
import pathlib
import re

UNITS = ("_mv", "_v", "_ps", "_ns", "_na", "_ua", "_ohm", "_ok", "_pct")
CORNERS = ["ss", "ff_low", "sf_hot", "fs_cold", "ff_cap_high", "ss_cap_low"]


def figures(run_folder):
    """The figures that the bench printed as 'name = value' in each run of the folder, with the
    range where there is more than one run."""
    values = {}
    for log in sorted(run_folder.glob("spec/*/*/run.log")):
        for match in re.finditer(r"(?m)^(\w+) = (-?[0-9.eE+-]+)\s*$", log.read_text(errors="replace")):
            name = match[1]
            if name.endswith(UNITS) or name in ("bits_ok", "flipped"):
                values.setdefault(name, []).append(float(match[2]))
    shown = []
    for name, found in values.items():
        low, high = min(found), max(found)
        shown.append(f"{name} {low:.4g}" if low == high else f"{name} {low:.4g} to {high:.4g}")
    return shown


def rows(text):
    """Each row verdict of the log, shortened to name, verdict and figure."""
    found = []
    for match in re.finditer(r"(?m)^row (\w+), (met|missed)[^:]*: ([^(;]+)", text):
        found.append(f"{match[1]} {match[2]} ({match[3].strip()})")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--logs", default="build/crossings")
    args = parser.parse_args()
    logs = sorted(pathlib.Path(args.logs).glob("*.log"))
    order = {corner: index for index, corner in enumerate(CORNERS)}
    logs.sort(key=lambda path: (path.stem.split(".")[0], order.get(path.stem.split(".")[1], 99)))
    print("| bench | crossing | figures | rows |")
    print("|---|---|---|---|")
    for path in logs:
        bench, corner = path.stem.split(".", 1)
        text = path.read_text(errors="replace")
        shown = "; ".join(figures(path.with_suffix(""))) or "no figures printed, see its log"
        verdicts = "; ".join(rows(text)) or "none"
        print(f"| {bench} | {corner} | {shown} | {verdicts} |")


if __name__ == "__main__":
    main()
