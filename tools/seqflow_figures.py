"""Figures of one run of flow/seqflow.sh, read from its work folder."""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


class Missing(Exception):
    pass


def one_number(text, pattern, where):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise Missing(f"{len(found)} matches of {pattern!r} in {where}")
    try:
        return float(found[0])
    except ValueError:
        raise Missing(f"{found[0]!r} in {where} is not a number") from None


def slacks(work, corner):
    """Worst setup and hold slack in ns, as the timing script of that corner printed them."""
    path = Path(work) / f"sta_{corner}.log"
    if not path.is_file():
        raise Missing(f"no {path}")
    text = path.read_text()
    setup = one_number(text, r"^setup_slack (\S+)$", path)
    hold = one_number(text, r"^hold_slack (\S+)$", path)
    return setup, hold


def route_figures(route):
    path = Path(route)
    if not path.is_file():
        raise Missing(f"no {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise Missing(f"{path} is not JSON: {error}") from None
    figures = {}
    for name, key in (("violations", "detailedroute__route__drc_errors"),
                      ("antenna_nets", "detailedroute__antenna__violating__nets")):
        if not isinstance(metrics.get(key), (int, float)):
            raise Missing(f"no {key} in {path}")
        figures[name] = int(metrics[key])
    return figures


def figures(work, route):
    work = Path(work)
    result = {}

    cpu_path = work / "flow.time"
    if not cpu_path.is_file():
        raise Missing(f"no {cpu_path}")
    times = cpu_path.read_text().split()
    if len(times) != 2:
        raise Missing(f"{cpu_path} does not hold user and system time")
    try:
        result["flow_cpu_s"] = round(sum(float(value) for value in times), 1)
    except ValueError:
        raise Missing(f"{cpu_path} does not hold user and system time") from None

    for corner in CORNERS:
        setup, hold = slacks(work, corner)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
        result[f"slack_{corner}_ns"] = min(setup, hold)

    gate_path = work / "gate.log"
    if not gate_path.is_file():
        raise Missing(f"no {gate_path}")
    gate = gate_path.read_text()
    for name in ("failures", "unknowns"):
        result[f"gate_{name}"] = int(one_number(gate, rf"^{name} = (\d+)$", gate_path))

    result.update(route_figures(route))
    return result


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: seqflow_figures.py WORK ROUTE_JSON")
    try:
        values = figures(argv[1], argv[2])
    except Missing as error:
        sys.exit(str(error))
    for name, value in values.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
