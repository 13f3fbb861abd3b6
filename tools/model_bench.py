#!/usr/bin/env python3
"""Model bench: block runs at one corner give the parameters of model/sram16x16.sv, the model reads
once in Icarus, and one transistor read cycle on the same netlists gives the access time it is held
to."""

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "sram16x16.sv"
WORDLINES = [f"wl{row}" for row in range(16)]
DATA = [f"d{bit}" for bit in range(16)]
ROW = 3

# read bitline split steps of the sense-amplifier run, mV
SPLITS_MV = (100, 300)

# one column's line charge at tt (column_loads bench, extracted column), fF; the control run loads its
# lines with sixteen of these and the macro's wire, the read cycle with fifteen and the drawn column
COLUMN_LOADS_FF = {"pre_n": 4.12, "wen": 5.51, "boost": 3.72, "sae": 4.31, "sai": 1.41, "qle": 4.19}
WORDLINE_LOAD_FF = 2.94
DATA_LOAD_FF = 6.0
LINE_WIRE_FF = 14.0

# parameters that the block runs here do not measure: the boost capacitor and the flip level come
# from the write and wmargin benches, the offset from the read yield row
FIXED = {
    "TAU_SLEEP_NS": 1000.0,
    "VDDP_SLEEP_V": 0.0,
    "V_OFFSET_V": 0.033,
    "C_BOOST_FF": 4.3,
    "C_BL_WRITE_FF": 25.0,
    "C_NBL_FF": 3.0,
    "DRAIN_FRACTION": 0.1,
    "V_FLIP_V": 0.15,
}

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class MeasureError(Exception):
    pass


def parse_figures(text, names):
    """Figures printed as 'name = number'; every name asked for must be there, once, and finite."""
    printed = {}
    for name, value in re.findall(r"^\s*(\w+) = (\S+)\s*$", text, re.M):
        printed.setdefault(name, []).append(value)
    figures = {}
    for name in names:
        values = printed.get(name)
        if not values:
            raise MeasureError(f"not measured: {name}")
        if len(values) > 1:
            raise MeasureError(f"{name} printed {len(values)} times")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise MeasureError(f"{name} printed as {values[0]!r}")
        if not math.isfinite(figures[name]):
            raise MeasureError(f"{name} is {figures[name]}")
    return figures


def sense_fit(split_a, time_a, split_b, time_b, swing):
    """tau and the fixed delay t0 of t = t0 + tau * ln(swing / split) through two (split, time)
    points."""
    if split_a <= 0 or split_b <= 0 or split_a == split_b:
        raise MeasureError("sense fit needs two different positive splits")
    tau = (time_a - time_b) / math.log(split_b / split_a)
    if tau <= 0:
        raise MeasureError(f"sense time does not fall with split (tau {tau})")
    return tau, time_b - tau * math.log(swing / split_b)


def replica_capacitance(current_ua, time_ns, drop_v):
    """Replica bitline capacitance in fF that takes time_ns to fall drop_v at current_ua."""
    if current_ua <= 0 or time_ns <= 0 or drop_v <= 0:
        raise MeasureError("replica discharge needs positive current, time and drop")
    return current_ua * time_ns / drop_v


def error_pct(model, reference):
    if reference <= 0:
        raise MeasureError("reference access time not positive")
    return 100.0 * (model - reference) / reference


def header_fit(t_low, t_high):
    """Delay and time constant of VDDP = VDD (1 - exp(-(t - delay) / tau)) through its 10 % and 90 %
    crossings, times after SLEEP falls, ns."""
    if t_high <= t_low or t_low <= 0:
        raise MeasureError("VDDP does not ramp up in the header run")
    tau = (t_high - t_low) / math.log(9.0)
    return t_low - tau * math.log(10.0 / 9.0), tau


def parameters(bitline, cell, control, sense, latch, header):
    """Model parameters from the block figures, in the model's units (ns, V, uA, fF)."""
    delay, tau_wake = header_fit(header["t_vddp_low_ns"], header["t_vddp_high_ns"])
    i_cell, wordline_on = cell_fit(bitline["c_bl_ff"], cell["cell_v0_v"], cell["cell_v1_v"], cell["cell_v2_v"])
    swing = 0.5 * control["vddp_v"]
    tau, fixed = sense_fit(SPLITS_MV[0] * 1e-3, sense["t_sense_a_ns"], SPLITS_MV[1] * 1e-3, sense["t_sense_b_ns"],
                           swing)
    drop = control["vddp_v"] - control["v_trip_v"]
    return {
        "VDD_V": control["vdd_v"],
        "T_CLK_WL_NS": control["t_clk_wl_ns"],
        "T_CLK_RWL_NS": control["t_clk_rwl_ns"],
        "T_WL_ON_NS": wordline_on,
        "I_CELL_UA": i_cell,
        "C_BL_FF": bitline["c_bl_ff"],
        "I_RBL_UA": bitline["i_rbl_ua"],
        "C_RBL_FF": replica_capacitance(bitline["i_rbl_ua"], control["t_rwl_trip_ns"], drop),
        "V_TRIP_V": control["v_trip_v"],
        "T_TRIP_SAE_NS": control["t_trip_sae_ns"],
        "T_SA_NS": fixed,
        "TAU_SA_NS": tau,
        "V_SWING_V": swing,
        "T_SAE_QLE_NS": control["t_sae_qle_ns"],
        "T_QLE_OPEN_NS": control["t_qle_open_ns"],
        "T_SO_Q_NS": latch["t_so_q_ns"],
        "T_QLE_Q_NS": latch["t_qle_q_ns"],
        "T_CLK_BOOST_NS": control["t_clk_boost_ns"],
        "T_READ_END_NS": control["t_read_end_ns"],
        "T_WRITE_END_NS": control["t_write_end_ns"],
        "T_HEADER_NS": delay,
        "TAU_WAKE_NS": tau_wake,
        **FIXED,
    }


def model_access(p):
    """Clock to Q of a read by the model's equations, which the tests hold the Icarus model to."""
    t_sae = p["T_CLK_RWL_NS"] + p["C_RBL_FF"] * (p["VDD_V"] - p["V_TRIP_V"]) / p["I_RBL_UA"] + p["T_TRIP_SAE_NS"]
    split = p["I_CELL_UA"] * (t_sae - p["T_CLK_WL_NS"] - p["T_WL_ON_NS"]) / p["C_BL_FF"]
    resolve = p["T_SA_NS"]
    if split < p["V_SWING_V"]:
        resolve += p["TAU_SA_NS"] * math.log(p["V_SWING_V"] / split)
    return max(t_sae + resolve + p["T_SO_Q_NS"], t_sae + p["T_SAE_QLE_NS"] + p["T_QLE_Q_NS"])


# decks

def title_and_includes(title, header, netlist):
    return f"* model bench, {title}\n\n.include {header}\n.include {netlist}\n"


def measure_lines(names):
    """Echo lines for figures that a deck's measures left in vectors of the same name."""
    return "\n".join(f'echo "{name} = $&{name}"' for name in names)


def column_lines(wordline_source):
    """The extracted column with its lines held idle by the bench, and the given wordline source."""
    others = "\n".join(f"r{line} wl_off {line} 200" for line in WORDLINES if line != f"wl{ROW}")
    return f"""xcol bl blb {' '.join(WORDLINES)} pre_n dw wen boost sae sai so sob vdd vddp 0 column
vdd  vdd  0 {{vdd}}
vddp vddp 0 {{vdd}}
vsai sai_s 0 0
vsae sae_s 0 0
vwen wen_s 0 0
vboost boost_s 0 0
vdw dw_s 0 0
rsai sai_s sai 1k
rsae sae_s sae 1k
rwen wen_s wen 1k
rboost boost_s boost 1k
rdw dw_s dw 1k
vwl_off wl_off 0 0
{others}
{wordline_source}
rwl wl{ROW}_s wl{ROW} 200

.ic v(xcol.xcell{ROW}_q)={{vdd}} v(xcol.xcell{ROW}_qb)=0
.ic v(xcol.xsa_sn)={{vdd}} v(xcol.xsa_snb)={{vdd}}
"""


def bitline_deck(header, netlist):
    replicas = "\n".join(f"xrc{i} rbl vdd rwl vdd 0 replica_cell" for i in range(16))
    return f"""{title_and_includes("bitline capacitance and replica current", header, netlist)}
* extracted column in its read state before SAE: precharge off, amplifier on the bitlines
{column_lines(f"vwl wl{ROW}_s 0 0")}
vpre pre_n_s 0 {{vdd}}
rpre pre_n_s pre_n 1k

* BLB steps down 200 mV by its own source, which takes the line's charge
vblb blb 0 pwl(0 {{vdd}} 1n {{vdd}} 1.2n {{vdd-0.2}})
vbl  bl  0 {{vdd}}

* sixteen replica cells on a line held a quarter of the supply down
{replicas}
vrbl rbl 0 {{0.75*vdd}}
vrwl rwl_s 0 pwl(0 0 3n 0 3.1n {{vdd}})
rrwl rwl_s rwl 200

.control
set num_threads=1
tran 2p 4.5n 0 20p
meas tran qstep integ i(vblb) from=0.9n to=2n
meas tran irbl avg i(vrbl) from=4n to=4.5n
let c_bl_ff = qstep / 0.2 * 1e15
let i_rbl_ua = -irbl * 1e6
{measure_lines(["c_bl_ff", "i_rbl_ua"])}
rusage traniter tranpoints trantime
.endc
.end
"""


# bitline samples of the cell run after the wordline's half point, ns
CELL_SAMPLES_NS = (0.15, 0.35)


def cell_deck(header, netlist, wordline_edge_ns):
    """Row 3 reads a 1 onto a floating BLB: precharge released at 2 ns, the wordline raised at 3 ns
    with the control run's edge, BLB sampled before the wordline and twice after its half point."""
    first, second = CELL_SAMPLES_NS
    return f"""{title_and_includes("cell read current", header, netlist)}
{column_lines(f"vwl wl{ROW}_s 0 pwl(0 0 3n 0 {3 + wordline_edge_ns:.4f}n {{vdd}})")}
vpre pre_n_s 0 pwl(0 0 2n 0 2.1n {{vdd}})
rpre pre_n_s pre_n 1k

.control
set num_threads=1
tran 2p 4n 0 20p
meas tran vsup find v(vdd) at=0.5n
let half = 0.5*vsup
let twl = -1
meas tran twl when v(wl{ROW})=half rise=1 from=2.5n to=3.9n
let cell_v0_v = -1
let cell_v1_v = -1
let cell_v2_v = -1
if twl > 0
  let t0 = twl - 0.2e-9
  let t1 = twl + {first}e-9
  let t2 = twl + {second}e-9
  meas tran cell_v0_v find v(blb) at=t0
  meas tran cell_v1_v find v(blb) at=t1
  meas tran cell_v2_v find v(blb) at=t2
{measure_lines(["cell_v0_v", "cell_v1_v", "cell_v2_v"])}
end
rusage traniter tranpoints trantime
.endc
.end
"""


def cell_fit(c_bl_ff, before, first, second):
    """Cell current in uA and the wordline turn-on delay in ns after the wordline's half point, from
    the floating bitline before the wordline and at the two sample times."""
    early, late = CELL_SAMPLES_NS
    slope = (first - second) / (late - early)
    if slope <= 0:
        raise MeasureError("the bitline does not fall in the cell run")
    if before < first:
        raise MeasureError("the bitline rose before the first sample")
    return c_bl_ff * slope, early - (before - first) / slope


def macro_sources(write):
    """Supplies through the header and the control inputs through 1 kohm, as the column bench has
    them: ISO holds the control block in reset for 15 ns, then a read of row 3 at 20 ns and, in the
    control run, a write of row 3 at 30 ns."""
    inputs = "\n".join(f"r{pin} low_s {pin} 1k" for pin in DATA[1:])
    words = " ".join(DATA)
    data_lines = " ".join(f"dw{bit}" for bit in range(16))
    lines = " ".join(WORDLINES)
    if write:
        cs = "pwl(0 0 14.95n 0 15.05n {vdd})"
        we = "pwl(0 0 24.95n 0 25.05n {vdd})"
    else:
        cs = "pwl(0 0 14.95n 0 15.05n {vdd} 24.95n {vdd} 25.05n 0)"
        we = "0"
    return f"""vdd   vdd   0 {{vdd}}
vload vload 0 {{vdd}}
vsleep sleep_s 0 0
rsleep sleep_s sleep 1k
xheader sleep vdd vddp 0 power_header

vclk clk_s 0 pulse(0 {{vdd}} 9.95n 0.1n 0.1n 4.9n 10n)
viso iso_s 0 pwl(0 {{vdd}} 14.95n {{vdd}} 15.05n 0)
vcs  cs_s  0 {cs}
vwe  we_s  0 {we}
vd0  d0_s  0 {{vdd}}
vrow row_s 0 {{vdd}}
vlow low_s 0 0
rclk clk_s clk 1k
riso iso_s iso 1k
rcs  cs_s  cs  1k
rwe  we_s  we  1k
rd0  d0_s  d0  1k
ra0  row_s a0  1k
ra1  row_s a1  1k
ra2  low_s a2  1k
ra3  low_s a3  1k
{inputs}

xctl clk cs we a0 a1 a2 a3 {words} iso rwl ar0 ar1 ar2 ar3
+ {data_lines} wlen pre_n wen boost sae sai qle vddp vdd 0 control
xdec ar0 ar1 ar2 ar3 wlen iso {lines} rwl vddp vdd 0 row_decoder
"""


def line_loads(columns):
    """Line and wordline charge of the given number of columns, with the macro's wire on the
    column lines."""
    lines = [f"c{line}_load {line} 0 {columns * charge + LINE_WIRE_FF:.2f}f" for line, charge in COLUMN_LOADS_FF.items()]
    lines += [f"c{wl}_load {wl} 0 {columns * WORDLINE_LOAD_FF:.2f}f" for wl in WORDLINES]
    lines += [f"cdw{bit}_load dw{bit} 0 {DATA_LOAD_FF}f" for bit in range(1 if columns < 16 else 0, 16)]
    return "\n".join(lines)


def crossings(edges):
    """Measures of each (name, node, level, direction, from, to): the time of the node's first
    crossing of the level (a vector such as half) in the window, -1 where there is none."""
    lines = []
    for name, node, level, direction, start, stop in edges:
        lines.append(f"let {name} = -1")
        lines.append(f"meas tran {name} when v({node})=$&{level} {direction}=1 from={start} to={stop}")
    return "\n".join(lines)


def all_found(names):
    return " & ".join(f"{name} > 0" for name in names)


CONTROL_FIGURES = ["vdd_v", "vddp_v", "v_trip_v", "t_clk_wl_ns", "t_wl_edge_ns", "t_clk_rwl_ns", "t_rwl_trip_ns", "t_trip_sae_ns",
                   "t_clk_sae_ns",
                   "t_sae_edge_ns", "t_sae_sai_ns", "t_sae_qle_ns", "t_qle_edge_ns", "t_qle_open_ns",
                   "t_read_end_ns", "t_clk_boost_ns", "t_write_end_ns"]


def control_deck(header, netlist):
    edges = [
        ("tclk", "clk", "half", "rise", "19.5n", "20.5n"),
        ("twl", f"wl{ROW}", "half", "rise", "20n", "25n"),
        ("twl20", f"wl{ROW}", "low", "rise", "20n", "25n"),
        ("twl80", f"wl{ROW}", "high", "rise", "20n", "25n"),
        ("trwl", "rwl", "half", "rise", "20n", "25n"),
        ("ttrip", "xctl.trip", "half", "rise", "20n", "25n"),
        ("tsae", "sae", "half", "rise", "20n", "25n"),
        ("tsae20", "sae", "low", "rise", "20n", "25n"),
        ("tsae80", "sae", "high", "rise", "20n", "25n"),
        ("tsai", "sai", "half", "rise", "20n", "25n"),
        ("tqle", "qle", "half", "rise", "20n", "25n"),
        ("tqle20", "qle", "low", "rise", "20n", "25n"),
        ("tqle80", "qle", "high", "rise", "20n", "25n"),
        ("tqlef", "qle", "half", "fall", "20n", "25.9n"),
        ("tend", "pre_n", "half", "fall", "20.2n", "25.9n"),
        ("tclk_w", "clk", "half", "rise", "29.5n", "30.5n"),
        ("tboost", "boost", "half", "rise", "30n", "35.9n"),
        ("tend_w", "pre_n", "half", "fall", "30.2n", "35.9n"),
    ]
    return f"""{title_and_includes("control and row decoder", header, netlist)}
{macro_sources(write=True)}
* sixteen columns and their output latches as line charge
{line_loads(16)}

.control
set num_threads=1
save v(vdd) v(vddp) v(clk) v(wl{ROW}) v(rwl) v(sae) v(sai) v(qle) v(pre_n) v(boost) v(xctl.rbl) v(xctl.trip)
tran 10p 36n 0 100p uic
meas tran vsup find v(vdd) at=1n
let half = 0.5*vsup
let low = 0.2*vsup
let high = 0.8*vsup
{crossings(edges)}
let vtrip = -1
let vddp_v = -1
if ttrip > 0 & tclk > 0
  meas tran vtrip find v(xctl.rbl) at=ttrip
  meas tran vddp_v find v(vddp) at=tclk
end
let vdd_v = vsup
let v_trip_v = vtrip
let t_clk_wl_ns = (twl - tclk)*1e9
let t_wl_edge_ns = (twl80 - twl20)*1e9/0.6
let t_clk_rwl_ns = (trwl - tclk)*1e9
let t_rwl_trip_ns = (ttrip - trwl)*1e9
let t_trip_sae_ns = (tsae - ttrip)*1e9
let t_clk_sae_ns = (tsae - tclk)*1e9
let t_sae_edge_ns = (tsae80 - tsae20)*1e9/0.6
let t_sae_sai_ns = (tsai - tsae)*1e9
let t_sae_qle_ns = (tqle - tsae)*1e9
let t_qle_edge_ns = (tqle80 - tqle20)*1e9/0.6
let t_qle_open_ns = (tqlef - tqle)*1e9
let t_read_end_ns = (tend - tclk)*1e9
let t_clk_boost_ns = (tboost - tclk_w)*1e9
let t_write_end_ns = (tend_w - tclk_w)*1e9
if {all_found([edge[0] for edge in edges] + ["vtrip"])}
{measure_lines(CONTROL_FIGURES)}
end
rusage traniter tranpoints trantime
.endc
.end
"""


def sense_deck(header, netlist, c_bl_ff, sae_edge_ns, sai_delay_ns):
    """Extracted amplifier between two bitlines of the measured capacitance, BLB set below BL by each
    split through 2 kohm, SAE and SAI through 200 ohm with the control run's edge and spacing; an
    output latch with QLE low loads SO and SOB."""
    blb = ["0 {vdd}"]
    sae = ["0 0"]
    sai = ["0 0"]
    edges = []
    sai_delay = max(sai_delay_ns, 0.0)
    for index, split in enumerate(SPLITS_MV):
        start = 2 + 6 * index
        level = f"{{vdd-{split * 1e-3:g}}}"
        blb += [f"{start - 1.5}n {{vdd}}", f"{start - 1.4}n {level}", f"{start + 2}n {level}", f"{start + 2.1}n {{vdd}}"]
        sae += [f"{start}n 0", f"{start + sae_edge_ns:.4f}n {{vdd}}", f"{start + 2}n {{vdd}}",
                f"{start + 2 + sae_edge_ns:.4f}n 0"]
        sai += [f"{start + sai_delay:.4f}n 0", f"{start + sai_delay + sae_edge_ns:.4f}n {{vdd}}",
                f"{start + 2}n {{vdd}}", f"{start + 2 + sae_edge_ns:.4f}n 0"]
        letter = "ab"[index]
        window = (f"{start - 0.5}n", f"{start + 1.9}n")
        edges += [(f"tsae_{letter}", "sae", "half", "rise", *window),
                  (f"tso_{letter}", "so", "half", "rise", *window),
                  (f"tso20_{letter}", "so", "low", "rise", *window),
                  (f"tso80_{letter}", "so", "high", "rise", *window)]
    stop = 2 + 6 * len(SPLITS_MV)
    return f"""{title_and_includes("sense amplifier", header, netlist)}
xsa bl blb sae sai so sob vddp 0 sense_amp
vdd  vdd  0 {{vdd}}
vddp vddp 0 {{vdd}}
cbl  bl  0 {c_bl_ff:.2f}f
cblb blb 0 {c_bl_ff:.2f}f
vbl  bl_s  0 {{vdd}}
rbl  bl_s  bl  2k
vblb blb_s 0 pwl({' '.join(blb)})
rblb blb_s blb 2k
vsae sae_s 0 pwl({' '.join(sae)})
vsai sai_s 0 pwl({' '.join(sai)})
rsae sae_s sae 200
rsai sai_s sai 200
xlat so sob qle iso q vdd 0 output_latch
xlq ql q vdd 0 sg13g2_inv_1
vqle qle 0 0
viso iso 0 0

.ic v(xsa.sn)={{vdd}} v(xsa.snb)={{vdd}}

.control
set num_threads=1
tran 2p {stop}n 0 20p
meas tran vsup find v(vdd) at=0.5n
let half = 0.5*vsup
let low = 0.2*vsup
let high = 0.8*vsup
{crossings(edges)}
let t_sense_a_ns = (tso_a - tsae_a)*1e9
let t_sense_b_ns = (tso_b - tsae_b)*1e9
let t_so_edge_ns = (tso80_b - tso20_b)*1e9/0.6
if {all_found([edge[0] for edge in edges])}
{measure_lines(["t_sense_a_ns", "t_sense_b_ns", "t_so_edge_ns"])}
end
rusage traniter tranpoints trantime
.endc
.end
"""


def latch_deck(header, netlist, so_edge_ns, qle_edge_ns):
    """Output latch with a kit inverter on Q, set twice from Q low: SO first and then QLE, then QLE
    first and then SO."""
    so = f"pwl(0 0 2n 0 {2 + so_edge_ns:.4f}n {{vdd}} 5n {{vdd}} {5 + so_edge_ns:.4f}n 0 8n 0 {8 + so_edge_ns:.4f}n {{vdd}})"
    sob = f"pwl(0 0 5n 0 {5 + so_edge_ns:.4f}n {{vdd}} 7n {{vdd}} {7 + so_edge_ns:.4f}n 0)"
    qle = f"pwl(0 0 3n 0 {3 + qle_edge_ns:.4f}n {{vdd}})"
    edges = [
        ("tqle", "qle", "half", "rise", "2.5n", "4n"),
        ("tqa", "q", "half", "rise", "2.5n", "4.9n"),
        ("tqfall", "q", "half", "fall", "4.9n", "7n"),
        ("tso", "so", "half", "rise", "7.9n", "9n"),
        ("tqb", "q", "half", "rise", "7.9n", "10n"),
    ]
    return f"""{title_and_includes("output latch", header, netlist)}
xlat so sob qle iso q vdd 0 output_latch
xlq ql q vload 0 sg13g2_inv_1
vdd   vdd   0 {{vdd}}
vload vload 0 {{vdd}}
vso  so_s  0 {so}
vsob sob_s 0 {sob}
vqle qle_s 0 {qle}
rso  so_s  so  1k
rsob sob_s sob 1k
rqle qle_s qle 1k
viso iso 0 0

.ic v(xlat.qn)={{vdd}} v(xlat.qp)=0

.control
set num_threads=1
tran 2p 10n 0 20p
meas tran vsup find v(vdd) at=0.5n
let half = 0.5*vsup
{crossings(edges)}
let t_qle_q_ns = (tqa - tqle)*1e9
let t_so_q_ns = (tqb - tso)*1e9
if {all_found([edge[0] for edge in edges])}
{measure_lines(["t_qle_q_ns", "t_so_q_ns"])}
end
rusage traniter tranpoints trantime
.endc
.end
"""


def read_deck(header, netlist):
    """One read of a 1 on row 3, the column bench's circuit: extracted column 0 with its output
    latch, the schematic control and decoder, fifteen columns as line charge."""
    cells = "\n".join(
        f".ic v(xcol.xcell{row}_q)={'{vdd}' if row == ROW else 0} v(xcol.xcell{row}_qb)={0 if row == ROW else '{vdd}'}"
        for row in range(16))
    edges = [
        ("tclk", "clk", "half", "rise", "19.5n", "20.5n"),
        ("tsae", "sae", "half", "rise", "20n", "25n"),
        ("tq", "q", "half", "rise", "20n", "25.9n"),
    ]
    lines = " ".join(WORDLINES)
    return f"""{title_and_includes("transistor read cycle", header, netlist)}
{macro_sources(write=False)}
xcol bl blb {lines}
+ pre_n dw0 wen boost sae sai so sob vdd vddp 0 column
xlat so sob qle iso q vdd 0 output_latch
xlq ql q vload 0 sg13g2_inv_1

* fifteen more columns and latches as line charge
{line_loads(15)}

{cells}
.ic v(xcol.xsa_sn)={{vdd}} v(xcol.xsa_snb)={{vdd}}
.ic v(xlat.qn)={{vdd}} v(xlat.qp)=0

.control
set num_threads=1
save v(vdd) v(clk) v(q) v(sae) v(bl) v(blb)
tran 10p 26n 0 100p uic
meas tran vsup find v(vdd) at=1n
let half = 0.5*vsup
let dbl = v(bl) - v(blb)
{crossings(edges)}
let split = -1
if tsae > 0
  meas tran split find dbl at=tsae
end
meas tran qbefore find v(q) at=19.5n
let tacc_spice_ns = (tq - tclk)*1e9
let t_clk_sae_spice_ns = (tsae - tclk)*1e9
let split_spice_mv = split*1e3
if {all_found(["tclk", "tsae", "tq", "split"])} & qbefore < half
{measure_lines(["tacc_spice_ns", "t_clk_sae_spice_ns", "split_spice_mv"])}
end
rusage traniter tranpoints trantime
.endc
.end
"""


def header_deck(header, netlist):
    """Header waking a periphery of 2 pF from 0 V, as the header bench has it, SLEEP falling through
    1 kohm at 2 ns."""
    edges = [
        ("tsleep", "sleep", "half", "fall", "1n", "3n"),
        ("tlow", "vddp", "low", "rise", "2n", "39n"),
        ("thigh", "vddp", "high", "rise", "2n", "39n"),
    ]
    return f"""{title_and_includes("power header", header, netlist)}
vdd vdd 0 {{vdd}}
vsleep sleep_s 0 pwl(0 {{vdd}} 2n {{vdd}} 2.1n 0)
rsleep sleep_s sleep 1k
xheader sleep vdd vddp 0 power_header
cvddp vddp 0 2p

.ic v(vddp)=0 v(xheader.gate)={{vdd}}

.control
set num_threads=1
tran 10p 40n 0 100p
meas tran vsup find v(vdd) at=0.5n
let half = 0.5*vsup
let low = 0.1*vsup
let high = 0.9*vsup
{crossings(edges)}
let t_vddp_low_ns = (tlow - tsleep)*1e9
let t_vddp_high_ns = (thigh - tsleep)*1e9
if {all_found([edge[0] for edge in edges])}
{measure_lines(["t_vddp_low_ns", "t_vddp_high_ns"])}
end
rusage traniter tranpoints trantime
.endc
.end
"""


# model run

def model_testbench(params):
    overrides = ",\n    ".join(f".{name}({value:.6g})" for name, value in sorted(params.items()))
    return f"""`timescale 1ns/1ps

module model_read;
  logic CLK = 0, CS = 0, WE = 0, SLEEP = 0, ISO = 1;
  logic [3:0] A = 4'd{ROW};
  logic [15:0] D = '0;
  logic [15:0] Q;
  realtime t_clk;

  sram16x16_model #(
    {overrides}
  ) dut (.*);

  initial begin
    dut.array[{ROW}] = 16'h0001;
    #1 dut.Q = '0;
    #34 ISO = 0;
    CS = 1;
    #5 CLK = 1;
    t_clk = $realtime;
    @(Q[0]);
    $display("tacc_model_ns = %.6f", $realtime - t_clk);
    $display("t_clk_sae_model_ns = %.6f", dut.t_sae_ns);
    $display("split_model_mv = %.4f", dut.split_v * 1e3);
    $display("q_model = %b", Q[0]);
    $finish;
  end

  initial begin
    #100 $display("model read never changed Q");
    $finish;
  end
endmodule
"""


def run_model(params, folder):
    bench = folder / "model_read.sv"
    bench.write_text(model_testbench(params))
    binary = folder / "model_read.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(bench)],
                                 capture_output=True, text=True, cwd=ROOT)
    (folder / "model_read.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise MeasureError("the model did not compile: " + compile_run.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    with open(folder / "model_read.log", "a") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError("the model run failed")
    figures = parse_figures(result.stdout, ["tacc_model_ns", "t_clk_sae_model_ns", "split_model_mv", "q_model"])
    if figures["q_model"] != 1:
        raise MeasureError("the model read a wrong bit")
    return figures


def defaults_header(params, source):
    lines = [f"// generated by tools/model_bench.py from {source}; rerun it rather than edit"]
    lines += [f"`define SRAM16X16_{name} {value:.6g}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


# runs

def spiceinit(folder):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "ihp-sg13g2")
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text("".join(f"osdi '{osdi / name}'\n" for name in OSDI))


def simulate(folder, name, deck, figures):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted|Timestep too small",
                                           result.stdout + result.stderr, re.M | re.I):
        raise MeasureError(f"the {name} run failed, see {name}.log")
    try:
        return parse_figures(result.stdout, figures)
    except MeasureError as error:
        raise MeasureError(f"{name} run: {error}")


def bench(folder, header, netlist):
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    source = run_name(corner)
    spiceinit(folder)
    control = simulate(folder, "control", control_deck(header, netlist), CONTROL_FIGURES)
    bitline = simulate(folder, "bitline", bitline_deck(header, netlist), ["c_bl_ff", "i_rbl_ua"])
    cell = simulate(folder, "cell", cell_deck(header, netlist, control["t_wl_edge_ns"]),
                    ["cell_v0_v", "cell_v1_v", "cell_v2_v"])
    sense = simulate(folder, "sense",
                     sense_deck(header, netlist, bitline["c_bl_ff"], control["t_sae_edge_ns"], control["t_sae_sai_ns"]),
                     ["t_sense_a_ns", "t_sense_b_ns", "t_so_edge_ns"])
    latch = simulate(folder, "latch", latch_deck(header, netlist, sense["t_so_edge_ns"], control["t_qle_edge_ns"]),
                     ["t_qle_q_ns", "t_so_q_ns"])
    header_run = simulate(folder, "header", header_deck(header, netlist), ["t_vddp_low_ns", "t_vddp_high_ns"])
    params = parameters(bitline, cell, control, sense, latch, header_run)
    (folder / f"sram16x16_{corner}.svh").write_text(defaults_header(params, source))

    model = run_model(params, folder)
    spice = simulate(folder, "read", read_deck(header, netlist),
                     ["tacc_spice_ns", "t_clk_sae_spice_ns", "split_spice_mv"])

    figures = {"temp_c": float(os.environ["SIGNOFF_TEMP"])}
    figures.update({name.lower(): value for name, value in params.items() if name not in FIXED})
    figures.update({
        "t_sense_a_ns": sense["t_sense_a_ns"],
        "t_sense_b_ns": sense["t_sense_b_ns"],
        "t_clk_sae_model_ns": model["t_clk_sae_model_ns"],
        "t_clk_sae_spice_ns": spice["t_clk_sae_spice_ns"],
        "split_model_mv": model["split_model_mv"],
        "split_spice_mv": spice["split_spice_mv"],
        "tacc_model_ns": model["tacc_model_ns"],
        "tacc_spice_ns": spice["tacc_spice_ns"],
    })
    signed = error_pct(model["tacc_model_ns"], spice["tacc_spice_ns"])
    figures["tacc_err_signed_pct"] = signed
    figures["tacc_err_pct"] = abs(signed)
    return figures


def run_name(corner):
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                                cwd=ROOT).stdout.strip()
    except OSError:
        commit = ""
    commit = commit or "an unknown commit"
    where = f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C"
    return f"the model bench at {corner} ({where}) on {commit}, extracted column"


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        os.environ["SIGNOFF_TEMP"]
    except KeyError as missing:
        sys.exit(f"model bench: {missing} is not set; run it through signoff")
    try:
        figures = bench(folder, header, netlist)
    except MeasureError as error:
        sys.exit(f"model bench: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    cpu = sum(usage.ru_utime + usage.ru_stime
              for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
