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


def branch_sources(pulses):
    """A 1.2 V VDDP beside the bench's VDD, and behind each ammeter a current sink that draws
    current_ua from start_ns for one nanosecond."""
    lines = [f"vvddp vddp 0 {VDD}"]
    for branch, (start, current) in pulses.items():
        supply = branch.split("_", 1)[0].lower()
        node = branch.lower()
        lines.append(f"vammeter_{branch} {supply} {node} 0")
        lines.append(f"i{node} {node} 0 pwl(0 0 {start}n 0 {start + 0.01}n {current}u "
                     f"{start + 1}n {current}u {start + 1.01}n 0)")
    return "\n".join(lines)


WINDOWS = {"write": (1e-9, 5e-9), "read": (5e-9, 9e-9), "idle": (9e-9, 11e-9)}


def test_charge_known_answer(tmp_path):
    pulses = {"VDD_array": (2, 100), "VDDP_control": (6, 50), "VDD_control": (2, 25)}
    sources = branch_sources(pulses)
    figures, _ = measure(tmp_path, sources, 12, macro_bench.charge_lines(list(pulses), WINDOWS))
    # 100 uA for 1 ns is 100 fC, 0.12 pJ at 1.2 V
    assert figures["write_pj_array"] == pytest.approx(0.12, rel=0.03)
    assert figures["write_pj_control"] == pytest.approx(0.03, rel=0.03)
    assert figures["read_pj_control"] == pytest.approx(0.06, rel=0.03)
    assert figures["read_pj_array"] == pytest.approx(0, abs=1e-4)
    # the total counts VDD branches only, since VDDP comes from VDD through the header
    assert figures["write_pj_total"] == pytest.approx(0.15, rel=0.03)
    assert figures["idle_ua_array"] == pytest.approx(0, abs=0.01)


def test_charge_idle_is_a_current(tmp_path):
    pulses = {"VDD_latch": (9.5, 40)}
    figures, _ = measure(tmp_path, branch_sources(pulses), 12, macro_bench.charge_lines(list(pulses), WINDOWS))
    # 40 uA for 1 ns of a 2 ns window
    assert figures["idle_ua_latch"] == pytest.approx(20, rel=0.03)


def test_charge_missing_branch_prints_nothing(tmp_path):
    pulses = {"VDD_array": (2, 100)}
    lines = macro_bench.charge_lines(["VDD_array", "VDDP_sense_amp"], WINDOWS)
    figures, _ = measure(tmp_path, branch_sources(pulses), 12, lines)
    assert not any(name.startswith(("write_", "read_", "idle_")) for name in figures)


TOY = """
.subckt leaf A Y VDD VSS
.ends leaf
.subckt pair A Y VDD VDDP VSS
.ends pair
.subckt top A Y VDD VSS
* a comment
xh VDD VDDP VSS header
xp A Y VDD VDDP VSS pair wn=1u
c1 Y VSS 1f
.ends top
.subckt header VDD VDDP VSS
.ends header
"""
TOY_BLOCKS = {"pair": {"VDD": "array", "VDDP": "periphery"}, "header": {"VDD": "header", "VDDP": "header"}}


def test_split_supplies_known_answer(monkeypatch):
    monkeypatch.setattr(macro_bench, "BLOCKS", TOY_BLOCKS)
    text, ports, branches = macro_bench.split_supplies("top", macro_bench.subcircuits([TOY]))
    assert ports == ["A", "Y", "VDD_header", "VDD_array", "VSS", "VDDP_header", "VDDP_periphery"]
    assert branches == ["VDD_header", "VDDP_header", "VDD_array", "VDDP_periphery"]
    assert "xh VDD_header VDDP_header VSS header" in text
    # the cell keeps its own name, so an extracted netlist still takes its place
    assert "xp A Y VDD_array VDDP_periphery VSS pair wn=1u" in text
    assert "c1 Y VSS 1f" in text
    assert "comment" not in text and "pair_split" not in text


def test_split_supplies_refuses_a_short_instance(monkeypatch):
    monkeypatch.setattr(macro_bench, "BLOCKS", TOY_BLOCKS)
    found = macro_bench.subcircuits([TOY.replace("xp A Y VDD VDDP VSS pair", "xp A Y VDD VSS pair")])
    with pytest.raises(ValueError, match="xp gives 4 nodes"):
        macro_bench.split_supplies("top", found)


def test_split_supplies_refuses_a_supply_outside_the_blocks(monkeypatch):
    monkeypatch.setattr(macro_bench, "BLOCKS", TOY_BLOCKS)
    found = macro_bench.subcircuits([TOY.replace("c1 Y VSS 1f", "c1 Y VDD 1f")])
    with pytest.raises(ValueError, match="c1 in top"):
        macro_bench.split_supplies("top", found)


def test_split_supplies_of_the_macro():
    here = pathlib.Path(__file__).resolve().parents[1] / "cells"
    found = macro_bench.subcircuits((here / f"{cell}.sp").read_text()
                                    for cell in ["sram16x16", *macro_bench.BLOCKS])
    text, _, branches = macro_bench.split_supplies("sram16x16", found)
    assert len(re.findall(r"(?m)^[xc]", text)) == len(found["sram16x16"][1])
    assert len(re.findall(r"(?m)^xcolumn\d+ .* FEN VDD_array VDDP_column_periphery VSSA VSS column$", text)) == 16
    assert set(branches) == {"VDD_header", "VDDP_header", "VDDP_control", "VDD_control", "VDDP_decoder",
                             "VDD_decoder", "VDD_array", "VDDP_column_periphery", "VDD_latch"}


def test_energy_deck_runs_the_column_cell():
    deck = macro_bench.build_energy()
    assert ".subckt column_split" not in deck and ".subckt sram16x16_split" in deck
    assert re.search(r"(?m)^xsram clk .* sram16x16_split$", deck)
    assert len(re.findall(r"(?m)^vammeter_VDDP?_\w+ vddp? vddp?_\w+ 0$", deck)) == 9
    # the extracted column is flat, so its cells' nodes are xcellN_q
    assert ".ic v(xsram.xcolumn0.xcell0_q)=" in deck
    assert "meas tran iavg avg i(vdd) from=110.0000n to=270.0000n" in deck


def test_power_writes_flip_every_bit_and_turn_every_data_line():
    stimulus, contents = macro_bench.power_stimulus()
    held = dict(contents)
    operations = [op for op, _, _ in stimulus.cycles]
    assert operations == ["idle"] + ["write", "read"] * 6
    assert set(stimulus.lengths) == {20e-9}
    written = []
    for cycle, (op, word, data) in enumerate(stimulus.cycles):
        if op == "write":
            assert data == held[word] ^ 0xFFFF
            held[word] = data
            assert stimulus.cycles[cycle + 1][:2] == ("read", word)
            written.append(data)
    assert all(data == last ^ 0xFFFF for last, data in zip(written, written[1:]))
    assert {word for op, word, _ in stimulus.cycles if op == "write"} == {3, 11, 12}


def test_flip_checks_known_answer():
    stimulus, contents = macro_bench.power_stimulus()
    checks = macro_bench.flip_checks(stimulus, contents, macro_bench.WINDOW_START)
    assert len(checks) == 4 * 16
    # the window opens with the first write of word 11, which holds the checkerboard's 0x5555
    before, after, node, value = checks[0]
    assert (before, after) == (pytest.approx(110e-9), pytest.approx(129.5e-9))
    assert node == "xsram.xcolumn0.xcell11_q" and value == 0
    assert checks[1][2:] == ("xsram.xcolumn1.xcell11_q", 1)
    assert checks[16][2:] == ("xsram.xcolumn0.xcell3_q", 1)


def test_flip_checks_refuse_a_write_that_keeps_a_bit():
    stimulus = macro_bench.Stimulus(period=20e-9, first_edge=10e-9)
    stimulus.add("write", 3, 0xAAAA)
    stimulus.add("write", 3, 0x5554)
    with pytest.raises(ValueError, match="cycle 1"):
        macro_bench.flip_checks(stimulus, {3: 0x5555}, 0)


def test_flip_checks_leave_writes_before_the_window_alone():
    stimulus = macro_bench.Stimulus(period=20e-9, first_edge=10e-9)
    stimulus.add("write", 3, 0xAAAA)
    stimulus.add("write", 3, 0x5555)
    checks = macro_bench.flip_checks(stimulus, {3: 0xAAAA}, 1)
    assert [value for _, _, _, value in checks] == [1, 0] * 8
    assert checks[0][0] == pytest.approx(30e-9)


def test_flip_lines_count_cells_that_flip(tmp_path):
    # a and b flip, f flips from just below ground; c stays, d flips the wrong way, e sits at half
    # the supply, and the last node is not in the circuit
    sources = "\n".join([step("a", 2, True), step("b", 2, False), "vc c 0 0", step("d", 2, True),
                         f"ve e 0 {VDD / 2}", "vf f 0 pwl(0 -1e-7 2n -1e-7 2.1n 1.2)"])
    checks = [(1e-9, 3e-9, "a", 1), (1e-9, 3e-9, "b", 0), (1e-9, 3e-9, "c", 1), (1e-9, 3e-9, "d", 0),
              (1e-9, 3e-9, "e", 1), (1e-9, 3e-9, "f", 1), (1e-9, 3e-9, "missing", 1)]
    control = "tran 10p 4n\n" + macro_bench.flip_lines(checks) + '\necho "flips_ok = $&flips"'
    figures, _ = run(tmp_path, sources, control)
    assert figures["flips_ok"] == 3


def test_flip_lines_take_the_write_edge(tmp_path):
    # a cell that flips after the end of its window is not counted
    sources = step("a", 3.5, True)
    control = "tran 10p 4n\n" + macro_bench.flip_lines([(1e-9, 3e-9, "a", 1)]) + '\necho "flips_ok = $&flips"'
    figures, _ = run(tmp_path, sources, control)
    assert figures["flips_ok"] == 0


def test_power_deck_prints_the_current_only_if_every_write_flipped():
    deck = macro_bench.build_power()
    control = deck[deck.index(".control"):]
    assert control.index("tran ") < control.index("let flips = 0") < control.index('echo "idd_ua')
    assert "if iavg < 0 and flips = 64" in control
    assert "v(xsram.xcolumn15.xcell11_q)" in control.splitlines()[2]
    assert "meas tran iavg avg i(vdd) from=110.0000n to=270.0000n" in control


def yield_sources(high_drop=0.035, low_end=1.0, q_rises=True, qle_fall=21.5, sae_rise=21.0, kick_at_sai=None):
    """One read at 20 ns: the weak wordline leaves -80 mV at 20.5 ns and the kick node falls with it
    from 0.08 to -1.12 V, the reference bitline rises 20 mV by coupling, the high bitline drops by
    high_drop from there and the low one falls to low_end by 21 ns, SAI rises 150 ps after SAE, the
    latch flips at 21.2 ns. With kick_at_sai the kick moves to that level between SAE and SAI."""
    q = "pwl(0 0 21.2n 0 21.3n 1.2)" if q_rises else "0"
    kick = "pwl(0 0.08 20.5n 0.08 20.6n -1.12"
    if kick_at_sai is not None:
        kick += f" {sae_rise + 0.02}n -1.12 {sae_rise + 0.12}n {kick_at_sai}"
    return "\n".join([
        f"vsae xsram.sae 0 pwl(0 0 {sae_rise - 0.05}n 0 {sae_rise + 0.05}n 1.2)",
        f"vsai xsram.sai 0 pwl(0 0 {sae_rise + 0.1}n 0 {sae_rise + 0.2}n 1.2)",
        f"vqle xsram.qle 0 pwl(0 0 20.9n 0 21n 1.2 {qle_fall - 0.05}n 1.2 {qle_fall + 0.05}n 0)",
        "vwl xsram.wl5_c0 0 pwl(0 -0.08 20.5n -0.08 20.6n 1.12)",
        f"vkick xsram.kick5 0 {kick})",
        f"vhi xsram.bl0 0 pwl(0 1.2 20.55n 1.2 20.9n {1.22 - high_drop})",
        "vref xsram.blb1 0 pwl(0 1.2 20.55n 1.2 20.9n 1.22)",
        f"vlo xsram.blb0 0 pwl(0 1.2 20.55n 1.2 21n {low_end})",
        "vqn xsram.xlatch0.qn 0 pwl(0 1.2 21.15n 1.2 21.25n 0)",
        f"vq q0 0 {q}"])


READ = [(20e-9, 10e-9, 1, "xsram.wl5_c0", "xsram.bl0", "xsram.blb0", "xsram.blb1", "xsram.kick5")]


def test_yield_known_answer(tmp_path):
    lines = macro_bench.yield_lines(READ, "-0.06") + '\necho "bits_ok = $&ok"'
    figures, _ = measure(tmp_path, yield_sources(), 31, lines)
    assert figures["bits_ok"] == 1
    assert figures["offset_mv"] == pytest.approx(35, abs=1)
    assert figures["offset_sai_mv"] == pytest.approx(35, abs=1)
    # 1.185 V against 1.0 V at SAE
    assert figures["split_mv"] == pytest.approx(185, abs=2)
    assert figures["t_qle_margin_ps"] == pytest.approx(300, abs=5)


# a kick that returns halfway before SAI, and one that grows by half again after SAE
@pytest.mark.parametrize("kick_at_sai, sai_mv", [(-0.52, 17.5), (-1.72, 52.5)])
def test_yield_offset_is_the_smaller_of_sae_and_sai(tmp_path, kick_at_sai, sai_mv):
    lines = macro_bench.yield_lines(READ, "-0.06")
    figures, _ = measure(tmp_path, yield_sources(kick_at_sai=kick_at_sai), 31, lines)
    assert figures["offset_sae_mv"] == pytest.approx(35, abs=1)
    assert figures["offset_sai_mv"] == pytest.approx(sai_mv, abs=1)
    assert figures["offset_mv"] == pytest.approx(min(35, sai_mv), abs=1)


def test_yield_offset_released_before_sai_is_none(tmp_path):
    lines = macro_bench.yield_lines(READ, "-0.06")
    figures, _ = measure(tmp_path, yield_sources(kick_at_sai=0.08), 31, lines)
    assert figures["offset_sae_mv"] == pytest.approx(35, abs=1)
    assert figures["offset_mv"] == pytest.approx(0, abs=1)


def test_yield_missing_sai_prints_no_offset(tmp_path):
    lines = macro_bench.yield_lines(READ, "-0.06")
    sources = "\n".join(line for line in yield_sources().splitlines() if not line.startswith("vsai"))
    figures, _ = measure(tmp_path, sources + "\nvsai xsram.sai 0 0", 31, lines)
    assert not {"split_mv", "offset_mv", "offset_sai_mv"} & set(figures)


def test_yield_wrong_q_and_swapped_sides(tmp_path):
    swapped = [(20e-9, 10e-9, 1, "xsram.wl5_c0", "xsram.blb0", "xsram.bl0", "xsram.blb1", "xsram.kick5")]
    lines = macro_bench.yield_lines(swapped, "-0.06") + '\necho "bits_ok = $&ok"'
    figures, _ = measure(tmp_path, yield_sources(q_rises=False), 31, lines)
    assert figures["bits_ok"] == 0
    assert figures["split_mv"] == pytest.approx(-185, abs=2)


def test_yield_latch_that_never_flips_keeps_its_split_and_offset(tmp_path):
    lines = macro_bench.yield_lines(READ, "-0.06") + '\necho "bits_ok = $&ok"'
    sources = yield_sources(q_rises=False).replace(
        "vqn xsram.xlatch0.qn 0 pwl(0 1.2 21.15n 1.2 21.25n 0)", "vqn xsram.xlatch0.qn 0 1.2")
    figures, _ = measure(tmp_path, sources, 31, lines)
    assert figures["bits_ok"] == 0
    assert figures["offset_mv"] == pytest.approx(35, abs=1)
    assert figures["split_mv"] == pytest.approx(185, abs=2)
    assert "t_qle_margin_ps" not in figures


def test_yield_latch_closed_early_gives_a_negative_margin(tmp_path):
    lines = macro_bench.yield_lines(READ, "-0.06")
    figures, _ = measure(tmp_path, yield_sources(qle_fall=21.1), 31, lines)
    assert figures["t_qle_margin_ps"] == pytest.approx(-100, abs=5)


def test_yield_missing_sae_prints_nothing(tmp_path):
    lines = macro_bench.yield_lines(READ, "-0.06")
    figures, _ = measure(tmp_path, yield_sources(sae_rise=35), 31, lines)
    assert not {"split_mv", "offset_mv", "t_qle_margin_ps"} & set(figures)


ROOT = pathlib.Path(__file__).resolve().parents[1]
SEQUENCER_LINES = ("vclk", "rclk", "vreq", "rreq", "vrst_n", "rrst_n", "vsleep_req", "rsleep_req",
                   "vretain", "rretain", "vpor", "rpor", "abridge", "asequencer", "aiso_por", ".model")
OUTPUTS = ("sleep", "iso", "ret", "cs")


def run_sequencer(tmp_path, root, retain=True):
    """The checkerboard's clock, request and sequencer lines alone, without the macro; returns the
    level of each analog sequencer output at the start and the times at which it crosses half the
    supply, rising and falling."""
    lines = [line for line in macro_bench.build_checkerboard(retain=retain).splitlines()
             if line.startswith(SEQUENCER_LINES)]
    build = macro_bench.sequencer_build(macro_bench.FUNCTIONAL_TRTOL).replace("$ROOT", str(root))
    deck = "\n".join(["sequencer alone", f".param vdd={VDD}", "vdd vdd 0 {vdd}", *lines, ".control",
                      "set num_threads=1", build, "tran 20p 680n",
                      "wrdata edges.txt " + " ".join(f"v({name}_seq)" for name in OUTPUTS), ".endc", ".end"])
    (tmp_path / "sequencer.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sequencer.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    crossings = {name: [] for name in OUTPUTS}
    starts = {}
    path = tmp_path / "edges.txt"
    rows = [[float(x) for x in line.split()] for line in path.read_text().splitlines()] if path.exists() else []
    if rows:
        starts = {name: rows[0][2 * index + 1] > VDD / 2 for index, name in enumerate(crossings)}
    for before, after in zip(rows, rows[1:]):
        for index, name in enumerate(crossings):
            was, now = before[2 * index + 1] > VDD / 2, after[2 * index + 1] > VDD / 2
            if was != now:
                crossings[name].append((round(after[0] * 1e9, 2), now))
    return starts, crossings, result.returncode


def follows(crossings, edges):
    """Every crossing comes within 0.5 ns after its clock edge (ns), in the given direction."""
    return (len(crossings) == len(edges)
            and all(0 < time - edge < 0.5 and rise == up for (time, rise), (edge, up) in zip(crossings, edges)))


def test_sequencer_runs_the_checkerboard_sequence(tmp_path):
    starts, crossings, code = run_sequencer(tmp_path, ROOT)
    assert code == 0

    # ISO is high from the operating point on, through the sequencer's reset, until the second edge
    assert starts == {"sleep": False, "iso": True, "ret": False, "cs": False}
    assert follows(crossings["iso"], [(20, False), (520, True), (620, False)])

    # power down after the last write at 500 ns, wake from the request at 580.2 ns; RET rises an
    # edge after SLEEP and falls with it
    assert follows(crossings["sleep"], [(540, True), (600, False)])
    assert follows(crossings["ret"], [(560, True), (600, False)])

    # REQ rises at 25 and 610 ns; CS takes the first at once and waits for READY at 620 ns
    cs = crossings["cs"]
    assert len(cs) == 3 and cs[0][0] == pytest.approx(25, abs=0.5) and cs[0][1]
    assert follows(cs[1:], [(500, False), (620, True)])


def test_sequencer_in_light_sleep_keeps_ret_low(tmp_path):
    starts, crossings, code = run_sequencer(tmp_path, ROOT, retain=False)
    assert code == 0
    assert not starts["ret"] and crossings["ret"] == []
    assert follows(crossings["sleep"], [(540, True), (600, False)])


def test_sequencer_without_its_source_stops_the_run(tmp_path):
    _, crossings, code = run_sequencer(tmp_path, tmp_path)
    assert code != 0
    assert crossings == {name: [] for name in OUTPUTS}


def test_checkerboard_takes_sleep_iso_and_cs_from_the_sequencer():
    deck = macro_bench.build_checkerboard()
    assert not re.search(r"(?m)^v(sleep|iso|cs) ", deck)
    for pin in OUTPUTS:
        assert re.search(rf"(?m)^xbuf_{pin} {pin} {pin}_seq vdd 0 sg13g2_buf_\d+$", deck)
    assert re.search(r"(?m)^xsram clk cs we .* sleep iso ret vdd 0 sram16x16$", deck)
    control = deck[deck.index(".control"):]
    trtol = macro_bench.FUNCTIONAL_TRTOL
    assert control.index("iverilog") < control.index(f"set xtrtol={trtol}") < control.index("tran ")
    assert f".options trtol={trtol} klu" in deck
    for delay in re.findall(r"(?:rise_delay|fall_delay|t_rise|t_fall)=(\S+)", deck):
        assert float(delay) <= 0.1e-9
    assert float(re.search(r"d_cosim .* delay=(\S+)", deck)[1]) <= 0.3e-9


def test_checkerboard_reads_32_words_16_after_the_wake():
    deck = macro_bench.build_checkerboard()
    control = deck[deck.index(".control"):]
    before, after = control.split("let wake_ok = 0")
    assert before.count("meas tran qv find") == 256 and after.count("meas tran qv find") == 256
    # the first read after the wake is at 640 ns, checked 0.5 ns before the next edge at 660 ns
    assert re.search(r"meas tran qv find v\(q0\) at=659.5000n", after)
    assert control.index("let wake_ok = 0") < control.index('echo "wake_bits_ok')
    assert "tran 500p 810.0000n 0 500p\n" in control and " uic" not in control


@pytest.mark.parametrize("inverse", [True, False])
def test_checkerboard_starts_from_either_contents(inverse):
    deck = macro_bench.build_checkerboard(start_inverse=inverse)
    # word 0 of the checkerboard holds 0 in bit 0, of its inverse 1
    one = "{vdd}" if inverse else "{0}"
    assert f".ic v(xsram.xcolumn0.xcell0_q)={one} " in deck


def start_deck(levels, words):
    """Sources at the nodes that start_check reads, at the levels given (missing nodes left out)."""
    nodes, check = macro_bench.start_check(words)
    names = [node[2:-1] for node in nodes]
    sources = [f"v{index} {name} 0 {levels[name]}" for index, name in enumerate(names) if name in levels]
    return sources, check, names


def expected_levels(words):
    levels = {"xsram.vddp": VDD}
    for bit in range(16):
        levels[f"xsram.xlatch{bit}.qn"], levels[f"xsram.xlatch{bit}.qp"] = VDD, 0
        for word, value in words.items():
            one = value >> bit & 1
            levels[macro_bench.CELL_NODE.format(bit=bit, word=word, side="q")] = VDD if one else 0
            levels[macro_bench.CELL_NODE.format(bit=bit, word=word, side="qb")] = 0 if one else VDD
    return levels


def run_start(tmp_path, levels, words):
    sources, check, _ = start_deck(levels, words)
    deck = "\n".join(["start check", f"vdd vdd 0 {VDD}", *sources, ".control", "set num_threads=1", "tran 1n 2n",
                      check, 'echo "passed = 1"', ".endc", ".end"])
    (tmp_path / "start.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "start.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout


WORDS = {3: 0x5555, 12: 0xA5A5}


def test_start_check_passes_the_initial_state(tmp_path):
    code, out = run_start(tmp_path, expected_levels(WORDS), WORDS)
    assert code == 0 and "passed = 1" in out


@pytest.mark.parametrize("node", ["xsram.xcolumn1.xcell3_q", "xsram.xcolumn0.xcell12_qb", "xsram.xlatch5.qp"])
def test_start_check_stops_on_a_flipped_latch(tmp_path, node):
    levels = expected_levels(WORDS)
    levels[node] = VDD - levels[node]
    code, out = run_start(tmp_path, levels, WORDS)
    assert code != 0 and "passed" not in out
    assert "operating point: 1 supplies or latches away" in out


def test_start_check_stops_on_a_low_periphery_supply(tmp_path):
    levels = expected_levels(WORDS)
    levels["xsram.vddp"] = 0.5
    code, out = run_start(tmp_path, levels, WORDS)
    assert code != 0 and "passed" not in out


def test_start_check_stops_on_a_missing_node(tmp_path):
    levels = expected_levels(WORDS)
    del levels["xsram.xcolumn7.xcell12_q"]
    code, out = run_start(tmp_path, levels, WORDS)
    assert code != 0 and "passed" not in out


def rail_sources(back_at=10.5, ret_falls=True):
    ret = f"pwl(0 0 2n 0 2.1n {VDD}" + (f" 10n {VDD} 10.1n 0)" if ret_falls else ")")
    return "\n".join([f"vret ret 0 {ret}",
                      f"vvssa xsram.vssa 0 pwl(0 0 2n 0 5n 0.3 {back_at}n 0.3 {back_at + 2}n 0)"])


def test_rail_return_known_answer(tmp_path):
    figures, _ = measure(tmp_path, rail_sources(), 20, macro_bench.rail_lines(5e-9, 20e-9))
    # RET at half supply at 10.05 ns, VSSA at 10 mV at 12.5 - 2 / 30 ns
    assert figures["t_vssa_ns"] == pytest.approx(12.5 - 2 / 30 - 10.05, abs=0.01)
    assert figures["vssa_ret_mv"] == pytest.approx(300, abs=1)


def test_rail_return_slow_rail_gives_the_longer_time(tmp_path):
    figures, _ = measure(tmp_path, rail_sources(back_at=14.5), 20, macro_bench.rail_lines(5e-9, 20e-9))
    assert figures["t_vssa_ns"] == pytest.approx(16.5 - 2 / 30 - 10.05, abs=0.01)


def test_rail_return_without_ret_falling_prints_nothing(tmp_path):
    figures, _ = measure(tmp_path, rail_sources(ret_falls=False), 20, macro_bench.rail_lines(5e-9, 20e-9))
    assert not {"t_vssa_ns", "vssa_ret_mv"} & set(figures)


def test_rail_return_with_vssa_never_back_prints_nothing(tmp_path):
    figures, _ = measure(tmp_path, rail_sources(back_at=30), 20, macro_bench.rail_lines(5e-9, 20e-9))
    assert not {"t_vssa_ns", "vssa_ret_mv"} & set(figures)


SLEEP_WORDS = {0: 0x0001}


def sleep_sources(flipped=None, drift=False, vssa=0.2, settles=True, pin_leak="0", back_ohms=None,
                  lost_high=None, header_retention="50n"):
    """Stand-in for the macro in the sleep bench: FEN low only with SLEEP and RET high, VSSA at vssa
    in retention, 1 uA into the array (0.4 uA in retention) and 0.2 uA elsewhere from VDD, and 50 nA
    of header leakage into VDDP, which settles at 50 mV on 1 Mohm of periphery (or, with settles
    false, against a constant 10 nA, so that it has no settled level). flipped names a cell or latch
    whose state flips in retention, drift lets VSSA climb through the transient. Each of WE, A and D
    draws pin_leak (an expression in amperes) at VDD, and with back_ohms each reaches VDDP through
    that resistance; lost_high names a latch that flips once WE is high. header_retention is the
    header's leakage in retention."""
    sleep, ret = "(v(sleep) / v(vdd))", "(v(ret) / v(vdd))"
    retention = f"({sleep} * {ret})"
    periphery = "rperiphery xsram.vddp 0 1meg" if settles else "iperiphery xsram.vddp 0 10n"
    lines = [macro_bench.supplies(sleep="{vdd}", iso="{vdd}"), f".param vdd={VDD}",
             f"bfen xsram.fen 0 V = v(vdd) * (1 - {retention})",
             f"bheader vdd xsram.vddp I = 50n + ({header_retention} - 50n) * {retention}", periphery,
             macro_bench.vddp_hold(),
             f"bvssa xsram.vssa 0 V = {retention} * ({vssa}" + (" + 1e6 * time)" if drift else ")"),
             f"barray vdd 0 I = 1u - 0.6u * {retention}", "bother vdd 0 I = 0.2u"]
    for pin in macro_bench.HELD_PINS:
        lines += [f"v{pin} {pin} 0 0", f"bleak{pin} {pin} 0 I = ({pin_leak}) * v({pin}) / v(vdd)"]
        if back_ohms:
            lines.append(f"rback{pin} {pin} xsram.vddp {back_ohms}")
    for index, (high, low) in enumerate(macro_bench.state_pairs(SLEEP_WORDS)):
        level = f"v(vdd) * (1 - {retention})" if high == flipped else "v(vdd)"
        if high == lost_high:
            level = "v(vdd) * (1 - v(we) / v(vdd))"
        lines += [f"bhigh{index} {high} 0 V = {level}", f"vlow{index} {low} 0 0"]
    return "\n".join(lines)


def run_sleep(tmp_path, sources):
    return run(tmp_path, sources.replace("vdd vdd 0 {vdd}\n", ""), macro_bench.sleep_control(SLEEP_WORDS))


def test_sleep_modes_known_answer(tmp_path):
    figures, _ = run_sleep(tmp_path, sleep_sources())
    assert figures["modes_ok"] == 3
    # standby: VDDP held at VDD by the bench source, which feeds the 1 Mohm periphery less the header
    assert figures["ileak_standby_ua"] == pytest.approx(1.2 + 1.2 - 0.05 + 0.05, rel=1e-2)
    assert figures["vddp_standby_mv"] == pytest.approx(1200, rel=1e-2)
    assert figures["ileak_light_ua"] == pytest.approx(1.25, rel=1e-2)
    assert figures["vddp_light_mv"] == pytest.approx(50, rel=1e-2)
    assert figures["ileak_ua"] == pytest.approx(0.65, rel=1e-2)
    assert figures["vssa_mv"] == pytest.approx(200, rel=1e-3)
    assert figures["vddp_mv"] == pytest.approx(50, rel=1e-2)
    assert figures["vssa_light_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("header", [20, 80])
def test_sleep_retention_settles_at_its_own_level(tmp_path, header):
    figures, _ = run_sleep(tmp_path, sleep_sources(header_retention=f"{header}n"))
    assert figures["modes_ok"] == 3
    assert figures["vddp_light_mv"] == pytest.approx(50, rel=1e-2)
    assert figures["vddp_mv"] == pytest.approx(header, rel=1e-2)
    assert figures["ileak_ua"] == pytest.approx(0.6 + header / 1000, rel=1e-2)


@pytest.mark.parametrize("flipped", ["xsram.xlatch3.qn", macro_bench.CELL_NODE.format(bit=0, word=0, side="q")])
def test_sleep_retention_with_a_flipped_latch_is_no_mode(tmp_path, flipped):
    figures, _ = run_sleep(tmp_path, sleep_sources(flipped=flipped))
    assert figures["modes_ok"] == 2
    assert "ileak_ua" not in figures
    assert figures["ileak_light_ua"] == pytest.approx(1.25, rel=1e-2)


def test_sleep_retention_with_an_unsettled_rail_is_no_mode(tmp_path):
    figures, _ = run_sleep(tmp_path, sleep_sources(drift=True))
    assert figures["modes_ok"] == 2
    assert not {"ileak_ua", "vssa_mv"} & set(figures)


def test_sleep_without_a_settled_vddp_counts_standby_alone(tmp_path):
    figures, _ = run_sleep(tmp_path, sleep_sources(settles=False))
    assert figures["modes_ok"] == 1
    assert "ileak_standby_ua" in figures
    assert not {"ileak_light_ua", "ileak_ua"} & set(figures)


PINS = len(macro_bench.HELD_PINS)


def test_inputs_high_known_answer(tmp_path):
    figures, _ = run_sleep(tmp_path, sleep_sources(pin_leak="1n"))
    assert figures["modes_ok"] == 3
    assert figures["ipins_high_light_na"] == pytest.approx(PINS, rel=1e-2)
    assert figures["ipins_high_na"] == pytest.approx(PINS, rel=1e-2)
    assert figures["ileak_high_light_ua"] == pytest.approx(1.25, rel=1e-2)
    assert figures["ileak_high_ua"] == pytest.approx(0.65, rel=1e-2)
    assert figures["vddp_high_mv"] == pytest.approx(50, rel=1e-2)
    assert figures["inputs_high_excess_na"] == pytest.approx(PINS, rel=1e-2)


@pytest.mark.parametrize("leaks", [(1, 3), (3, 1)])
def test_inputs_high_takes_the_larger_mode(tmp_path, leaks):
    light, retention = leaks
    ret = "(v(ret) / v(vdd))"
    pin_leak = f"{light}n + ({retention}n - {light}n) * {ret}"
    figures, _ = run_sleep(tmp_path, sleep_sources(pin_leak=pin_leak))
    assert figures["ipins_high_light_na"] == pytest.approx(light * PINS, rel=1e-2)
    assert figures["ipins_high_na"] == pytest.approx(retention * PINS, rel=1e-2)
    assert figures["inputs_high_excess_na"] == pytest.approx(max(leaks) * PINS, rel=1e-2)


def test_inputs_high_back_power_is_taken_with_vddp_free(tmp_path):
    ohms = 100e3
    figures, _ = run_sleep(tmp_path, sleep_sources(back_ohms=ohms))
    # VDDP with the pins at VDD through their resistors, the header's 50 nA and the 1 Mohm periphery
    conductance = PINS / ohms
    vddp = (VDD * conductance + 50e-9) / (conductance + 1e-6)
    pins = (VDD - vddp) * conductance
    assert figures["vddp_high_mv"] == pytest.approx(vddp * 1e3, rel=1e-2)
    assert figures["ipins_high_na"] == pytest.approx(pins * 1e9, rel=1e-2)
    assert figures["inputs_high_excess_na"] == pytest.approx(pins * 1e9, rel=2e-2)
    assert figures["inputs_high_excess_na"] > 1000


def test_inputs_high_with_a_lost_latch_prints_no_excess(tmp_path):
    figures, _ = run_sleep(tmp_path, sleep_sources(lost_high="xsram.xlatch3.qn"))
    assert figures["modes_ok"] == 3
    assert not {"ileak_high_ua", "ileak_high_light_ua", "inputs_high_excess_na"} & set(figures)


def test_inputs_high_without_a_settled_vddp_prints_no_excess(tmp_path):
    figures, _ = run_sleep(tmp_path, sleep_sources(settles=False, pin_leak="1n"))
    assert "inputs_high_excess_na" not in figures


def test_sleep_deck_holds_vddp_and_the_stored_states():
    deck = macro_bench.build_sleep()
    assert re.search(r"(?m)^xsram clk .* sleep iso ret vdd 0 sram16x16$", deck)
    assert "\nvhold vdd vddp_hold 0\nbhold vddp_hold xsram.vddp I = " in deck
    control = deck[deck.index(".control"):]
    assert [line for line in control.splitlines() if line.startswith("alter vsleep") or line.startswith("alter vret")] == [
        "alter vsleep dc = 0", "alter vret dc = 0", "alter vsleep dc = $&const.supply", "alter vret dc = 0",
        "alter vsleep dc = $&const.supply", "alter vret dc = $&const.supply"]
    # each stored state is held by a tie of its high node to VDD, with no initial conditions, so
    # the low node finds VSSA; ngspice's transient operating point is off
    assert ".ic " not in deck
    assert len(re.findall(r"(?m)^rtie\d+ xsram\.xcolumn\d+\.xcell\d+_qb? vdd 1000$", deck)) == 256
    assert len(re.findall(r"(?m)^rtie\d+ xsram\.xlatch\d+\.qn vdd 1000$", deck)) == 16
    assert control.index("optran 1 1 1 0 1e-6 0") < min(control.index("op\n"), control.index("tran 100p"))
    # WE, A and D go high in each power-down mode with VDDP let go, and back to 0 with VDDP held
    holds = [line for line in control.splitlines() if line.startswith("alter @vholding")]
    assert holds == [f"alter @vholding[pwl] = {macro_bench.HOLD_RELEASED}",
                     f"alter @vholding[pwl] = {macro_bench.HOLD_KEPT}"] * 2
    for pin in macro_bench.HELD_PINS:
        assert control.count(f"alter v{pin} dc = $&const.supply") == 2
        assert control.count(f"alter v{pin} dc = 0") == 2
    assert not re.search(r"(?m)^alter v(cs|clk) ", control)


def test_sleep_deck_with_cs_high_raises_cs_with_the_other_pins():
    deck = macro_bench.build_sleep(cs_high=True)
    control = deck[deck.index(".control"):]
    for pin in ["cs"] + macro_bench.HELD_PINS:
        assert control.count(f"alter v{pin} dc = $&const.supply") == 2
        assert control.count(f"alter v{pin} dc = 0") == 2
    assert "i(vcs) + i(vwe)" in control
    assert not re.search(r"(?m)^alter vclk ", control)
