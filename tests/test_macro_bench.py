import pathlib
import re
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import macro_bench  # noqa: E402

VDD = 1.2


def run(tmp_path, sources, control):
    deck = f"measurement test\n{sources}\nvdd vdd 0 {VDD}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n"
    path = tmp_path / "test.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}, result


def measure(tmp_path, sources, stop_ns, lines):
    """Runs the measurement lines after a transient of stop_ns, with vhalf set as the benches set it."""
    return run(tmp_path, sources, f"tran 10p {stop_ns}n\nlet vhalf = {VDD / 2}\n" + lines)


def step(name, time, rising, node=None):
    low, high = (0, VDD) if rising else (VDD, 0)
    node = node or name
    return f"v{name} {node} 0 pwl(0 {low} {time}n {low} {time + 0.1}n {high})"


def test_bits_counted_and_a_wrong_bit_is_not(tmp_path):
    sources = "\n".join([step("q0", 1, True), step("q1", 1, False), step("q2", 1, True)])
    checks = [(3e-9, 0, 1), (3e-9, 1, 0), (3e-9, 2, 0), (0.5e-9, 1, 1)]
    control = "tran 10p 4n\n" + macro_bench.check_lines(checks) + '\necho "bits_ok = $&ok"'
    figures, _ = run(tmp_path, sources, control)
    assert figures["bits_ok"] == 3


def test_bits_missing_node_fails(tmp_path):
    sources = step("q0", 1, True)
    control = "tran 10p 4n\n" + macro_bench.check_lines([(3e-9, 5, 1)]) + '\necho "bits_ok = $&ok"'
    figures, result = run(tmp_path, sources, control)
    assert figures.get("bits_ok", 0) == 0


@pytest.mark.parametrize("delays", [(1.0, 1.7), (1.7, 1.0)])
def test_access_takes_the_slowest_output(tmp_path, delays):
    edge = 2.0
    sources = "\n".join([step("clk", edge - 0.05, True),
                         step("q0", edge + delays[0] - 0.05, True),
                         step("q1", edge + delays[1] - 0.05, False)])
    figures, _ = measure(tmp_path, sources, 8, macro_bench.access_lines(edge * 1e-9, 5e-9, bits=2))
    assert figures["tacc_ns"] == pytest.approx(max(delays), abs=0.02)


def test_access_ignores_a_falling_clock(tmp_path):
    sources = "\n".join(["vclk clk 0 pwl(0 1.2 1.95n 1.2 2.05n 0 3.95n 0 4.05n 1.2)",
                         step("q0", 4.95, True)])
    figures, _ = measure(tmp_path, sources, 8, macro_bench.access_lines(2e-9, 5e-9, bits=1))
    assert figures["tacc_ns"] == pytest.approx(1.0, abs=0.02)


def test_access_missing_output_prints_nothing(tmp_path):
    sources = "\n".join([step("clk", 1.95, True), step("q0", 3, True), "vq1 q1 0 0"])
    figures, _ = measure(tmp_path, sources, 8, macro_bench.access_lines(2e-9, 5e-9, bits=2))
    assert "tacc_ns" not in figures


def test_settle_takes_the_last_crossing(tmp_path):
    sources = "\n".join([
        "vq0 q0 0 pwl(0 0 10n 0 10.1n 1.2 11n 1.2 11.1n 0 12n 0 12.1n 1.2)",
        step("q1", 10.5, False)])
    figures, _ = measure(tmp_path, sources, 20, macro_bench.settle_lines(9e-9, 6e-9, 2e-9, "t_wake_ns", bits=2))
    assert figures["t_wake_ns"] == pytest.approx(12.05 - 2.0, abs=0.02)


def test_checkerboard_words():
    assert macro_bench.checkerboard(0) == 0xAAAA
    assert macro_bench.checkerboard(1) == 0x5555
    assert macro_bench.checkerboard(1, inverse=True) == 0xAAAA


def test_pwl_moves_half_a_period_before_the_edge():
    stimulus = macro_bench.Stimulus(period=10e-9, first_edge=10e-9)
    stimulus.add("idle")
    stimulus.add("write", 3, 0)
    text = stimulus.pwl("a0", "a0", stimulus.levels("A0"))
    assert "14.9500n {0} 15.0500n {vdd}" in text



def test_mixed_periods_move_edges_clock_and_inputs():
    stimulus = macro_bench.Stimulus(period=20e-9, first_edge=10e-9)
    stimulus.add("idle")
    stimulus.add("read", 1, period=10e-9)
    stimulus.add("read", 2, period=10e-9)
    assert [stimulus.edge(cycle) for cycle in range(4)] == pytest.approx([10e-9, 30e-9, 40e-9, 50e-9])
    clock = stimulus.clock(stimulus.edge(3))
    assert "29.9500n {0} 30.0500n {vdd} 34.9500n {vdd} 35.0500n {0}" in clock
    assert "19.9500n {vdd} 20.0500n {0}" in clock
    assert "34.9500n {0} 35.0500n {vdd}" in stimulus.pwl("a1", "a1", stimulus.levels("A1"))


def test_read_checks_sample_before_the_next_edge():
    stimulus = macro_bench.Stimulus(period=20e-9, first_edge=10e-9)
    stimulus.add("idle")
    cycle = stimulus.add("read", 0, period=10e-9)
    checks = macro_bench.read_checks(stimulus, cycle, 0x0001, 0.5e-9)
    assert checks[0] == (pytest.approx(39.5e-9), 0, 1)
    assert checks[1][2] == 0

def write_sources(wl_rise, wl_fall, boost_rise, droop=0.05):
    wl = f"vwl xsram.wl0 0 pwl(0 0 {wl_rise}n 0 {wl_rise + 0.1}n {VDD} {wl_fall}n {VDD} {wl_fall + 0.1}n 0)"
    boost = (f"vboost xsram.boost 0 pwl(0 0 {boost_rise}n 0 {boost_rise + 0.1}n {VDD})"
             if boost_rise else "vboost xsram.boost 0 0")
    vddp = f"vvddp xsram.vddp 0 pwl(0 {VDD} 23n {VDD} 23.5n {VDD - droop} 24n {VDD})"
    return "\n".join([wl, boost, vddp])


def test_write_timing_known_answer(tmp_path):
    sources = write_sources(21.0, 22.6, 21.45)
    figures, _ = measure(tmp_path, sources, 30, macro_bench.write_timing_lines(20e-9, 10e-9))
    assert figures["t_wl_high_ns"] == pytest.approx(1.6, abs=0.02)
    assert figures["t_wl_boost_ns"] == pytest.approx(0.45, abs=0.02)
    assert figures["vddp_min_v"] == pytest.approx(VDD - 0.05, abs=0.002)


def test_write_timing_boost_before_wordline_prints_nothing(tmp_path):
    sources = write_sources(21.5, 22.6, 21.0)
    figures, _ = measure(tmp_path, sources, 30, macro_bench.write_timing_lines(20e-9, 10e-9))
    assert "t_wl_boost_ns" not in figures


def test_write_timing_missing_boost_prints_nothing(tmp_path):
    sources = write_sources(21.0, 22.6, None)
    figures, _ = measure(tmp_path, sources, 30, macro_bench.write_timing_lines(20e-9, 10e-9))
    assert "t_wl_high_ns" not in figures
