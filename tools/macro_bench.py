#!/usr/bin/env python3
"""Write the macro benches (benches/checkerboard.sp, read.sp, power.sp, sleep.sp, energy.sp,
readyield.sp)."""

import argparse
import pathlib
import re

WORDS = 16
BITS = 16
EDGE = 100e-12
R_SOURCE = 1000
# a cell's storage node in the drawn column, whose extracted netlist is flat (xcell3_q)
CELL_NODE = "xsram.xcolumn{bit}.xcell{word}_{side}"


def checkerboard(word, inverse=False):
    value = sum(((word + bit) % 2) << bit for bit in range(BITS))
    return value ^ 0xFFFF if inverse else value


def seconds(value):
    return f"{value * 1e9:.4f}n"


def number(value):
    return f"{value:.6e}"


class Stimulus:
    """Cycle list turned into PWL sources; inputs move half a period before their edge."""

    def __init__(self, period, first_edge):
        self.period = period
        self.first_edge = first_edge
        self.cycles = []
        self.lengths = []

    def edge(self, cycle):
        return self.first_edge + sum(self.lengths[:cycle])

    def length(self, cycle):
        return self.lengths[cycle]

    def add(self, op, address=0, data=0, period=None):
        self.cycles.append((op, address, data))
        self.lengths.append(period or self.period)
        return len(self.cycles) - 1

    def levels(self, pin):
        values = []
        for op, address, data in self.cycles:
            if pin == "CS":
                values.append(op != "idle")
            elif pin == "WE":
                values.append(op == "write")
            elif pin.startswith("A"):
                values.append(bool(address >> int(pin[1:]) & 1))
            else:
                values.append(bool(data >> int(pin[1:]) & 1))
        return values

    def change(self, cycle):
        before = self.lengths[cycle - 1] if cycle else self.period
        return self.edge(cycle) - before / 2

    def pwl(self, name, node, values, initial=False):
        points = [(0.0, initial)]
        level = initial
        for cycle, value in enumerate(values):
            if value == level:
                continue
            change = self.change(cycle)
            points.append((change - EDGE / 2, level))
            points.append((change + EDGE / 2, value))
            level = value
        text = " ".join(f"{seconds(t)} {{{'vdd' if v else '0'}}}" for t, v in points)
        return f"v{name} {name}_src 0 pwl({text})\nr{name} {name}_src {node} {R_SOURCE}"

    def clock(self, stop):
        if len(set(self.lengths)) > 1:
            return self.clock_pwl()
        high = self.period / 2 - EDGE
        return (f"vclk clk_src 0 pulse(0 {{vdd}} {seconds(self.first_edge - EDGE / 2)} "
                f"{seconds(EDGE)} {seconds(EDGE)} {seconds(high)} {seconds(self.period)})\n"
                f"rclk clk_src clk {R_SOURCE}")

    def clock_pwl(self):
        """Clock of cycles with their own periods, high for the first half of each."""
        points = [(0.0, False)]
        for cycle in range(len(self.cycles)):
            rise, fall = self.edge(cycle), self.edge(cycle) + self.length(cycle) / 2
            points += [(rise - EDGE / 2, False), (rise + EDGE / 2, True),
                       (fall - EDGE / 2, True), (fall + EDGE / 2, False)]
        text = " ".join(f"{seconds(t)} {{{'vdd' if v else '0'}}}" for t, v in points)
        return f"vclk clk_src 0 pwl({text})\nrclk clk_src clk {R_SOURCE}"

    def inputs(self, request="cs"):
        """Sources of every input pin; request names the source that carries the CS levels."""
        pins = ["CS", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(BITS)]
        names = {pin: pin.lower() for pin in pins}
        names["CS"] = request
        return "\n".join(self.pwl(names[pin], names[pin], self.levels(pin)) for pin in pins)


def macro_instance(model="sram16x16"):
    pins = (["clk", "cs", "we"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(BITS)]
            + [f"q{i}" for i in range(BITS)] + ["sleep", "iso", "ret", "vdd", "0"])
    loads = "\n".join(f"xload{i} ql{i} q{i} vload 0 sg13g2_inv_1" for i in range(BITS))
    return (f"xsram " + " ".join(pins) + f" {model}\n"
            "* kit inverter on every output, on a supply of its own\n" + loads)


def preload(words, cell_node=CELL_NODE):
    """Initial state of the array and of the output latches (Q low), so no latch starts balanced."""
    lines = [f".ic v(xsram.xlatch{bit}.qn)={{vdd}} v(xsram.xlatch{bit}.qp)=0" for bit in range(BITS)]
    for word, value in words.items():
        for bit in range(BITS):
            one = value >> bit & 1
            q = cell_node.format(bit=bit, word=word, side="q")
            qb = cell_node.format(bit=bit, word=word, side="qb")
            lines.append(f".ic v({q})={{{'vdd' if one else '0'}}} "
                         f"v({qb})={{{'0' if one else 'vdd'}}}")
    return "\n".join(lines)


def check_lines(checks, counter="ok"):
    """Each check is (time, bit, expected); counts the bits read back right into counter. A low Q
    can sit a few hundred nanovolts below ground, and -1 marks a value that was not found."""
    lines = [f"let {counter} = 0", "let vhalf = v(vdd)[0] / 2"]
    for time, bit, expected in checks:
        lines.append("let qv = -1")
        lines.append(f"meas tran qv find v(q{bit}) at={seconds(time)}")
        if expected:
            lines.append(f"if qv > vhalf * 1.6\n  let {counter} = {counter} + 1\nend")
        else:
            lines.append(f"if qv > -vhalf * 0.4 and qv < vhalf * 0.4\n  let {counter} = {counter} + 1\nend")
    return "\n".join(lines)


def read_checks(stimulus, cycle, value, margin):
    time = stimulus.edge(cycle) + stimulus.length(cycle) - margin
    return [(time, bit, value >> bit & 1) for bit in range(BITS)]


# Step control of the checkerboard, which judges bits: trtol 30 against ngspice's 7, at the
# sign-off's reltol 1e-4. trtol 50 or reltol 1e-3 lets a Newton iterate run away to NaN, which ends
# the run (doc/notes/timestep_too_small.md). ngspice takes trtol to 1 in a circuit with XSPICE
# devices unless xtrtol is set, so the checkerboard under the sequencer sets it to the same value.
FUNCTIONAL_TRTOL = 30
FUNCTIONAL_OPTIONS = f".options trtol={FUNCTIONAL_TRTOL} klu"
# The power bench takes the checkerboard's step control: side by side at tt it gave 138.649 uA
# against 138.673 uA with the sign-off's own, in 290 s of CPU against 513 s.
POWER_OPTIONS = FUNCTIONAL_OPTIONS
# The read and read yield benches keep ngspice's own step control. From an operating point that
# needed gmin stepping, Sparse took 0.6 s an iteration at ss against 20 ms with KLU, so they take
# KLU (doc/notes/bench_start.md).
READ_OPTIONS = ".options klu"
# The energy bench stopped at tt on a Newton runaway near 35.3 ns with the power bench's options and
# with ngspice's own step control, once the control had its read sense gate; with abstol at 100 pA,
# which its nine ammeters' branch currents must otherwise settle to within 1 pA, it ran past that
# point at both, and to the end at trtol 30 with its average current within 0.2 % of the power
# bench's (doc/notes/flipping_writes.md).
ENERGY_OPTIONS = f"{POWER_OPTIONS} abstol=1e-10"


def tran_line(stop):
    """Transient from its operating point, found with every preloaded cell and output latch held at
    its initial condition, so the periphery starts at its active levels rather than powering up
    from 0 V. The largest step is 500 ps; left to itself, ngspice takes tstop/50, which is longer
    than a 10 ns cycle."""
    return f"tran 500p {seconds(stop)} 0 500p"


def start_check(words, cell_node=CELL_NODE, supply="xsram.vddp"):
    """Nodes to save, and control lines that end the run unless its first point, the operating
    point, holds VDDP at the supply and every preloaded cell and output latch at its initial state.
    A failed operating point can end as a transient one with latches anywhere, so it fails here."""
    pairs = state_pairs(words, cell_node)
    nodes = [f"v({supply})"] + [f"v({node})" for pair in pairs for node in pair]
    # nodes are counted where they hold their state, so a node that is missing or can't be read
    # counts as away
    lines = ["let start_good = 0", "let level = -1", f"let level = v({supply})[0] / v(vdd)[0]",
             "if level > 0.95\n  let start_good = start_good + 1\nend"]
    for high, low in pairs:
        lines += ["let level = -1", f"let level = (v({high})[0] - v({low})[0]) / v(vdd)[0]",
                  "if level > 0.8\n  let start_good = start_good + 1\nend"]
    lines += [f"let start_bad = {len(pairs) + 1} - start_good",
              "if start_bad > 0\n"
              '  echo "operating point: $&start_bad supplies or latches away from the initial state"\n'
              "  quit 1\nend"]
    return nodes, "\n".join(lines)


def deck(title, body, control, options=None):
    options = f"{options}\n" if options else ""
    return (f"{title}\n* generated by tools/macro_bench.py; edit the generator, not this file\n"
            ".include sg13g2_stdcell.spice\n.include cells/column.sp\n.include cells/sram16x16.sp\n"
            f"{options}\n{body}\n\n.control\nset num_threads=1\n{control}\n"
            "* time points, iterations and analysis seconds, for doc/notes/cpu_time.md\n"
            "rusage traniter tranpoints trantime\n.endc\n.end\n")


def supplies(sleep="0", iso=None, ret="0"):
    """Bench supplies, with ISO held for the first 15 ns, which holds the control block in reset
    through the operating point and the first clock edge."""
    iso = iso or "pwl(0 {vdd} 15n {vdd} 15.1n 0)"
    return ("vdd vdd 0 {vdd}\nvload vload 0 {vdd}\n"
            f"vsleep sleep_src 0 {sleep}\nrsleep sleep_src sleep {R_SOURCE}\n"
            f"viso iso_src 0 {iso}\nriso iso_src iso {R_SOURCE}\n"
            f"vret ret_src 0 {ret}\nrret ret_src ret {R_SOURCE}")


def build_checkerboard(start_inverse=True, retain=True):
    """Checkerboard and its inverse under the wake-up sequencer, with a power-down between the
    inverse's writes and its reads, in retention or, with retain false, in light sleep.
    start_inverse picks the array's initial contents, the inverse (every first write flips) or the
    checkerboard itself."""
    fast, slow = 10e-9, 20e-9
    stimulus = Stimulus(period=fast, first_edge=10e-9)
    # the sequencer leaves reset at the first edge and lowers ISO at the second
    for _ in range(2):
        stimulus.add("idle")
    read_checks_before, wake_checks = [], []
    for word in range(WORDS):
        stimulus.add("write", word, checkerboard(word))
    for word in range(WORDS):
        cycle = stimulus.add("read", word)
        read_checks_before += read_checks(stimulus, cycle, checkerboard(word), 0.5e-9)
    for word in range(WORDS - 1):
        stimulus.add("write", word, checkerboard(word, inverse=True))

    # 50 MHz from the sleep request: the last write at the last ready edge, ISO and SLEEP up an
    # edge apart, the request falling 0.2 ns after an edge (the worst phase), SLEEP down at the
    # next edge and ISO a period later
    last_write = stimulus.add("write", WORDS - 1, checkerboard(WORDS - 1, inverse=True), period=slow)
    for _ in range(5):
        stimulus.add("idle", period=slow)
    request = stimulus.edge(last_write + 4) + 0.2e-9
    # REQ of the first read goes up half a period before READY does, so CS waits for READY
    stimulus.add("held", 1, period=slow)
    # the first read after the wake turns every output: Q still holds word 15's checkerboard
    first_read = stimulus.add("read", 1, period=slow)
    wake_checks += read_checks(stimulus, first_read, checkerboard(1, inverse=True), 0.5e-9)
    for word in [0] + list(range(2, WORDS)):
        cycle = stimulus.add("read", word)
        wake_checks += read_checks(stimulus, cycle, checkerboard(word, inverse=True), 0.5e-9)
    stop = stimulus.edge(len(stimulus.cycles))

    # d_cosim passes level changes only, so RST_N starts high and falls to give the reset an edge
    reset = pulse_train([(0, True), (1e-9, False), (stimulus.edge(0) / 2, True)])
    sleep_request = pulse_train([(0, False), (stimulus.change(last_write), True), (request, False)])
    bleed = pulse_train([(0, False), (stimulus.edge(last_write + 2) + 2e-9, True),
                         (stimulus.edge(last_write + 4) - 2e-9, False)])
    start = {word: checkerboard(word, inverse=start_inverse) for word in range(WORDS)}
    body = "\n".join([
        "vdd vdd 0 {vdd}\nvload vload 0 {vdd}",
        stimulus.clock(stop), stimulus.inputs(request="req"),
        "* wake-up sequencer in Icarus, on the bench clock",
        sequencer(reset, sleep_request, retain),
        "* kit cells on VDD between the sequencer and the macro",
        "xbuf_sleep sleep sleep_seq vdd 0 sg13g2_buf_2",
        "xbuf_ret ret ret_seq vdd 0 sg13g2_buf_2",
        "* ISO resets every register of the control block and clamps 17 rows and 16 latches",
        "xbuf_iso iso iso_seq vdd 0 sg13g2_buf_4",
        "xbuf_cs cs cs_seq vdd 0 sg13g2_buf_2",
        "* bench bleeder: stands for the periphery leakage of a long sleep, so VDDP starts the wake from 0 V",
        f"vbleed bleed 0 {bleed}",
        "xbleed xsram.vddp bleed 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.6u ps=8.6u",
        *vssa_push(), macro_instance(), preload(start)])

    waves = ["v(clk)", "v(xsram.wl0)", "v(xsram.bl0)", "v(xsram.blb0)", "v(xsram.sae)", "v(q0)"]
    wake_waves = ["v(clk)", "v(sleep)", "v(iso)", "v(xsram.vddp)", "v(cs)", "v(q1)", "v(ret)", "v(xsram.vssa)"]
    nodes, check = start_check(start)
    saved = waves[1:] + ["v(xsram.boost)", "v(sleep)", "v(iso)", "v(cs)", "v(ret)", "v(xsram.vssa)"] + nodes
    control = "\n".join([
        sequencer_build(FUNCTIONAL_TRTOL), save_lines(saved), tran_line(stop), check,
        check_lines(read_checks_before, "read_ok"), check_lines(wake_checks, "wake_ok"),
        "let ok = read_ok + wake_ok",
        'echo "bits_ok = $&ok"', 'echo "wake_bits_ok = $&wake_ok"',
        settle_lines(stimulus.edge(first_read), stimulus.length(first_read), request, "t_wake_ns"),
        rail_lines(stimulus.edge(last_write + 4), stimulus.edge(last_write + 6)) if retain else "",
        "* the first write, to word 0",
        write_timing_lines(stimulus.edge(2), fast),
        "* waveforms for the datasheet plots", "set wr_singlescale",
        "wrdata waves.txt " + " ".join(waves),
        "wrdata wake_waves.txt " + " ".join(wake_waves)])
    contents = "its inverse" if start_inverse else "the checkerboard"
    mode = "retention" if retain else "light sleep"
    return deck(f"checkerboard: whole macro writes and reads a checkerboard and its inverse, with a power-down "
                f"in {mode} and wake-up under the sequencer before the last reads; the array starts with {contents}",
                body, control, FUNCTIONAL_OPTIONS)


# VSSA rises only by the array's leakage, in microseconds at ff and up to seconds at ss and cold, so a
# bench source takes it to its retention level while RET is high. It pulls VSSA towards VSSA_PUSH_V
# through VSSA_PUSH_OHM, tens of microamps against the array's leakage of 0.5 uA or less, and lets go
# when RET falls, so the footers alone bring VSSA back.
VSSA_PUSH_V = 0.30
VSSA_PUSH_OHM = 5000
RAIL_BACK_V = 0.01


def vssa_push():
    return ["* bench source: VSSA pushed to its retention level while RET is high (it rises by the",
            f"* array's leakage alone in microseconds to seconds); {VSSA_PUSH_V} V is at or above the settled level",
            "* of the sleep bench at every corner, so the cells hold on a lower supply than a real sleep gives",
            f"bpush xsram.vssa 0 I = v(ret) / v(vdd) * (v(xsram.vssa) - {VSSA_PUSH_V}) / {VSSA_PUSH_OHM}"]


def rail_lines(start, stop):
    """VSSA just before RET falls, and the time from RET's fall to VSSA back within RAIL_BACK_V of
    VSS, both in the window from start to stop."""
    window = f"from={seconds(start)} to={seconds(stop)}"
    return "\n".join([
        "let tret = -1", "let tback = -1", "let vrail = -1",
        f"meas tran tret when v(ret)=vhalf fall=1 {window}",
        "if tret > 0",
        "  meas tran vrail find v(xsram.vssa) at=tret",
        f"  meas tran tback when v(xsram.vssa)={RAIL_BACK_V} fall=1 from=tret to={seconds(stop)}",
        "end",
        f"if tret > 0 and tback > tret and vrail > {2 * RAIL_BACK_V}",
        "  let t_vssa_ns = (tback - tret) * 1e9", "  let vssa_ret_mv = vrail * 1e3",
        '  echo "t_vssa_ns = $&t_vssa_ns"', '  echo "vssa_ret_mv = $&vssa_ret_mv"',
        "end"])


def save_lines(extra=()):
    nodes = ["v(vdd)", "i(vdd)", "v(clk)"] + [f"v(q{bit})" for bit in range(BITS)] + list(extra)
    return "save " + " ".join(nodes)


def access_lines(edge, period, bits=BITS):
    """CLK rise at its pin to the last output crossing 50 %, printed as tacc_ns if every output moved."""
    lines = ["let worst = 0", "let found = 0", "let tclk = -1",
             f"meas tran tclk when v(clk)=vhalf rise=1 from={seconds(edge - 1e-9)} to={seconds(edge + period)}"]
    for bit in range(bits):
        lines.append("let tq = -1")
        lines.append(f"meas tran tq when v(q{bit})=vhalf cross=1 from={seconds(edge)} "
                     f"to={seconds(edge + period)}")
        lines.append("if tq > 0\n  let found = found + 1\n  if tq > worst\n    let worst = tq\n  end\nend")
    lines.append(f"if found = {bits} and tclk > 0\n  let tacc = (worst - tclk) * 1e9\n"
                 '  echo "tacc_ns = $&tacc"\nend')
    return "\n".join(lines)


def split_lines(edge, bits=BITS):
    """Smallest bitline split of any column at the rising SAE edge, printed as split_mv."""
    lines = ["let tsae = -1", f"meas tran tsae when v(xsram.sae)=vhalf rise=1 from={seconds(edge)}",
             "let split = 10", "if tsae > 0"]
    for bit in range(bits):
        lines.append(f"  meas tran vbl find v(xsram.bl{bit}) at=tsae")
        lines.append(f"  meas tran vblb find v(xsram.blb{bit}) at=tsae")
        lines.append("  if abs(vbl - vblb) < split\n    let split = abs(vbl - vblb)\n  end")
    lines.append("  let split_mv = split * 1000\n  echo \"split_mv = $&split_mv\"\nend")
    return "\n".join(lines)


def write_timing_lines(edge, period, row=0):
    """Wordline width, wordline rise to BOOST rise, and the lowest VDDP in the write cycle at edge,
    the waveforms that the wmargin bench copies from the macro at sf."""
    window = f"from={seconds(edge)} to={seconds(edge + period)}"
    return "\n".join([
        "let twr = -1", "let twf = -1", "let tbr = -1",
        f"meas tran twr when v(xsram.wl{row})=vhalf rise=1 {window}",
        f"meas tran twf when v(xsram.wl{row})=vhalf fall=1 {window}",
        f"meas tran tbr when v(xsram.boost)=vhalf rise=1 {window}",
        f"meas tran vddp_min_v min v(xsram.vddp) {window}",
        "if twr > 0 and twf > twr and tbr > twr",
        "  let t_wl_high_ns = (twf - twr) * 1e9",
        "  let t_wl_boost_ns = (tbr - twr) * 1e9",
        '  echo "t_wl_high_ns = $&t_wl_high_ns"',
        '  echo "t_wl_boost_ns = $&t_wl_boost_ns"',
        '  echo "vddp_min_v = $&vddp_min_v"',
        "end"])


def settle_lines(start, window, reference, name, bits=BITS):
    """Time from reference to the last 50 % crossing of any output within the window."""
    lines = ["let last = 0", "let found = 0"]
    for bit in range(bits):
        lines.append("let tq = -1")
        lines.append(f"meas tran tq when v(q{bit})=vhalf cross=last from={seconds(start)} "
                     f"to={seconds(start + window)}")
        lines.append("if tq > 0\n  let found = found + 1\n  if tq > last\n    let last = tq\n  end\nend")
    lines.append(f"if found = {bits}\n  let settle = (last - {number(reference)}) * 1e9\n"
                 f'  echo "{name} = $&settle"\nend')
    return "\n".join(lines)


def build_read():
    stimulus = Stimulus(period=20e-9, first_edge=10e-9)
    stimulus.add("idle")
    reads = [stimulus.add("read", word) for word in (10, 5, 10)]
    stop = stimulus.edge(len(stimulus.cycles))
    words = {word: checkerboard(word) for word in range(WORDS)}
    body = "\n".join([supplies(), stimulus.clock(stop), stimulus.inputs(), macro_instance(),
                      preload(words)])
    sense = ["v(xsram.sae)"] + [f"v(xsram.bl{bit}) v(xsram.blb{bit})" for bit in range(BITS)]
    waves = ["v(clk)", "v(xsram.wl5)", "v(xsram.bl0)", "v(xsram.blb0)", "v(xsram.sae)", "v(q0)"]
    nodes, check = start_check(words)
    lines = [save_lines(sense + waves[1:2] + nodes), tran_line(stop), check, "let vhalf = v(vdd)[0] / 2"]
    for cycle in reads[1:]:
        edge = stimulus.edge(cycle)
        lines.append(f"* read of word {stimulus.cycles[cycle][1]}")
        lines.append(access_lines(edge, stimulus.period))
        lines.append(split_lines(edge))
    lines += ["* waveforms for the datasheet plot", "set wr_singlescale", "wrdata waves.txt " + " ".join(waves)]
    return deck("read: read access of the macro, clock to data out, two reads that turn every output",
                body, "\n".join(lines), READ_OPTIONS)


# Three words written in turn, so that every write flips its word and also turns every data line;
# with two words, one write in two would leave the data lines as they were.
POWER_WORDS = (3, 12, 11)
# the averaging window of the power and energy benches opens at the third write, once the periphery
# has settled from reset
WINDOW_START = 5


def power_stimulus():
    """Six writes and six reads at 50 MHz, each read of the word just written. Every write puts the
    inverse of its word's contents into it. Returns the stimulus and the array's starting contents,
    the checkerboard, which gives word 12 the inverse of words 3 and 11."""
    stimulus = Stimulus(period=20e-9, first_edge=10e-9)
    stimulus.add("idle")
    contents = {word: checkerboard(word) for word in range(WORDS)}
    held = dict(contents)
    for index in range(6):
        word = POWER_WORDS[index % len(POWER_WORDS)]
        held[word] ^= 0xFFFF
        stimulus.add("write", word, held[word])
        stimulus.add("read", word)
    return stimulus, contents


def flip_checks(stimulus, contents, first, cell_node=CELL_NODE):
    """Every bit written from cycle first on, as (before, after, node, value): the cell's Q is taken
    at the write's clock edge and 0.5 ns before the next edge, and value is the bit written. A write
    that leaves any bit of its word as it was is refused."""
    held = dict(contents)
    checks = []
    for cycle, (op, word, data) in enumerate(stimulus.cycles):
        if op != "write":
            continue
        old, held[word] = held[word], data
        if cycle < first:
            continue
        if old ^ data != (1 << BITS) - 1:
            raise ValueError(f"the write of cycle {cycle} leaves bits of word {word} as they were "
                             f"({old:#06x} to {data:#06x})")
        before = stimulus.edge(cycle)
        after = before + stimulus.length(cycle) - 0.5e-9
        for bit in range(BITS):
            checks.append((before, after, cell_node.format(bit=bit, word=word, side="q"), data >> bit & 1))
    return checks


def flip_lines(checks):
    """Counts into flips the cells whose Q went from one rail to the other across their write. A
    measure that fails keeps the half supply that it starts from, which counts as neither rail; a
    low Q can sit a few hundred nanovolts below ground, so no sign is required of it."""
    lines = ["let flips = 0", "let vhalf = v(vdd)[0] / 2"]
    for before, after, node, value in checks:
        lines += ["let vbefore = vhalf", "let vafter = vhalf",
                  f"meas tran vbefore find v({node}) at={seconds(before)}",
                  f"meas tran vafter find v({node}) at={seconds(after)}"]
        low, high = ("vbefore", "vafter") if value else ("vafter", "vbefore")
        lines.append(f"if {low} < vhalf * 0.4 and {high} > vhalf * 1.6\n  let flips = flips + 1\nend")
    return "\n".join(lines)


def build_power():
    stimulus, contents = power_stimulus()
    start, stop = stimulus.edge(WINDOW_START), stimulus.edge(len(stimulus.cycles))
    flips = flip_checks(stimulus, contents, WINDOW_START)
    body = "\n".join([supplies(), stimulus.clock(stop), stimulus.inputs(), macro_instance(),
                      preload(contents)])
    cells = sorted({f"v({node})" for _, _, node, _ in flips})
    nodes, check = start_check(contents)
    control = "\n".join([
        save_lines(cells + [node for node in nodes if node not in cells]), tran_line(stop), check,
        "* every write in the window must flip every bit of its word",
        flip_lines(flips), 'echo "flips_ok = $&flips"',
        "let iavg = -1",
        f"meas tran iavg avg i(vdd) from={seconds(start)} to={seconds(stop)}",
        f"if iavg < 0 and flips = {len(flips)}\n  let idd = -iavg * 1e6\n  echo \"idd_ua = $&idd\"\nend"])
    return deck("power: supply current at 50 MHz, alternating reads and writes that flip every bit",
                body, control, POWER_OPTIONS)


# block that each supply port of a cell feeds in the energy bench; the columns' VDD is the array's,
# and their VDDP feeds the precharge, the write driver and the amplifier
SUPPLIES = ("VDD", "VDDP")
BLOCKS = {"column": {"VDD": "array", "VDDP": "column_periphery"},
          "control": {"VDD": "control", "VDDP": "control"},
          "row_decoder": {"VDD": "decoder", "VDDP": "decoder"},
          "output_latch": {"VDD": "latch"},
          "power_header": {"VDD": "header", "VDDP": "header"}}


def subcircuits(texts):
    """Ports and body lines of every .subckt in the given netlist texts, comments dropped."""
    found = {}
    for text in texts:
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
            ports = [word for word in match[2].split() if "=" not in word]
            body = [line.strip() for line in match[3].split("\n")
                    if line.strip() and not line.lstrip().startswith("*")]
            found[match[1]] = (ports, body)
    return found


def split_supplies(name, found):
    """Copy of subcircuit name in which every instance of a cell in BLOCKS takes each supply through
    a port of its own, named after the supply and the block (VDD_array, VDDP_control). The cells
    themselves are kept, so an extracted cell still takes the place of its schematic. Returns the
    copy's text, its ports and the branch ports. A supply left on any other line is refused, since
    its current would be in no branch."""
    ports, body = found[name]
    lines, branches = [], []
    for line in body:
        words = line.split()
        end = next((i for i, word in enumerate(words) if "=" in word), len(words))
        model, nodes = words[end - 1], words[1:end - 1]
        if words[0][0].lower() == "x" and model in BLOCKS:
            child_ports = found[model][0]
            if len(nodes) != len(child_ports):
                raise ValueError(f"{words[0]} gives {len(nodes)} nodes to the {len(child_ports)} ports of {model}")
            for index, (port, node) in enumerate(zip(child_ports, nodes)):
                if port not in BLOCKS[model]:
                    continue
                if node not in SUPPLIES:
                    raise ValueError(f"{words[0]} takes {port} from {node}, which is no supply")
                nodes[index] = f"{node}_{BLOCKS[model][port]}"
                branches.append(nodes[index])
            line = " ".join([words[0], *nodes, *words[end - 1:]])
        elif set(words[1:]) & set(SUPPLIES):
            raise ValueError(f"{words[0]} in {name} is on a supply but no block of the energy bench")
        lines.append(line)
    branches = list(dict.fromkeys(branches))
    new_ports = []
    for port in ports:
        if port in SUPPLIES:
            new_ports += [branch for branch in branches if branch.split("_", 1)[0] == port]
        else:
            new_ports.append(port)
    new_ports += [branch for branch in branches if branch not in new_ports]
    text = f".subckt {name}_split {' '.join(new_ports)}\n" + "\n".join(lines) + f"\n.ends {name}_split"
    return text, new_ports, branches


def charge_lines(branches, windows):
    """Charge that each supply branch draws in each window, as energy at the bench's VDD (pJ) or,
    for a window named idle, as average current (uA); blocks on two supplies are summed."""
    lines = ["let vsup = v(vdd)[0]"]
    blocks = list(dict.fromkeys(branch.split("_", 1)[1] for branch in branches))
    for window, (start, stop) in windows.items():
        for block in blocks + ["total"]:
            lines.append(f"let {window}_{block} = 0")
        lines.append(f"let {window}_found = 0")
        for branch in branches:
            block = branch.split("_", 1)[1]
            lines += [f"let q = 1",
                      f"meas tran q integ i(vammeter_{branch}) from={seconds(start)} to={seconds(stop)}",
                      "if q < 0.5",
                      f"  let {window}_{block} = {window}_{block} + q",
                      f"  let {window}_found = {window}_found + 1",
                      "end"]
            if branch.startswith("VDD_"):
                lines.append(f"let {window}_total = {window}_total + q")
        lines.append(f"if {window}_found = {len(branches)}")
        for block in blocks + ["total"]:
            if window == "idle":
                lines.append(f"  let figure = {window}_{block} / {number(stop - start)} * 1e6")
                lines.append(f'  echo "idle_ua_{block} = $&figure"')
            else:
                lines.append(f"  let figure = {window}_{block} * vsup * 1e12")
                lines.append(f'  echo "{window}_pj_{block} = $&figure"')
        lines.append("end")
    return "\n".join(lines)


def build_energy():
    here = pathlib.Path(__file__).resolve().parents[1] / "cells"
    found = subcircuits((here / f"{cell}.sp").read_text() for cell in ["sram16x16", *BLOCKS])
    netlist, ports, branches = split_supplies("sram16x16", found)
    stimulus, contents = power_stimulus()
    write, read = len(stimulus.cycles) - 2, len(stimulus.cycles) - 1
    start, stop = stimulus.edge(WINDOW_START), stimulus.edge(len(stimulus.cycles))
    flips = flip_checks(stimulus, contents, WINDOW_START)
    pins = {"VSS": "0"}
    instance = "xsram " + " ".join(pins.get(port, port.lower()) for port in ports) + " sram16x16_split"
    meters = "\n".join(f"vammeter_{branch} {branch.split('_', 1)[0].lower()} {branch.lower()} 0"
                       for branch in branches)
    loads = "\n".join(f"xload{i} ql{i} q{i} vload 0 sg13g2_inv_1" for i in range(BITS))
    body = "\n".join([
        supplies(), stimulus.clock(stop), stimulus.inputs(),
        "* the macro of cells/sram16x16.sp with a supply branch for each block; its columns are the",
        "* column cell itself, so the drawn column's extracted netlist takes their place",
        netlist, instance, "* bench ammeters, one a branch", meters,
        "* kit inverter on every output, on a supply of its own", loads,
        preload(contents)])
    windows = {"write": (stimulus.edge(write), stimulus.edge(write + 1)),
               "read": (stimulus.edge(read), stimulus.edge(read + 1)),
               "idle": (stimulus.edge(read) + 6e-9, stimulus.edge(read) + stimulus.period / 2 - 0.5e-9)}
    saved = " ".join(f"i(vammeter_{branch})" for branch in branches)
    cells = sorted({f"v({node})" for _, _, node, _ in flips})
    nodes, check = start_check(contents, supply="vddp")
    saved_nodes = " ".join(cells + [node for node in nodes if node not in cells + ["v(vddp)"]])
    control = "\n".join([
        f"save v(vdd) i(vdd) v(clk) v(vddp) {saved} {saved_nodes}", tran_line(stop), check,
        flip_lines(flips), 'echo "flips_ok = $&flips"',
        charge_lines(branches, windows),
        "let iavg = 1",
        f"meas tran iavg avg i(vdd) from={seconds(start)} to={seconds(stop)}",
        "if iavg < 0\n  let iavg_ua = -iavg * 1e6\n  echo \"iavg_ua = $&iavg_ua\"\nend"])
    return deck("energy: energy of a read and a write and the current between cycles, block by block",
                body, control, ENERGY_OPTIONS)


# read yield case: a cell 4 sigma weak in read current against an amplifier offset of its mean plus
# 4 sigma, both applied at the ports of column 0. The access device's sigma Vt is about 20 mV. The
# offset needed is 31.9 mV at ss and 32.5 mV at sf (32.7 at tt; saoffset on the extracted amplifier
# with the extracted bitline's 25.5 fF and the control's own sense gates, 100 samples, commit
# e3a2302), and the bench aims at 40 mV: an aim of 37 mV applied 31.4 mV at ss 85 C once the wordline
# enable had its 8 um pull-ups (extracted columns).
WEAK_WORDLINE_MV = 80
OFFSET_MV = 40
# the extracted bitline and the amplifier's inputs as the fixture's capacitor sees them: sized for
# 30 fF the fixture applied 24.5 mV of 34 at ss, and for 44 fF 34.1 mV of 36 at sf (readyield
# bench, extracted columns), so about 47 fF
FIXTURE_LOAD_FF = 47


def yield_lines(reads, start_level, bit=0):
    """Each read is (edge, period, expected, wordline, high, low, reference, kick): the weak cell's
    wordline at the column, the bitline that should stay high, the one that should fall, the high
    bitline of a column without the bench's offset, and the node that drives the offset capacitor.
    Counts Q right at the end of the cycle into ok and prints, once every read was measured, the
    smallest split at SAE (high minus low, the offset included), the smallest offset applied at SAE
    and at SAI's rise, the smaller of those two as offset_mv, and the least time from the output
    latch's flip to QLE closing. The offset at SAE is the high bitline's drop against the
    reference's from the wordline leaving start_level, since the wordline couples into both alike.
    After SAE the amplifier moves both bitlines, faster in the reference column, so the offset at
    SAI is that at SAE scaled by the share of the kick's swing still applied at SAI. A latch that
    never flips still gives its split and offset, but no time to QLE."""
    lines = ["let ok = 0", "let found = 0", "let flipped = 0", "let split = 10", "let offset_sae = 10",
             "let offset_sai = 10", "let margin = 10", f"let vlow = {start_level}"]
    for edge, period, expected, wordline, high, low, reference, kick in reads:
        window = f"from={seconds(edge)} to={seconds(edge + period)}"
        lines += ["let tsae = -1", "let tsai = -1", "let twl = -1", "let tqle = -1", "let tflip = -1",
                  "let qv = -1",
                  f"meas tran tsae when v(xsram.sae)=vhalf rise=1 {window}",
                  f"meas tran tsai when v(xsram.sai)=vhalf rise=1 {window}",
                  f"meas tran twl when v({wordline})=vlow rise=1 {window}",
                  f"meas tran tqle when v(xsram.qle)=vhalf fall=1 {window}",
                  f"meas tran tflip when v(xsram.xlatch{bit}.qn)=vhalf cross=1 {window}",
                  f"meas tran qv find v(q{bit}) at={seconds(edge + period - 0.5e-9)}"]
        if expected:
            lines.append("if qv > vhalf * 1.6\n  let ok = ok + 1\nend")
        else:
            lines.append("if qv > -vhalf * 0.4 and qv < vhalf * 0.4\n  let ok = ok + 1\nend")
        lines += ["if tsae > 0 and twl > 0 and twl < tsae and tsai > tsae",
                  f"  meas tran vstart find v({high}) at=twl",
                  f"  meas tran rstart find v({reference}) at=twl",
                  f"  meas tran kstart find v({kick}) at=twl",
                  f"  meas tran vhigh find v({high}) at=tsae",
                  f"  meas tran vlowside find v({low}) at=tsae",
                  f"  meas tran rhigh find v({reference}) at=tsae",
                  f"  meas tran ksae find v({kick}) at=tsae",
                  f"  meas tran ksai find v({kick}) at=tsai",
                  "  let found = found + 1",
                  "  if vhigh - vlowside < split\n    let split = vhigh - vlowside\n  end",
                  "  let applied = (rhigh - rstart) - (vhigh - vstart)",
                  "  if applied < offset_sae\n    let offset_sae = applied\n  end",
                  "  let held = 0",
                  "  if abs(ksae - kstart) > vhalf / 10\n    let held = (ksai - kstart) / (ksae - kstart)\n  end",
                  "  if applied * held < offset_sai\n    let offset_sai = applied * held\n  end",
                  "end",
                  "if tsae > 0 and tqle > tsae and tflip > 0",
                  "  let flipped = flipped + 1",
                  "  if tqle - tflip < margin\n    let margin = tqle - tflip\n  end",
                  "end"]
    lines += [f"if found = {len(reads)}",
              "  let offset = offset_sae",
              "  if offset_sai < offset\n    let offset = offset_sai\n  end",
              "  let split_mv = split * 1000", "  let offset_mv = offset * 1000",
              "  let offset_sae_mv = offset_sae * 1000", "  let offset_sai_mv = offset_sai * 1000",
              '  echo "split_mv = $&split_mv"', '  echo "offset_mv = $&offset_mv"',
              '  echo "offset_sae_mv = $&offset_sae_mv"', '  echo "offset_sai_mv = $&offset_sai_mv"', "end",
              f"if flipped = {len(reads)}",
              "  let margin_ps = margin * 1e12", '  echo "t_qle_margin_ps = $&margin_ps"', "end"]
    return "\n".join(lines)


def build_readyield():
    here = pathlib.Path(__file__).resolve().parents[1] / "cells"
    ports, body = subcircuits([(here / "sram16x16.sp").read_text()])["sram16x16"]
    stimulus = Stimulus(period=10e-9, first_edge=10e-9)
    stimulus.add("idle")
    words = {word: checkerboard(word) for word in range(WORDS)}
    reads = []
    kicked = {}
    for word in (5, 10):
        cycle = stimulus.add("read", word)
        one = words[word] & 1
        kicked[word] = "BL0" if one else "BLB0"
        # column 1 holds the other value on the same row, so its high bitline is the other one
        reads.append((stimulus.edge(cycle), stimulus.period, one, f"xsram.wl{word}_c0",
                      "xsram.bl0" if one else "xsram.blb0", "xsram.blb0" if one else "xsram.bl0",
                      "xsram.blb1" if one else "xsram.bl1", f"xsram.kick{word}"))
    stop = stimulus.edge(len(stimulus.cycles))
    lines = []
    for line in body:
        words_in_line = line.split()
        if words_in_line[0] == "xcolumn0":
            line = " ".join(f"{word}_c0" if word in ("WL5", "WL10") else word for word in words_in_line)
        lines.append(line)
    fixture = [
        "* weak cells: the wordlines of rows 5 and 10 reach column 0 lowered by the access device's",
        "* 4-sigma Vt shift, so both cells of column 0 on those rows read with 4-sigma-weak current",
        "vweak5 WL5 WL5_c0 {dvt}",
        "vweak10 WL10 WL10_c0 {dvt}",
        "* amplifier offset: as each weak wordline rises, the bitline that must stay high is pulled down",
        "* through a bench capacitor by an inverted copy of that wordline, so the amplifier sees the split",
        "* less the offset; an offset can't be placed inside an extracted column, so it is applied here",
        "* The wordline falls before SAI isolates the amplifier, so its buffered copy is held from SAE",
        "* until precharge returns and the offset lasts while the amplifier decides. The hold flag is a",
        "* switch with hysteresis on SAE + PRE_N - VDD (-1 in precharge, 0 before SAE, 1 from SAE).",
        "bholdc holdc VSS V = (v(SAE, VSS) + v(PRE_N, VSS)) / v(VDD, VSS) - 1",
        "vhold holdtop VSS 1",
        "rhold holdtop holdn 1k",
        "shold holdn VSS holdc VSS hold_flag",
        ".model hold_flag sw vt=0 vh=0.5 ron=1 roff=1e9",
        ".model track sw vt=0.5 vh=0 ron=10 roff=1e12"]
    for word, high in kicked.items():
        fixture += [f"ecopy{word} copy{word} VSS WL{word}_c0 VSS 1",
                    f"strack{word} copy{word} held{word} holdn VSS track",
                    f"cheld{word} held{word} VSS 100f",
                    f"ekick{word} kick{word} VSS held{word} VSS -1",
                    f"ckick{word} kick{word} {high} {{ckick}}"]
    netlist = "\n".join([f".subckt sram16x16_weak {' '.join(ports)}", *lines, *fixture, ".ends sram16x16_weak"])
    body_text = "\n".join([
        f".param dvt={WEAK_WORDLINE_MV / 1000}",
        f"* {OFFSET_MV} mV from a swing of VDD on {FIXTURE_LOAD_FF} fF, the extracted bitline and the amplifier's",
        "* inputs as seen by this fixture",
        f".param ckick={{{OFFSET_MV / 1000} * {FIXTURE_LOAD_FF}f / (vdd - {OFFSET_MV / 1000})}}",
        supplies(), stimulus.clock(stop), stimulus.inputs(),
        "* the macro, copied from cells/sram16x16.sp, with the bench's weak cells and offset at column 0",
        netlist, macro_instance("sram16x16_weak"), preload(words)])
    saves = ["v(xsram.sae)", "v(xsram.sai)", "v(xsram.qle)", "v(xsram.bl0)", "v(xsram.blb0)", "v(xsram.bl1)",
             "v(xsram.blb1)", "v(xsram.wl5_c0)", "v(xsram.wl10_c0)", "v(xsram.kick5)", "v(xsram.kick10)",
             "v(xsram.xlatch0.qn)"]
    nodes, check = start_check(words)
    control = "\n".join([
        save_lines(saves + nodes), tran_line(stop), check, "let vhalf = v(vdd)[0] / 2",
        yield_lines(reads, f"{-WEAK_WORDLINE_MV / 1000 + 0.02:.3f}"), 'echo "bits_ok = $&ok"'])
    return deck("readyield: reads of a 4-sigma-weak cell against a 4-sigma amplifier offset, with the control's "
                "own timing", body_text, control, READ_OPTIONS)


def state_pairs(words, cell_node=CELL_NODE):
    """(high, low) node pairs of every preloaded cell and of the output latches (Q low)."""
    pairs = [(f"xsram.xlatch{bit}.qn", f"xsram.xlatch{bit}.qp") for bit in range(BITS)]
    for word, value in words.items():
        for bit in range(BITS):
            q = cell_node.format(bit=bit, word=word, side="q")
            qb = cell_node.format(bit=bit, word=word, side="qb")
            pairs.append((q, qb) if value >> bit & 1 else (qb, q))
    return pairs


def hold_lines(words, ok, point):
    """Control lines that count into ok the latches that hold their state at the transient's point
    (0 for its operating point, or an expression): every preloaded cell and output latch apart by
    half the supply. A node that is missing or can't be read counts as away."""
    lines = [f"let {ok} = 0"]
    for high, low in state_pairs(words):
        lines += ["let level = -1", f"let level = (v({high})[{point}] - v({low})[{point}]) / v(vdd)[0]",
                  f"if level > 0.5\n  let {ok} = {ok} + 1\nend"]
    return lines


# Gmin stepping drops node sets, and at ss -40 C with the periphery off it left cells and latches at
# their metastable point, so each stored state is held by a tie from its high node to VDD, where that
# node sits. The tie takes over part of the pull-up's current from the same supply and adds none.
HOLD_OHMS = 1000


def holding_ties(words):
    return "\n".join(f"rtie{index} {high} vdd {HOLD_OHMS}" for index, (high, _) in enumerate(state_pairs(words)))


# With the header off, VDDP is set by femtoamperes at ss -40 C, where no operating point of the free
# rail converged (gmin and source stepping). A bench source from VDD holds VDDP instead, at the level
# where it carries no current, found by the secant method: VDDP is then at its settled level, and the
# source takes from VDD what the header would.
SETTLE_STEPS = 10
SETTLE_SHARE = 0.01
SETTLED_V = 1e-3


def vddp_settle_lines(first, second):
    """Secant search of the level of VDDP at which the bench source vhold carries at most
    SETTLE_SHARE of the supply current (or 1 pA), from the levels first and second (control
    expressions); leaves the level in const.vddp_level, or -1 if no operating point met it within
    SETTLE_STEPS. second is taken first, and where it already meets that share the search ends there
    without an operating point at first. A failed operating point leaves the sentinel 1 A, and the
    next level is then halfway back to the last good one: at ss -40 C the operating points with VDDP
    held at 20 and 100 mV failed, those at 0, 200 and 350 mV converged."""
    settled = f"abs(i_b) < {SETTLE_SHARE} * abs(t_b) or abs(i_b) < 1e-12"

    def operating_point(name, indent=""):
        return [indent + line for line in [
            "setplot const", f"let hold = const.supply - const.v_{name}", "alter vhold dc = $&hold", "op",
            f"let const.i_{name} = i(vhold)", f"let const.t_{name} = -i(vdd)"]]

    lines = ["let const.vddp_level = -1", f"let const.v_a = {first}", f"let const.v_b = {second}",
             "let const.i_a = 1", "let const.i_b = 1", *operating_point("b"), "setplot const",
             f"if abs(i_b) < 0.5 and ({settled})",
             "  let const.vddp_level = v_b", f"  let const.step = {SETTLE_STEPS}",
             "else", *operating_point("a", "  "), "  let const.step = 0",
             "end"]
    lines += [f"while const.step < {SETTLE_STEPS}",
              "  setplot const",
              "  if abs(i_a) > 0.5",
              "    break",
              "  end",
              "  if abs(i_b) > 0.5",
              "    let next = (v_a + v_b) / 2",
              "  else",
              f"    if {settled}",
              "      let const.vddp_level = v_b",
              "      break",
              "    end",
              "    if i_a = i_b",
              "      break",
              "    end",
              "    let next = v_b - i_b * (v_b - v_a) / (i_b - i_a)",
              "    if next < 0\n      let next = 0\n    end",
              "    if next > supply\n      let next = supply\n    end",
              "    let const.v_a = v_b", "    let const.i_a = i_b", "    let const.t_a = t_b",
              "  end",
              "  let const.v_b = next", "  let const.i_b = 1",
              "  let hold = supply - next", "  alter vhold dc = $&hold", "  op",
              "  let const.i_b = i(vhold)", "  let const.t_b = -i(vdd)",
              "  let const.step = const.step + 1",
              "end"]
    return lines


def sleep_mode_lines(mode, sleep, ret, words):
    """One mode with ISO high, SLEEP and RET set to sleep and ret (control expressions): in the
    sleep modes VDDP is first settled (vddp_settle_lines), and then a transient from the operating point
    gives the supply current, VDDP and VSSA. Counts the mode into const.modes_ok when its operating
    point held every cell and latch and had the footers in the mode's state (and VSSA within
    RAIL_BACK_V of VSS where they are on), every latch still held at the end, and VSSA was settled."""
    suffix = {"retention": "", "light sleep": "_light", "standby": "_standby"}[mode]
    count = len(state_pairs(words))
    if mode == "standby":
        settle = ["setplot const", "alter vhold dc = 0", "let const.vddp_level = const.supply"]
    elif mode == "light sleep":
        settle = vddp_settle_lines("const.supply / 4", "const.supply / 3")
    else:
        # retention's search starts where light sleep settled, which is within a few millivolts of
        # its own level, and from the light sleep's own start points where light sleep had none
        settle = ["setplot const", "let start_a = supply / 4", "let start_b = supply / 3",
                  "if vddp_level ge 0", "  let start_a = vddp_level + supply / 40",
                  "  let start_b = vddp_level", "end",
                  *vddp_settle_lines("const.start_a", "const.start_b")]
    return "\n".join([
        f"* {mode}", "setplot const", f"alter vsleep dc = {sleep}", f"alter vret dc = {ret}", *settle,
        "setplot const", "let held = 0", "let kept = 0", "let footers_ok = 0",
        "if vddp_level ge 0",
        "  tran 100p 2n",
        *("  " + line for line in hold_lines(words, "held", "0")),
        *("  " + line for line in hold_lines(words, "kept", "length(v(vdd)) - 1")),
        "  let footers = -1", "  let footers = v(xsram.fen)[0] / v(vdd)[0]",
        f"  let footers_ok = footers {'lt' if mode == 'retention' else 'gt'} 0.5 and footers gt -0.1",
        *([] if mode == "retention" else
          ["  let rail = -1", "  let rail = v(xsram.vssa)[0]",
           f"  let footers_ok = footers_ok and rail lt {RAIL_BACK_V}"]),
        "end",
        "let itotal = 1", "let vssa_op = -1", "let vssa_end = -1", "let vddp_end = -1",
        "let vssa_op = v(xsram.vssa)[0]",
        "meas tran itotal avg i(vdd) from=1n to=2n",
        "let ihold = 1", "meas tran ihold avg i(vhold) from=1n to=2n",
        "meas tran vssa_end find v(xsram.vssa) at=2n",
        "meas tran vddp_end find v(xsram.vddp) at=2n",
        f"if held = {count} and kept = {count} and footers_ok and vssa_op > -0.1 and vssa_end > -0.1 "
        f"and abs(vssa_end - vssa_op) < {SETTLED_V}",
        "  let const.modes_ok = const.modes_ok + 1",
        "  if itotal < 0",
        "    let figure = -itotal * 1e6", f'    echo "ileak{suffix}_ua = $&figure"',
        *([] if mode == "standby" else [f"    let const.base{suffix} = -itotal - ihold"]),
        "  end",
        "  let figure = vssa_end * 1e3", f'  echo "vssa{suffix}_mv = $&figure"',
        "  let figure = vddp_end * 1e3", f'  echo "vddp{suffix}_mv = $&figure"',
        "else",
        f'  echo "{mode}: $&held and $&kept of {count} latches held, VDDP settled at $&const.vddp_level V"',
        "end"])


# inputs that the always-on logic may leave high through a power-down; the sequencer holds CS low,
# and CLK stays low
HELD_PINS = ["we"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(BITS)]
# the bench's hold on VDDP, kept through a transient or let go after 100 ps
HOLD_KEPT = "[ 0 1 100p 1 ]"
HOLD_RELEASED = "[ 0 1 50p 1 100p 0 ]"


def vddp_hold():
    """Bench source that holds VDDP through HOLD_OHMS, scaled by the level of the node holding."""
    return "\n".join([
        "vhold vdd vddp_hold 0",
        f"bhold vddp_hold xsram.vddp I = (v(vddp_hold) - v(xsram.vddp)) * v(holding) / {HOLD_OHMS}",
        f"vholding holding 0 pwl({HOLD_KEPT[2:-2]})"])


def inputs_high_lines(mode, words, pins=HELD_PINS):
    """The power-down mode again with WE, A and D at VDD and CS and CLK low. The operating point holds
    VDDP at the level that the mode settled at with every input low, and the transient lets it go
    after 100 ps, so VDDP is free while the current is taken. Prints the current from VDD and into
    the pins and VDDP at the end, and leaves the total less the mode's total with every input low in
    const.excess (nA), with const.found 1; nothing where that mode had no figure or a latch was lost.
    The mode's total is its current from VDD less what the bench source fed VDDP (const.base), which
    is what the macro draws at that level of VDDP once the source has let go."""
    suffix = {"retention": "", "light sleep": "_light"}[mode]
    count = len(state_pairs(words))
    currents = " + ".join(f"i(v{pin})" for pin in pins)
    label = "CS, WE, A and D" if "cs" in pins else "WE, A and D"
    return "\n".join([
        f"* {mode}, {label} high", "setplot const", "let held = 0", "let kept = 0",
        *(f"alter v{pin} dc = $&const.supply" for pin in pins),
        f"alter @vholding[pwl] = {HOLD_RELEASED}",
        f"if vddp_level ge 0 and base{suffix} ge 0",
        "  tran 100p 2n",
        *("  " + line for line in hold_lines(words, "held", "0")),
        *("  " + line for line in hold_lines(words, "kept", "length(v(vdd)) - 1")),
        f"  let ipins = {currents}",
        "end",
        "let ivdd = 1", "let ipin = 1", "let vddp_end = -1",
        "meas tran ivdd avg i(vdd) from=1n to=2n",
        "meas tran ipin avg ipins from=1n to=2n",
        "meas tran vddp_end find v(xsram.vddp) at=2n",
        "* the pins can feed VDD through the periphery, so either current may have either sign",
        f"if held = {count} and kept = {count} and abs(ivdd) < 0.5 and abs(ipin) < 0.5",
        "  let figure = -ivdd * 1e6", f'  echo "ileak_high{suffix}_ua = $&figure"',
        "  let figure = -ipin * 1e9", f'  echo "ipins_high{suffix}_na = $&figure"',
        "  let figure = vddp_end * 1e3", f'  echo "vddp_high{suffix}_mv = $&figure"',
        f"  let const.excess{suffix} = (-(ivdd + ipin) - const.base{suffix}) * 1e9",
        f"  let const.found{suffix} = 1",
        "else",
        f'  echo "{mode} with {label} high: $&held and $&kept of {count} latches held"',
        "end",
        "setplot const",
        *(f"alter v{pin} dc = 0" for pin in pins),
        f"alter @vholding[pwl] = {HOLD_KEPT}"])


def sleep_control(words, pins=HELD_PINS):
    """Control lines of the sleep bench: standby, light sleep and retention one after the other, the
    count of modes that held, and each power-down mode again with WE, A and D high; the larger
    excess of the two over the mode with every input low is printed as inputs_high_excess_na."""
    nodes = " ".join(f"v({node})" for pair in state_pairs(words) for node in pair)
    currents = " ".join(f"i(v{pin})" for pin in pins)
    return "\n".join([
        f"save v(vdd) i(vdd) i(vhold) v(xsram.vddp) v(xsram.vssa) v(xsram.fen) {currents} {nodes}",
        "* a failed operating point must stop the mode rather than fall back to ngspice's transient",
        "* operating point, so that fallback is switched off (optran's step of 0)",
        "optran 1 1 1 0 1e-6 0",
        "* every vector written as const.NAME is made here, since let makes no new vector in another plot",
        "let modes_ok = 0", "let supply = @vdd[dc]", "let vddp_level = -1", "let v_a = 0", "let v_b = 0",
        "let i_a = 1", "let i_b = 1", "let t_a = 0", "let t_b = 0", "let step = 0",
        "let base_light = -1", "let base = -1", "let excess_light = 0", "let excess = 0",
        "let found_light = 0", "let found = 0",
        sleep_mode_lines("standby", "0", "0", words),
        sleep_mode_lines("light sleep", "$&const.supply", "0", words),
        inputs_high_lines("light sleep", words, pins),
        sleep_mode_lines("retention", "$&const.supply", "$&const.supply", words),
        inputs_high_lines("retention", words, pins),
        "setplot const",
        'echo "modes_ok = $&modes_ok"',
        "if found_light = 1 and found = 1",
        "  let figure = excess_light",
        "  if excess > figure\n    let figure = excess\n  end",
        '  echo "inputs_high_excess_na = $&figure"',
        "end"])


def build_sleep(cs_high=False):
    """The sleep bench; with cs_high, CS goes high with WE, A and D."""
    words = {word: checkerboard(word) for word in range(WORDS)}
    pins = (["cs"] if cs_high else []) + HELD_PINS
    body_text = "\n".join([
        supplies(sleep="{vdd}", iso="{vdd}"),
        "vclk clk 0 0\nvcs cs 0 0\nvwe we 0 0",
        "\n".join(f"va{i} a{i} 0 0" for i in range(4)),
        "\n".join(f"vd{i} d{i} 0 0" for i in range(BITS)),
        macro_instance(),
        "* bench source that holds VDDP at its settled level in sleep, and at VDD in standby; the",
        f"* {HOLD_OHMS} ohm let the operating point converge at ss -40 C, where a bare source did not",
        "* With WE, A and D high the hold lets go after 100 ps, since no operating point of a free VDDP",
        "* converged at ss or sf -40 C.",
        vddp_hold(),
        "* bench ties that hold the stored states through the operating point",
        holding_ties(words)])
    return deck("sleep: supply current in standby (ISO high, header on), light sleep and retention, VDDP and VSSA "
                "at their settled levels, and the power-down modes with WE, A and D high",
                body_text, sleep_control(words, pins), READ_OPTIONS)


def pulse_train(levels):
    """PWL text from (time, level) steps with bench edges."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        points.append((time - EDGE / 2, points[-1][1]))
        points.append((time + EDGE / 2, level))
    return "pwl(" + " ".join(f"{seconds(t)} {{{'vdd' if v else '0'}}}" for t, v in points) + ")"


# XSPICE bridges and d_cosim default to 1 ns, which would add 3 ns to every sequencer output.
# d_cosim holds each output 100 ps after the input that caused it. With 10 ps it cut the time step
# back to each output instead, the solver then cut it again behind the co-simulator's own time, and
# Icarus stopped on the time reversal (first co-simulated run at tt).
BRIDGE_DELAY = 10e-12
SEQUENCER_DELAY = 100e-12
SEQUENCER_SOURCE = "rtl/wake_sequencer.sv"
SEQUENCER_IMAGE = "wake_sequencer.vvp"
# the sequencer's reset sets ISO 1.1 ns after the start
POR_END = 3e-9


def sequencer(reset, sleep_request, retain=True):
    """Sources of the sequencer's inputs, its bridges and its Icarus instance; the outputs SLEEP, ISO,
    RET and CS come out as analog nodes sleep_seq, iso_seq, ret_seq and cs_seq, READY stays digital.
    retain sets the static mode input, retention or light sleep. Every
    d_cosim output is 0 until Icarus has run, so the always-on domain's power-on reset (POR) holds
    ISO high through the operating point and until the sequencer's own reset has set it."""
    delay = number(BRIDGE_DELAY)
    return "\n".join([
        f"vrst_n rst_n_src 0 {reset}\nrrst_n rst_n_src rst_n {R_SOURCE}",
        f"vsleep_req sleep_req_src 0 {sleep_request}\nrsleep_req sleep_req_src sleep_req {R_SOURCE}",
        f"vretain retain_src 0 {'{vdd}' if retain else '0'}\nrretain retain_src retain {R_SOURCE}",
        f"vpor por_src 0 {pulse_train([(0, True), (POR_END, False)])}\nrpor por_src por {R_SOURCE}",
        "abridge_in [clk rst_n sleep_req req retain por] [clk_d rst_n_d sleep_req_d req_d retain_d por_d] bridge_in",
        f".model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={delay} fall_delay={delay}",
        "asequencer [clk_d rst_n_d sleep_req_d req_d retain_d] [sleep_d iso_d ret_d ready_d cs_d] wake_sequencer",
        f'.model wake_sequencer d_cosim simulation="ivlng" sim_args=["{SEQUENCER_IMAGE}"] '
        f"delay={number(SEQUENCER_DELAY)}",
        "aiso_por [iso_d por_d] iso_held iso_por",
        f".model iso_por d_or rise_delay={delay} fall_delay={delay}",
        "abridge_out [sleep_d iso_held ret_d cs_d] [sleep_seq iso_seq ret_seq cs_seq] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={{vdd}} t_rise={number(EDGE)} t_fall={number(EDGE)}"])


def sequencer_build(trtol):
    """Control lines that compile the sequencer for d_cosim in the run's own folder. d_cosim hangs
    on a missing image, so a failed build ends ngspice, whose own process id ngspice puts in for $$.
    ngspice drops trtol to 1 in any circuit with XSPICE devices unless xtrtol is set, which would
    take the step control of the whole macro down with it."""
    return (f"shell iverilog -g2012 -o {SEQUENCER_IMAGE} $ROOT/{SEQUENCER_SOURCE} || kill -TERM $$\n"
            f"set xtrtol={trtol}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches", type=pathlib.Path)
    parser.add_argument("--only", help="write this bench alone")
    parser.add_argument("--start", choices=["inverse", "checkerboard"], default="inverse",
                        help="the checkerboard bench's initial array contents")
    parser.add_argument("--sleep", choices=["retention", "light"], default="retention",
                        help="the checkerboard bench's power-down mode")
    parser.add_argument("--cs-high", action="store_true",
                        help="the sleep bench raises CS with WE, A and D")
    args = parser.parse_args()
    builders = {"checkerboard": lambda: build_checkerboard(args.start == "inverse", args.sleep == "retention"),
                "read": build_read,
                "power": build_power, "sleep": lambda: build_sleep(args.cs_high), "energy": build_energy,
                "readyield": build_readyield}
    if args.only and args.only not in builders:
        parser.error(f"no bench named {args.only}")
    for name, build in builders.items():
        if args.only in (None, name):
            (args.out / f"{name}.sp").write_text(build())


if __name__ == "__main__":
    main()
