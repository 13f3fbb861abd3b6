#!/usr/bin/env python3
"""Write the electrical table of doc/datasheet.md from a sign-off run's spec/table.md and
spec/values.csv, one column a corner."""

import argparse
import csv
import hashlib
import json
import pathlib
import re
import sys
import tomllib

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
BEGIN = "<!-- electrical table: written by tools/datasheet_table.py -->"
END = "<!-- end of electrical table -->"

# what each row's bench simulates, since signoff labels every run of this configuration
# 'schematic' while the columns in it are extracted
NETLIST = {
    "checkerboard_tt": "extracted columns",
    "checkerboard": "extracted columns",
    "read_access": "extracted columns",
    "sa_offset": "extracted amplifier",
    "boost_level": "extracted column",
    "access_stress": "extracted column",
    "write_margin_mean": "extracted column",
    "write_margin_sigma": "extracted column",
    "write_flip": "extracted column",
    "wake_time": "extracted columns",
    "wake_retention": "extracted columns",
    "sleep_leakage": "extracted columns",
    "supply_current": "extracted columns",
    "model_read_access": "model against extracted column",
    "model_split": "model against extracted column",
    "sequencer_bench": "RTL and model",
    "sequencer_reset": "RTL",
    "sequencer_slack_slow": "routed gate level",
    "sequencer_slack_fast": "routed gate level",
    "sequencer_route": "routed gate level",
    "read_margin_mean": "schematic bitcell",
    "read_margin_sigma": "schematic bitcell",
    "read_yield": "extracted columns",
    "read_yield_offset": "extracted columns",
    "read_split": "extracted columns",
    "sequencer_routed_bench": "routed gate level",
    "sequencer_routed_reset": "routed gate level",
    "column_write_read": "extracted column",
    "sleep_modes": "extracted columns",
    "retention_share": "model against extracted column",
    "sleep_leakage_aim": "extracted columns",
    "sleep_inputs_high": "extracted columns",
    "retention_hold_mean": "extracted column, schematic cell",
    "retention_hold_sigma": "extracted column, schematic cell",
    "footer_drop": "extracted column",
    "rail_return": "extracted columns",
    "header_off_current": "schematic header",
    "header_wake_ramp": "schematic header",
    "read_yield_hot": "extracted columns",
    "read_yield_offset_hot": "extracted columns",
}


def read_table(path):
    """Rows of a spec/table.md as dictionaries keyed by its header."""
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header[:2] != ["Row", "Limit"] or "Status" not in header:
        raise SystemExit(f"{path}: unexpected header {header}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise SystemExit(f"{path}: cannot read line {line!r}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_values(path):
    """Values of a spec/values.csv by row and corner; the corner is the first word of 'where'."""
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise SystemExit(f"{path}: unexpected header {reader.fieldnames}")
        for record in reader:
            corner = re.split(r"[ ,]", record["where"].strip(), maxsplit=1)[0]
            if corner not in CORNERS:
                raise SystemExit(f"{path}: unknown corner in {record['where']!r}")
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"{path}: cannot read value {record['value']!r}") from None
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def check_inputs(report, root):
    """The run must be of this tree: every input file that it hashed must be unchanged."""
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = root / name
        if not path.exists():
            changed.append(f"{name} (missing; build it first)")
        elif hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if not report.get("inputs"):
        raise SystemExit("report.json lists no inputs")
    if changed:
        raise SystemExit("the run is not of this tree; changed since: " + ", ".join(changed))


def number(value):
    return f"{value:.4g}"


def cell(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def spec_names(config):
    """Row name by its 'about' text, from a configuration and the files it includes."""
    data = tomllib.loads(config.read_text())
    names = {}
    for include in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        names.update(spec_names(config.parent.parent / include))
    for spec in data.get("spec", []):
        names[spec["about"]] = spec["name"]
    return names


def row_names(rows, config):
    names = spec_names(config)
    missing = [row["Row"] for row in rows if row["Row"] not in names]
    if missing:
        raise SystemExit(f"{config}: no row is about {missing[0]!r}")
    return [names[row["Row"]] for row in rows]


def table(rows, names, values, strip_schematic):
    lines = ["| row | limit | unit | " + " | ".join(CORNERS) + " | netlist | status |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for name, row in zip(names, rows):
        by_corner = values.get(name, {})
        cells = [cell(by_corner.get(corner, [])) for corner in CORNERS]
        status = row["Status"].replace(" on the schematic", "") if strip_schematic else row["Status"]
        lines.append(f"| {name} | {row['Limit']} | {row['Unit']} | " + " | ".join(cells)
                     + f" | {NETLIST.get(name, 'see the bench')} | {status} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="name of the run, for example 'CI of commit 0ef567a'")
    parser.add_argument("--config", action="append", default=[],
                        help="run folder under build/signoff (default sram16x16 and column)")
    parser.add_argument("--datasheet", type=pathlib.Path, default=pathlib.Path("doc/datasheet.md"))
    parser.add_argument("--root", type=pathlib.Path, default=pathlib.Path("."))
    args = parser.parse_args()

    sections = []
    for name in args.config or ["sram16x16", "column"]:
        folder = args.root / "build" / "signoff" / name
        report = json.loads((folder / "report.json").read_text())
        check_inputs(report, args.root)
        rows = read_table(folder / "spec" / "table.md")
        names = row_names(rows, args.root / "signoff" / f"{name}.toml")
        values = read_values(folder / "spec" / "values.csv")
        config = tomllib.loads((args.root / "signoff" / f"{name}.toml").read_text())
        limits = tomllib.loads((args.root / config["include"]).read_text())
        goals = ", ".join(f"{key} {number(value)}" for key, value in report["figures"].items()
                          if not key.startswith("spec."))
        # a configuration of kind models says 'on the schematic' of every run; the netlist
        # column says what was simulated
        text = (f"Configuration {name}, verdict {report['verdict']}."
                + (f" Other figures: {goals}." if goals else "") + "\n\n"
                + table(rows, names, values, limits.get("kind") == "models"))
        sections.append(text)

    text = args.datasheet.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise SystemExit(f"{args.datasheet}: needs exactly one pair of table markers")
    before, rest = text.split(BEGIN)
    _, after = rest.split(END)
    body = (f"{BEGIN}\nFrom the sign-off run {args.run} (spec/table.md and spec/values.csv of "
            "build/signoff), written by tools/datasheet_table.py.\n\n" + "\n\n".join(sections) + f"\n{END}")
    args.datasheet.write_text(before + body + after)


if __name__ == "__main__":
    sys.exit(main())
