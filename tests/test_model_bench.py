import math
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402

VDD = 1.2

# a tt-like parameter set with the amplifier path, not QLE, setting Q
PARAMS = {
    "VDD_V": 1.2, "T_CLK_WL_NS": 0.87, "T_WL_ON_NS": 0.03, "T_CLK_RWL_NS": 0.85, "I_CELL_UA": 40.0, "C_BL_FF": 40.0,
    "I_RBL_UA": 1000.0, "C_RBL_FF": 250.0, "V_TRIP_V": 0.4, "T_TRIP_SAE_NS": 0.05, "T_SA_NS": 0.08,
    "TAU_SA_NS": 0.1, "V_SWING_V": 0.6, "T_SAE_QLE_NS": 0.1, "T_QLE_OPEN_NS": 0.6, "T_SO_Q_NS": 0.07,
    "T_QLE_Q_NS": 0.05, "T_CLK_BOOST_NS": 1.7, "T_READ_END_NS": 2.0, "T_WRITE_END_NS": 3.0, "T_HEADER_NS": 1.0,
    "TAU_WAKE_NS": 3.0,
    **model_bench.FIXED,
}


def test_figures_parsed_and_missing_or_garbled_fail():
    text = "noise\ntacc_ns = 1.25e+00\nsplit_mv = 210\n"
    assert model_bench.parse_figures(text, ["tacc_ns", "split_mv"]) == {"tacc_ns": 1.25, "split_mv": 210.0}
    with pytest.raises(model_bench.MeasureError):
        model_bench.parse_figures(text, ["tacc_ns", "tq_ns"])
    with pytest.raises(model_bench.MeasureError):
        model_bench.parse_figures("tacc_ns = 1.2.3\n", ["tacc_ns"])
    with pytest.raises(model_bench.MeasureError):
        model_bench.parse_figures("tacc_ns = nan\n", ["tacc_ns"])
    with pytest.raises(model_bench.MeasureError):
        model_bench.parse_figures("tacc_ns = 1.2\ntacc_ns = 1.3\n", ["tacc_ns"])
    assert model_bench.parse_figures("state = x\ntacc_ns = 1.2\n", ["tacc_ns"]) == {"tacc_ns": 1.2}


def test_sense_fit_recovers_tau_and_fixed_delay_in_either_order():
    def sense(split):
        return 0.08 + 0.05 * math.log(0.6 / split)

    tau, fixed = model_bench.sense_fit(0.1, sense(0.1), 0.3, sense(0.3), 0.6)
    assert tau == pytest.approx(0.05, rel=1e-9)
    assert fixed == pytest.approx(0.08, rel=1e-9)
    assert model_bench.sense_fit(0.3, sense(0.3), 0.1, sense(0.1), 0.6) == pytest.approx((tau, fixed))


def test_sense_fit_refuses_a_time_that_grows_with_split_or_one_split():
    with pytest.raises(model_bench.MeasureError):
        model_bench.sense_fit(0.1, 0.10, 0.3, 0.15, 0.6)
    with pytest.raises(model_bench.MeasureError):
        model_bench.sense_fit(0.2, 0.10, 0.2, 0.15, 0.6)
    with pytest.raises(model_bench.MeasureError):
        model_bench.sense_fit(-0.1, 0.10, 0.3, 0.05, 0.6)


def test_replica_capacitance_from_current_time_and_drop():
    assert model_bench.replica_capacitance(1000.0, 0.2, 0.8) == pytest.approx(250.0)
    with pytest.raises(model_bench.MeasureError):
        model_bench.replica_capacitance(1000.0, -0.2, 0.8)
    with pytest.raises(model_bench.MeasureError):
        model_bench.replica_capacitance(1000.0, 0.2, 0.0)


def test_error_is_signed_against_the_transistors():
    assert model_bench.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_bench.error_pct(1.0, 1.1) == pytest.approx(-100 / 11)
    with pytest.raises(model_bench.MeasureError):
        model_bench.error_pct(1.0, 0.0)


def test_access_equations_by_hand():
    # t_sae = 0.85 + 250 * 0.8 / 1000 + 0.05 = 1.1; split = 40 * 0.2 / 40 = 0.2 V
    t_so = 1.1 + 0.08 + 0.1 * math.log(0.6 / 0.2)
    assert model_bench.model_access(PARAMS) == pytest.approx(t_so + 0.07)
    slow_latch = {**PARAMS, "T_SAE_QLE_NS": 0.5}
    assert model_bench.model_access(slow_latch) == pytest.approx(1.1 + 0.5 + 0.05)


def test_model_in_icarus_reads_by_its_equations(tmp_path):
    figures = model_bench.run_model(PARAMS, tmp_path)
    assert figures["tacc_model_ns"] == pytest.approx(model_bench.model_access(PARAMS), abs=2e-3)
    assert figures["split_model_mv"] == pytest.approx(200.0, abs=0.5)

    # twice the bitline capacitance halves the split and slows the amplifier by tau ln 2
    heavy = model_bench.run_model({**PARAMS, "C_BL_FF": 80.0}, tmp_path)
    assert heavy["split_model_mv"] == pytest.approx(100.0, abs=0.5)
    assert heavy["tacc_model_ns"] - figures["tacc_model_ns"] == pytest.approx(0.1 * math.log(2), abs=2e-3)


def test_model_with_too_little_split_fails_the_bench(tmp_path):
    with pytest.raises(model_bench.MeasureError):
        model_bench.run_model({**PARAMS, "I_CELL_UA": 4.0}, tmp_path)


def ngspice(tmp_path, sources, lines):
    deck = (f"crossing test\n{sources}\nvdd vdd 0 {VDD}\n.control\nset num_threads=1\ntran 5p 5n\n"
            f"let half = {VDD / 2}\nlet low = {0.2 * VDD}\nlet high = {0.8 * VDD}\n{lines}\n.endc\n.end\n")
    path = tmp_path / "crossing.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    return dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))


def test_crossings_take_the_asked_edge(tmp_path):
    sources = f"vsig sig 0 pwl(0 0 1n 0 1.2n {VDD} 3n {VDD} 3.4n 0)"
    edges = [("trise", "sig", "half", "rise", "0.5n", "4.5n"),
             ("tfall", "sig", "half", "fall", "0.5n", "4.5n"),
             ("tlow", "sig", "low", "rise", "0.5n", "4.5n"),
             ("thigh", "sig", "high", "rise", "0.5n", "4.5n")]
    lines = model_bench.crossings(edges) + "\n" + model_bench.measure_lines([edge[0] for edge in edges])
    figures = ngspice(tmp_path, sources, lines)
    assert figures["trise"] == pytest.approx(1.1e-9, abs=2e-12)
    assert figures["tfall"] == pytest.approx(3.2e-9, abs=2e-12)
    assert figures["thigh"] - figures["tlow"] == pytest.approx(0.12e-9, abs=2e-12)


def test_a_missing_crossing_prints_no_figure(tmp_path):
    sources = "vsig sig 0 0"
    lines = (model_bench.crossings([("trise", "sig", "half", "rise", "0.5n", "4.5n")]) +
             f"\nif {model_bench.all_found(['trise'])}\n" + model_bench.measure_lines(["trise"]) + "\nend")
    figures = ngspice(tmp_path, sources, lines)
    assert "trise" not in figures


def test_cell_current_and_turn_on_from_the_floating_bitline():
    # 40 uA on 40 fF is 1 V/ns, starting 50 ps after the wordline's half point
    current, turn_on = model_bench.cell_fit(40.0, 1.2, 1.1, 0.9)
    assert current == pytest.approx(40.0)
    assert turn_on == pytest.approx(0.05)
    with pytest.raises(model_bench.MeasureError):
        model_bench.cell_fit(40.0, 1.2, 0.9, 1.1)
    with pytest.raises(model_bench.MeasureError):
        model_bench.cell_fit(40.0, 1.0, 1.1, 0.9)


def test_model_power_down_and_isolation(tmp_path):
    binary = tmp_path / "power_down.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "model/sram16x16.sv", "tests/cases/model_power_down.sv"],
                   cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    counts = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert counts, result.stdout
    assert (int(counts[1]), int(counts[2])) == (13, 0), result.stdout


def test_header_delay_and_time_constant_from_two_crossings():
    delay, tau = 1.0, 3.0
    low = delay + tau * math.log(10 / 9)
    high = delay + tau * math.log(10)
    assert model_bench.header_fit(low, high) == pytest.approx((delay, tau))
    with pytest.raises(model_bench.MeasureError):
        model_bench.header_fit(high, low)
