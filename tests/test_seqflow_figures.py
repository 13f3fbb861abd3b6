import json
import pathlib
import subprocess
import sys

import pytest

TOOLS = pathlib.Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))
import seqflow_figures  # noqa: E402


def write_run(folder, slow=(7.4, 0.45), fast=(7.6, 0.16), route=None, gate="failures = 0\nunknowns = 0\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "flow.time").write_text("40.5 11.5\n")
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        (folder / f"sta_{corner}.log").write_text(
            f"Startpoint: REQ\n  7.419   slack (MET)\nsetup_slack {setup}\nhold_slack {hold}\n")
    (folder / "gate.log").write_text("wake at 952.0 ns\nchecks = 779\n" + gate)
    route = route if route is not None else {
        "detailedroute__route__drc_errors__iter:0": 7,
        "detailedroute__route__drc_errors": 0,
        "detailedroute__antenna__violating__nets": 0,
    }
    (folder / "route.json").write_text(json.dumps(route))
    return folder, folder / "route.json"


def test_known_run(tmp_path):
    work, route = write_run(tmp_path)
    values = seqflow_figures.figures(work, route)
    assert values["flow_cpu_s"] == pytest.approx(52.0)
    assert values["setup_slack_slow_ns"] == pytest.approx(7.4)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.16)
    assert values["slack_slow_ns"] == pytest.approx(0.45)
    assert values["slack_fast_ns"] == pytest.approx(0.16)
    assert values["violations"] == 0
    assert values["gate_failures"] == 0


def test_worst_of_setup_and_hold_in_both_orders(tmp_path):
    work, route = write_run(tmp_path / "a", slow=(-0.3, 0.2), fast=(0.2, -0.3))
    values = seqflow_figures.figures(work, route)
    assert values["slack_slow_ns"] == pytest.approx(-0.3)
    assert values["slack_fast_ns"] == pytest.approx(-0.3)

    work, route = write_run(tmp_path / "b", slow=(0.5, 1.5), fast=(1.5, 0.5))
    values = seqflow_figures.figures(work, route)
    assert values["slack_slow_ns"] == pytest.approx(0.5)
    assert values["slack_fast_ns"] == pytest.approx(0.5)


def test_corners_not_swapped(tmp_path):
    work, route = write_run(tmp_path, slow=(1.0, 2.0), fast=(3.0, 4.0))
    values = seqflow_figures.figures(work, route)
    assert values["slack_slow_ns"] == pytest.approx(1.0)
    assert values["slack_fast_ns"] == pytest.approx(3.0)


def test_final_count_not_first_iteration(tmp_path):
    work, route = write_run(tmp_path, route={
        "detailedroute__route__drc_errors__iter:0": 0,
        "detailedroute__route__drc_errors": 3,
        "detailedroute__antenna__violating__nets": 1,
    })
    values = seqflow_figures.figures(work, route)
    assert values["violations"] == 3
    assert values["antenna_nets"] == 1


@pytest.mark.parametrize("damage", [
    lambda work: (work / "sta_fast.log").unlink(),
    lambda work: (work / "sta_slow.log").write_text("setup_slack 7.4\n"),
    lambda work: (work / "sta_slow.log").write_text("setup_slack abc\nhold_slack 0.4\n"),
    lambda work: (work / "sta_slow.log").write_text("setup_slack 1\nsetup_slack 2\nhold_slack 0.4\n"),
    lambda work: (work / "gate.log").write_text("checks = 779\n"),
    lambda work: (work / "flow.time").write_text(""),
    lambda work: (work / "route.json").write_text("{\"detailedroute__route__drc_errors__iter:0\": 0}"),
    lambda work: (work / "route.json").write_text("not json"),
    lambda work: (work / "route.json").unlink(),
])
def test_missing_or_garbled_input_fails(tmp_path, damage):
    work, route = write_run(tmp_path)
    damage(work)
    with pytest.raises(seqflow_figures.Missing):
        seqflow_figures.figures(work, route)
    result = subprocess.run([sys.executable, str(TOOLS / "seqflow_figures.py"), str(work), str(route)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "slack_slow_ns" not in result.stdout
