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
    "VDD_V": 1.2, "T_CLK_WL_NS": 0.87, "T_WL_ON_NS": 0.03, "T_CLK_RWL_NS": 0.83, "T_RWL_ON_NS": 0.02,
    "I_CELL_UA": 40.0, "C_BL_FF": 40.0, "I_RBL_UA": 1000.0, "C_RBL_FF": 250.0, "V_TRIP_V": 0.4,
    "T_TRIP_SAE_NS": 0.05, "T_SA_NS": 0.08, "TAU_SA_NS": 0.1, "V_SWING_V": 0.6, "T_SAE_QLE_NS": 0.1,
    "T_QLE_OPEN_NS": 0.6, "T_SO_Q_NS": 0.07, "T_QLE_Q_NS": 0.05, "V_BOOST_V": -0.15, "V_FLIP_V": 0.3,
    "T_CLK_FLIP_NS": 1.0, "T_CLK_BOOST_NS": 1.7, "T_WRITE_WL_OFF_NS": 2.2, "T_READ_END_NS": 2.0,
    "T_WRITE_END_NS": 3.0, "T_HEADER_NS": 1.0, "TAU_WAKE_NS": 3.0, "TAU_SLEEP_NS": 5e4, "VDDP_SLEEP_V": 0.15,
    "VSSA_RET_V": 0.2, "I_ACTIVE_IDLE_UA": 0.5, "I_STANDBY_UA": 0.4, "I_LIGHT_SLEEP_UA": 0.1, "I_RETENTION_UA": 0.07,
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


def test_step_capacitance_from_charge_and_step():
    assert model_bench.step_capacitance(8.0, 0.2) == pytest.approx(40.0)
    with pytest.raises(model_bench.MeasureError):
        model_bench.step_capacitance(-8.0, 0.2)
    with pytest.raises(model_bench.MeasureError):
        model_bench.step_capacitance(8.0, 0.0)


def test_turn_on_delay_from_the_charge_a_held_line_draws():
    # 1000 uA from 50 ps after the half point draws 450 fC in a 0.5 ns window
    assert model_bench.turn_on_delay(0.5, 450.0, 1000.0) == pytest.approx(0.05)
    # a line already conducting 50 ps before the half point draws more than its window's worth
    assert model_bench.turn_on_delay(0.5, 550.0, 1000.0) == pytest.approx(-0.05)
    for window, charge, current in [(0.5, 450.0, 0.0), (0.5, -450.0, 1000.0), (0.5, 1100.0, 1000.0), (0.0, 1.0, 1.0)]:
        with pytest.raises(model_bench.MeasureError):
            model_bench.turn_on_delay(window, charge, current)


def test_error_is_signed_against_the_transistors():
    assert model_bench.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_bench.error_pct(1.0, 1.1) == pytest.approx(-100 / 11)
    with pytest.raises(model_bench.MeasureError):
        model_bench.error_pct(1.0, 0.0)


def test_access_equations_by_hand():
    # t_sae = 0.83 + 0.02 + 250 * 0.8 / 1000 + 0.05 = 1.1; split = 40 * (1.1 - 0.9) / 40 = 0.2 V
    assert model_bench.model_sense_time(PARAMS) == pytest.approx(1.1)
    assert model_bench.model_split(PARAMS) == pytest.approx(0.2)
    t_so = 1.1 + 0.08 + 0.1 * math.log(0.6 / 0.2)
    assert model_bench.model_access(PARAMS) == pytest.approx(t_so + 0.07)
    slow_latch = {**PARAMS, "T_SAE_QLE_NS": 0.5}
    assert model_bench.model_access(slow_latch) == pytest.approx(1.1 + 0.5 + 0.05)
    # the replica line's turn-on delays SAE and adds to the split
    late = {**PARAMS, "T_RWL_ON_NS": 0.07}
    assert model_bench.model_split(late) == pytest.approx(0.25)


def test_model_in_icarus_reads_by_its_equations(tmp_path):
    figures = model_bench.run_model(PARAMS, tmp_path)
    assert figures["tacc_model_ns"] == pytest.approx(model_bench.model_access(PARAMS), abs=2e-3)
    assert figures["split_model_mv"] == pytest.approx(200.0, abs=0.5)

    # twice the bitline capacitance halves the split and slows the amplifier by tau ln 2
    heavy = model_bench.run_model({**PARAMS, "C_BL_FF": 80.0}, tmp_path)
    assert heavy["split_model_mv"] == pytest.approx(100.0, abs=0.5)
    assert heavy["tacc_model_ns"] - figures["tacc_model_ns"] == pytest.approx(0.1 * math.log(2), abs=2e-3)

    # the printed times are those of the cycle's steps after the clock edge
    assert figures["t_clk_sae_model_ns"] == pytest.approx(1.1, abs=1e-3)
    assert figures["t_clk_so_model_ns"] == pytest.approx(1.1 + 0.08 + 0.1 * math.log(3), abs=1e-3)
    assert figures["t_clk_qle_model_ns"] == pytest.approx(1.2, abs=1e-3)

    # twice the replica line's capacitance puts SAE 0.2 ns later and the split 0.2 V higher
    slow = model_bench.run_model({**PARAMS, "C_RBL_FF": 500.0}, tmp_path)
    assert slow["t_clk_sae_model_ns"] == pytest.approx(1.3, abs=1e-3)
    assert slow["split_model_mv"] == pytest.approx(400.0, abs=0.5)


def test_a_replica_current_off_by_a_prefix_still_reads(tmp_path):
    # a replica current in mA for uA puts SAE near 200 ns, which the model bench must still time
    slip = {**PARAMS, "I_RBL_UA": 1.0}
    figures = model_bench.run_model(slip, tmp_path)
    assert figures["t_clk_sae_model_ns"] == pytest.approx(model_bench.model_sense_time(slip), abs=1e-3)
    assert figures["tacc_model_ns"] == pytest.approx(model_bench.model_access(slip), abs=2e-3)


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


def test_cell_current_and_turn_on_from_the_split():
    # 40 uA on 40 fF is 1 V/ns, starting 50 ps after the wordline's half point
    samples = (0.15, 0.35)
    current, turn_on = model_bench.cell_fit(40.0, samples, 0.0, 0.1, 0.3)
    assert current == pytest.approx(40.0)
    assert turn_on == pytest.approx(0.05)
    for before, first, second in [(0.0, 0.3, 0.1), (0.2, 0.1, 0.3)]:
        with pytest.raises(model_bench.MeasureError):
            model_bench.cell_fit(40.0, samples, before, first, second)
    with pytest.raises(model_bench.MeasureError):
        model_bench.cell_fit(40.0, (0.35, 0.15), 0.0, 0.1, 0.3)


def test_cell_samples_end_at_the_control_runs_sae():
    control = {"t_clk_wl_ns": 0.97, "t_clk_sae_ns": 1.14}
    assert model_bench.cell_samples(control) == pytest.approx((0.12, 0.17))
    with pytest.raises(model_bench.MeasureError):
        model_bench.cell_samples({"t_clk_wl_ns": 0.97, "t_clk_sae_ns": 1.0})


def test_wordline_follows_the_measured_shape():
    offsets = [-0.05, -0.02, 0.0, 0.02, 0.06, 0.08]
    pwl = model_bench.wordline_pwl(offsets, 3.0)
    assert pwl == ("pwl(0 0 2.9350n 0 2.9500n {0.1*vdd} 2.9800n {0.3*vdd} 3.0000n {0.5*vdd} 3.0200n {0.7*vdd} "
                   "3.0600n {0.9*vdd} 3.0800n {0.95*vdd} 3.1200n {vdd})")
    control = {f"t_rwl_{percent}_ns": offset for percent, offset in zip([10, 30, 70, 90, 95],
                                                                       offsets[:2] + offsets[3:])}
    assert model_bench.wordline_offsets(control, "rwl") == offsets
    assert model_bench.wordline_pwl(offsets, 3.0, 3.5).endswith("3.1200n {vdd} 3.5000n {vdd} 3.6000n 0)")
    for bad in [offsets[:5], [-0.02, -0.05] + offsets[2:]]:
        with pytest.raises(model_bench.MeasureError):
            model_bench.wordline_pwl(bad, 3.0)
    with pytest.raises(model_bench.MeasureError):
        model_bench.wordline_pwl(offsets, 0.05)
    with pytest.raises(model_bench.MeasureError):
        model_bench.wordline_pwl(offsets, 3.0, 3.1)


# Checks of the case files that fail on the model's tt defaults, each with its reason. They stay in
# and are run; the test fails if any other check fails or if a listed one passes.
LISTED_MISSES = {
    "model_power_down": {
        "read before VDDP is up is unknown": "the case sleeps 3 us, and VDDP's decay measured at tt has a time "
                                             "constant of about 80 us, so VDDP is still above 90 % of VDD at the read",
    },
}


def run_case(tmp_path, name):
    binary = tmp_path / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "model/sram16x16.sv", f"tests/cases/{name}.sv"],
                   cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    counts = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert counts, result.stdout
    failed = set(re.findall(r"^failed: (.*?) \(", result.stdout, re.M))
    return int(counts[1]), int(counts[2]), failed


def test_model_power_down_and_isolation(tmp_path):
    passed, failed, names = run_case(tmp_path, "model_power_down")
    misses = set(LISTED_MISSES["model_power_down"])
    assert names == misses
    assert (passed, failed) == (13 - len(misses), len(misses))


def test_model_sleep_decays_to_its_settled_level(tmp_path):
    assert run_case(tmp_path, "model_sleep_decay") == (5, 0, set())


def test_header_delay_and_time_constant_from_two_crossings():
    delay, tau = 1.0, 3.0
    low = delay + tau * math.log(10 / 9)
    high = delay + tau * math.log(10)
    assert model_bench.header_fit(low, high) == pytest.approx((delay, tau))
    with pytest.raises(model_bench.MeasureError):
        model_bench.header_fit(high, low)


def test_settled_level_on_an_exponential_leakage():
    # 30 nA at 1.2 V falling e-fold every 0.5 V, against 4 nA from the header
    low = 0.03 * math.exp(-1.2)
    assert model_bench.settled_level(1.2, 0.03, 0.6, low, 0.004) == pytest.approx(0.6 + 0.5 * math.log(0.004 / low))
    # a header stronger than the periphery at the low level holds VDDP above it
    assert model_bench.settled_level(1.2, 0.03, 0.6, low, 0.02) == pytest.approx(0.6 + 0.5 * math.log(0.02 / low))
    assert model_bench.settled_level(1.2, 0.03, 0.6, low, 1.0) == 1.2
    assert model_bench.settled_level(1.2, 0.03, 0.6, low, 1e-9) == 0.0
    assert model_bench.settled_level(1.2, 0.03, 0.6, low, 0.0) == 0.0
    for args in [(0.6, 0.03, 1.2, low, 0.004), (1.2, low, 0.6, 0.03, 0.004), (1.2, 0.03, 0.6, -low, 0.004),
                 (1.2, 0.03, 0.0, low, 0.004)]:
        with pytest.raises(model_bench.MeasureError):
            model_bench.settled_level(*args)


def test_sleep_fit_counts_every_column():
    # periphery 14 + 16 * 1 nA at 1.2 V and 4 + 16 * 0.25 nA at 0.6 V, against 8 nA from the header,
    # so VDDP settles at 0.6 V; 500 + 16 * 40 fC over the upper 0.6 V
    sleep = {"i_header_low_ua": 0.008, "i_control_low_ua": 0.004, "q_header_fc": 100.0, "q_control_fc": 400.0}
    column = {"i_column_low_ua": 0.00025, "i_column_top_ua": 0.001, "q_column_fc": 40.0}
    fit = model_bench.sleep_fit(sleep, column, 1.2, 0.014)
    assert fit["VDDP_SLEEP_V"] == pytest.approx(0.6)
    assert fit["I_SLEEP_UA"] == pytest.approx(0.03)
    assert fit["C_VDDP_FF"] == pytest.approx((500 + 16 * 40) / 0.6)
    assert fit["TAU_SLEEP_NS"] == pytest.approx(1900 * 0.6 / 0.03)
    with pytest.raises(model_bench.MeasureError):
        model_bench.sleep_fit({**sleep, "q_control_fc": -1000.0}, column, 1.2, 0.014)
    with pytest.raises(model_bench.MeasureError):
        model_bench.sleep_fit(sleep, {**column, "i_column_low_ua": 0.002}, 1.2, 0.014)


def test_pulse_edges_cross_half_at_the_given_times():
    assert model_bench.pulse_pwl("{vdd}", 1.0, 2.0, 0.2, 0.1) == \
        "pwl(0 0 0.9000n 0 1.1000n {vdd} 1.9500n {vdd} 2.0500n 0)"
    for rise, fall, edge in [(1.0, 1.1, 0.2), (0.05, 2.0, 0.2), (1.0, 2.0, 0.0)]:
        with pytest.raises(model_bench.MeasureError):
            model_bench.pulse_pwl("{vdd}", rise, fall, edge, edge)


def test_charge_through_a_source_in_fc(tmp_path):
    # 100 fF stepped down 0.2 V gives back 20 fC, into the stepping source and out of a reversed sense source
    sources = ("vstep a 0 pwl(0 1.2 1n 1.2 1.2n 1.0)\nvsense a b 0\nc1 b 0 100f\n"
               "vback c 0 pwl(0 1.2 1n 1.2 1.2n 1.0)\nvrev d c 0\nc2 d 0 50f")
    lines = "\n".join([model_bench.charge_lines("q_step", "vstep", "0.5n", "2n"),
                       model_bench.charge_lines("q_sense", "vsense", "0.5n", "2n", sign=-1),
                       model_bench.charge_lines("q_rev", "vrev", "0.5n", "2n"),
                       model_bench.measure_lines(["q_step", "q_sense", "q_rev"])])
    figures = ngspice(tmp_path, sources, lines)
    assert figures["q_sense"] == pytest.approx(20.0, rel=0.01)
    assert figures["q_step"] == pytest.approx(20.0, rel=0.01)
    assert figures["q_rev"] == pytest.approx(10.0, rel=0.01)


def test_model_write_needs_its_flip_before_the_wordline_falls(tmp_path):
    assert run_case(tmp_path, "model_write_pulse") == (6, 0, set())


def test_write_flips_with_the_wordline_alone_above_0_v_and_at_the_boost_below():
    assert model_bench.model_write_time(PARAMS) == pytest.approx(1.0)
    assert model_bench.model_write_time({**PARAMS, "T_WRITE_WL_OFF_NS": 0.95}) is None
    assert model_bench.model_write_time({**PARAMS, "T_WRITE_WL_OFF_NS": 1.0}) is None
    # a flip level above 0 V needs no boost, so a boost after the wordline does not matter
    assert model_bench.model_write_time({**PARAMS, "T_WRITE_WL_OFF_NS": 1.2}) == pytest.approx(1.0)

    below = {**PARAMS, "V_FLIP_V": -0.1}
    assert model_bench.model_write_time(below) == pytest.approx(1.7)
    assert model_bench.model_write_time({**below, "V_BOOST_V": -0.05}) is None
    assert model_bench.model_write_time({**below, "T_WRITE_WL_OFF_NS": 1.6}) is None


def test_model_in_icarus_writes_by_its_rule(tmp_path):
    falls = {"early": 0.9, "late": 1.2}
    assert model_bench.run_model_write(PARAMS, falls, tmp_path) == {"write_model_early": 0, "write_model_late": 1}
    below = {**PARAMS, "V_FLIP_V": -0.1}
    falls = {"early": 1.6, "late": 1.8}
    assert model_bench.run_model_write(below, falls, tmp_path) == {"write_model_early": 0, "write_model_late": 1}


def test_shortest_wordline_by_bisection():
    tried = []

    def written(fall):
        tried.append(fall)
        return fall >= 1.19

    assert model_bench.shortest_wordline(written, 1.05, 2.3, 0.005) == pytest.approx(1.19, abs=0.0025)
    assert len(tried) == 8
    with pytest.raises(model_bench.MeasureError):
        model_bench.shortest_wordline(lambda fall: True, 1.05, 2.3, 0.005)
    with pytest.raises(model_bench.MeasureError):
        model_bench.shortest_wordline(written, 2.3, 1.05, 0.005)


def test_cut_wordline_turns_around_below_the_supply():
    assert model_bench.cut_pulse_pwl(2.0, 3.0, 0.2) == model_bench.pulse_pwl("{vdd}", 2.0, 3.0, 0.2, 0.2)
    # a fall 0.1 ns after the rise's half point turns a 0.2 ns edge around at three quarters of the supply
    assert model_bench.cut_pulse_pwl(2.0, 2.1, 0.2) == "pwl(0 0 1.9000n 0 2.0500n {0.7500*vdd} 2.2000n 0)"
    with pytest.raises(model_bench.MeasureError):
        model_bench.cut_pulse_pwl(2.0, 1.7, 0.2)


def test_pvt_table_reads_every_run_and_refuses_a_missing_figure(tmp_path):
    import model_pvt

    figures = {"vdd_v": 1.2, "temp_c": 27, "tacc_model_ns": 1.5, "tacc_spice_ns": 1.45, "tacc_err_signed_pct": 3.45,
               "split_model_mv": 280, "split_spice_mv": 275, "split_err_signed_pct": 1.8, "cpu_s": 60}
    for name, vdd in [("a", 1.32), ("b", 1.08)]:
        folder = tmp_path / "spec" / "model" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in {**figures, "vdd_v": vdd}.items()))
    points = model_pvt.collect(tmp_path)
    assert [point["vdd_v"] for point in points] == [1.08, 1.32]
    assert "| 1.08 | 27 | 1.500 | 1.450 | +3.45 | 280 / 275 | +1.8 |" in model_pvt.table(points)
    (tmp_path / "spec" / "model" / "a" / "command.log").write_text("vdd_v = 1.2\n")
    with pytest.raises(model_bench.MeasureError):
        model_pvt.collect(tmp_path)


def test_model_modes_and_retention(tmp_path):
    assert run_case(tmp_path, "model_retention") == (16, 0, set())


def stored_deck(tmp_path, levels):
    """Operating point of fixed node levels, row: (true, complement), through the stored-level lines."""
    rows = {row: (f"t{row}", f"c{row}") for row in levels}
    nodesets, held = model_bench.stored_levels(rows, "cells")
    sources = "\n".join(f"vt{row} t{row} 0 {true}\nvc{row} c{row} 0 {complement}"
                        for row, (true, complement) in levels.items())
    deck = (f"stored levels\n.param vdd={VDD}\nvdd vdd 0 {{vdd}}\n{sources}\n{nodesets}\n.control\n"
            f"set num_threads=1\nop\n{held}\necho \"cells = $&cells\"\n.endc\n.end\n")
    path = tmp_path / "stored.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    return model_bench.parse_figures(result.stdout, ["cells"])["cells"]


def test_stored_levels_take_the_weakest_row_with_its_sign(tmp_path):
    # row 0 holds a 0 and row 1 a 1; row 1 is the weaker at 0.9 V
    assert stored_deck(tmp_path, {0: (0.0, 1.2), 1: (1.0, 0.1)}) == pytest.approx(0.9, abs=1e-6)
    # a row holding the wrong value shows negative, a metastable one near 0
    assert stored_deck(tmp_path, {0: (1.2, 0.0), 1: (1.2, 0.0)}) == pytest.approx(-1.2, abs=1e-6)
    assert stored_deck(tmp_path, {0: (0.0, 1.2), 1: (0.6, 0.6)}) == pytest.approx(0.0, abs=1e-6)


# one column of resistors with known currents from VDD (1 uA), FEN (0.1 uA) and VDDP (0.5 uA), and a
# VSSA divider (0.12 uA) that settles at a tenth of the supply
FAKE_COLUMN = "\n".join(
    [".subckt column BL BLB " + " ".join(f"WL{row}" for row in range(16)) +
     " PRE_N DW WEN BOOST SAE SAI SO SOB FEN VDD VDDP VSSA VSS",
     "rvdd VDD VSS 1.2meg", "rfen FEN VSS 12meg", "rvddp VDDP VSS 2.4meg", "rtop VDD VSSA 9meg", "rbot VSSA VSS 1meg"] +
    [f"vq{row} xcell{row}_q {'VDD' if row % 2 else 'VSSA'} 0\nvqb{row} xcell{row}_qb {'VSSA' if row % 2 else 'VDD'} 0"
     for row in range(16)] + [".ends column"])


def test_column_modes_count_each_supply_once(tmp_path):
    (tmp_path / "header.spice").write_text(f".param vdd={VDD}\n")
    (tmp_path / "cells.spice").write_text(FAKE_COLUMN + "\n")
    path = tmp_path / "modes_column.sp"
    # KLU stops with 'out of memory' on a circuit of resistors and sources alone
    deck = model_bench.modes_column_deck(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))
    path.write_text(deck.replace(".options klu\n", ""))
    result = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    figures = model_bench.parse_figures(result.stdout, model_bench.COLUMN_MODE_FIGURES)
    assert figures["i_column_awake_ua"] == pytest.approx(1.72, rel=1e-3)
    assert figures["i_column_light_ua"] == pytest.approx(1.22, rel=1e-3)
    assert figures["i_column_retention_ua"] == pytest.approx(1.12, rel=1e-3)
    assert figures["vssa_retention_v"] == pytest.approx(0.12, rel=1e-3)
    assert (figures["fen_retention_v"], figures["vddp_light_v"]) == (0, 0)
    assert figures["cells_awake_v"] == pytest.approx(1.08, rel=1e-3)


def mode_figures(vdd=1.2):
    column = {}
    for state, (fen, vddp) in model_bench.COLUMN_STATES.items():
        column.update({f"fen_{state}_v": fen * vdd, f"vddp_{state}_v": vddp * vdd, f"vssa_{state}_v": 0.0,
                       f"cells_{state}_v": vdd})
    column["vssa_retention_v"] = 0.2
    column["cells_retention_v"] = vdd - 0.2
    column.update({"i_column_awake_ua": 0.003, "i_column_light_ua": 0.002, "i_column_retention_ua": 0.001})
    asleep = {"i_periphery_light_ua": 0.05, "i_periphery_retention_ua": 0.06}
    for state, ret in model_bench.SLEEP_STATES.items():
        asleep.update({f"fen_{state}_v": (1 - ret) * vdd, f"gate_{state}_v": vdd, f"latches_{state}_v": vdd})
    awake = {"i_periphery_standby_ua": 0.4, "i_periphery_idle_early_ua": 0.505, "i_periphery_idle_ua": 0.5,
             "iso_idle_v": 0.0, "vddp_idle_v": vdd, "gate_idle_v": 0.0, "latches_idle_v": vdd}
    return column, asleep, awake


def test_mode_currents_add_sixteen_columns_to_the_periphery():
    column, asleep, awake = mode_figures()
    modes = model_bench.mode_currents(column, asleep, awake, 1.2)
    assert modes["VSSA_RET_V"] == pytest.approx(0.2)
    assert modes["I_ACTIVE_IDLE_UA"] == pytest.approx(0.5 + 16 * 0.003)
    assert modes["I_STANDBY_UA"] == pytest.approx(0.4 + 16 * 0.003)
    assert modes["I_LIGHT_SLEEP_UA"] == pytest.approx(0.05 + 16 * 0.002)
    assert modes["I_RETENTION_UA"] == pytest.approx(0.06 + 16 * 0.001)
    assert model_bench.mode_currents(column, asleep, awake, 1.2, columns=8)["I_LIGHT_SLEEP_UA"] == \
        pytest.approx(0.05 + 8 * 0.002)


@pytest.mark.parametrize("part, name, value", [
    ("column", "fen_retention_v", 1.2),       # retention's operating point not found, the light one's figures kept
    ("column", "vddp_light_v", 1.2),
    ("column", "cells_light_v", 0.01),        # a metastable cell
    ("column", "cells_retention_v", -1.0),    # a flipped cell
    ("column", "vssa_retention_v", 0.0),
    ("column", "vssa_awake_v", 0.3),          # footer off while awake
    ("column", "i_column_retention_ua", -0.01),
    ("asleep", "fen_retention_v", 1.2),
    ("asleep", "gate_light_v", 0.0),
    ("asleep", "latches_light_v", 0.0),
    ("asleep", "i_periphery_light_ua", -0.1),
    ("awake", "iso_idle_v", 1.2),
    ("awake", "i_periphery_idle_early_ua", 0.6),  # idle current still falling
    ("awake", "i_periphery_idle_ua", -0.5),
])
def test_mode_currents_refuse_a_wrong_operating_point(part, name, value):
    column, asleep, awake = mode_figures()
    {"column": column, "asleep": asleep, "awake": awake}[part][name] = value
    with pytest.raises(model_bench.MeasureError):
        model_bench.mode_currents(column, asleep, awake, 1.2)
