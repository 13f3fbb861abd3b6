import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import starts_table  # noqa: E402

FINISHED = """bits_ok = 512
wake_bits_ok = 256
t_wake_ns = 61.347
Transient iterations = 64210
Transient timepoints = 14103
Transient analysis time = 1402.5
"""
STOPPED = """Using KLU as Direct Linear Solver
doAnalyses: TRAN:  Timestep too small; time = 2.6736e-09, timestep = 1.25e-22: trouble with node "sleep"
Transient iterations = 3406
"""


def write(folder, start, corner, text):
    bench = starts_table.STARTS[start]
    path = folder / f"{start}.{corner}" / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def test_finished_run_gives_its_figures_and_counts():
    figures, counts, stopped = starts_table.read_run(FINISHED)
    assert figures == {"bits_ok": 512, "wake_bits_ok": 256, "t_wake_ns": 61.347}
    assert counts == {"time points": 14103, "iterations": 64210, "analysis s": 1402.5}
    assert stopped is None


def test_stop_gives_its_time_and_node():
    figures, counts, stopped = starts_table.read_run(STOPPED)
    assert figures == {}
    assert stopped == "stopped at 2.67 ns, node sleep"
    assert counts == {"iterations": 3406}


def test_garbled_figure_fails():
    with pytest.raises(SystemExit):
        starts_table.read_run("bits_ok = 51x2\n")


def test_table_lists_every_run_and_fails_on_a_stop_or_a_missing_log(tmp_path):
    write(tmp_path, "inverse", "tt", FINISHED)
    write(tmp_path, "checkerboard", "tt", FINISHED)
    write(tmp_path, "inverse", "sf", STOPPED)
    result = subprocess.run([sys.executable, ROOT / "tools" / "starts_table.py", tmp_path, "tt", "sf"],
                            capture_output=True, text=True)
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert len(lines) == 6
    assert lines[2].startswith("| tt | inverse | ran to the end | 512 | 256 | 61.347 | 14103 | 64210 | 1402.5 |")
    assert "| sf | inverse | stopped at 2.67 ns, node sleep |" in lines[4]
    assert "| sf | checkerboard | no log |" in lines[5]


def test_table_passes_when_every_run_finished(tmp_path):
    for start in starts_table.STARTS:
        write(tmp_path, start, "ss", FINISHED)
    result = subprocess.run([sys.executable, ROOT / "tools" / "starts_table.py", tmp_path, "ss"],
                            capture_output=True, text=True)
    assert result.returncode == 0


def test_run_missing_a_figure_is_not_finished(tmp_path):
    write(tmp_path, "inverse", "ff", FINISHED.replace("wake_bits_ok = 256\n", ""))
    cells, complete = starts_table.row("ff", "inverse", tmp_path)
    assert not complete and cells[2] == "figures missing"
