#!/usr/bin/env python3
"""Model bench: block runs at one corner give the parameters of model/sram16x16.sv, the model reads
once in Icarus, and one transistor read cycle on the same netlists, from which no parameter is taken,
gives the access time and the bitline split at SAE that the model is held to. With --write-cut, only the
write run, with its wordline cut before and after the cell flips, on the transistors and in the model."""

import argparse
import itertools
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
COLUMNS = 16

# read bitline split steps of the sense-amplifier run, mV
SPLITS_MV = (100, 300)

# one column's line charge at tt (column_loads bench, extracted column), fF; the control run loads its
# lines with sixteen of these and the macro's wire, the read cycle with fifteen and the drawn column
COLUMN_LOADS_FF = {"pre_n": 4.16, "wen": 8.90, "boost": 5.76, "sae": 4.94, "sai": 1.59, "qle": 4.19}
WORDLINE_LOAD_FF = 2.94
DATA_LOAD_FF = 8.64
LINE_WIRE_FF = 14.0

# clock edges of the control run and the transistor read, ns; both start from an operating point
# with ISO high, which it drops at 1 ns
READ_CLK_NS = 2.0
WRITE_CLK_NS = 12.0

# step of the bitline's charge run, V
BITLINE_STEP_V = 0.2

# the read yield row's offset, a 4-sigma figure that no nominal run gives
FIXED = {"V_OFFSET_V": 0.033}

# bisection step of the cell's flip time, and the wordline falls of the write-cut runs after it: one
# well before the flip, one after it and still before the boost, ns
FLIP_RESOLUTION_NS = 0.005
WRITE_CUTS_NS = {"early": -0.1, "late": 0.2}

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


def step_capacitance(charge_fc, step_v):
    """Capacitance in fF that gives back charge_fc when its node steps down by step_v."""
    if step_v <= 0:
        raise MeasureError("a charge step needs a positive step")
    if charge_fc <= 0:
        raise MeasureError(f"the line gave back no charge in its step ({charge_fc} fC)")
    return charge_fc / step_v


def sense_fit(split_a, time_a, split_b, time_b, swing):
    """tau and the fixed delay t0 of t = t0 + tau * ln(swing / split) through two (split, time)
    points."""
    if split_a <= 0 or split_b <= 0 or split_a == split_b:
        raise MeasureError("sense fit needs two different positive splits")
    tau = (time_a - time_b) / math.log(split_b / split_a)
    if tau <= 0:
        raise MeasureError(f"sense time does not fall with split (tau {tau})")
    return tau, time_b - tau * math.log(swing / split_b)


def turn_on_delay(window_ns, charge_fc, current_ua):
    """Delay in ns after a wordline's half point at which a line held at one level would have drawn,
    at its settled current, the charge that it drew over the window."""
    if current_ua <= 0 or window_ns <= 0:
        raise MeasureError("turn-on needs a positive settled current and window")
    if charge_fc <= 0:
        raise MeasureError(f"the line drew no charge after its wordline rose ({charge_fc} fC)")
    delay = window_ns - charge_fc / current_ua
    if not -window_ns < delay < window_ns:
        raise MeasureError(f"turn-on delay {delay:.4g} ns outside its window")
    return delay


def error_pct(model, reference):
    if reference <= 0:
        raise MeasureError("reference figure not positive")
    return 100.0 * (model - reference) / reference


def header_fit(t_low, t_high):
    """Delay and time constant of VDDP = VDD (1 - exp(-(t - delay) / tau)) through its 10 % and 90 %
    crossings, times after SLEEP falls, ns."""
    if t_high <= t_low or t_low <= 0:
        raise MeasureError("VDDP does not ramp up in the header run")
    tau = (t_high - t_low) / math.log(9.0)
    return t_low - tau * math.log(10.0 / 9.0), tau


def settled_level(top_v, top_ua, low_v, low_ua, header_ua):
    """Level where VDDP stops falling in sleep: the periphery's leakage, exponential in VDDP through
    its currents at the top and low levels, equals the header's off-current at the low level, which
    hardly changes below it. 0 V if the header passes nothing."""
    if not top_v > low_v > 0:
        raise MeasureError("the sleep levels are not two positive levels, top first")
    if not top_ua > low_ua > 0:
        raise MeasureError(f"the periphery's leakage does not fall with VDDP ({top_ua} and {low_ua} uA)")
    if header_ua <= 0:
        return 0.0
    slope = (top_v - low_v) / math.log(top_ua / low_ua)
    return min(max(low_v + slope * math.log(header_ua / low_ua), 0.0), top_v)


def sleep_fit(sleep, column, top_v, top_ua, columns=COLUMNS):
    """Settled VDDP, the current that discharges VDDP at the start of sleep, the periphery's
    capacitance on VDDP over the upper half of the supply and the decay's time constant. sleep is
    the sleep run of the header, control and decoder, column the column's run, top_ua the control
    and decoder's leakage at top_v from the control run; currents in uA, charges in fC."""
    low_v = 0.5 * top_v
    top = top_ua + columns * column["i_column_top_ua"]
    low = sleep["i_control_low_ua"] + columns * column["i_column_low_ua"]
    level = settled_level(top_v, top, low_v, low, sleep["i_header_low_ua"])
    charge = sleep["q_header_fc"] + sleep["q_control_fc"] + columns * column["q_column_fc"]
    capacitance = step_capacitance(charge, top_v - low_v)
    return {
        "VDDP_SLEEP_V": level,
        "I_SLEEP_UA": top,
        "C_VDDP_FF": capacitance,
        "TAU_SLEEP_NS": capacitance * (top_v - level) / top,
    }


def parameters(control, bitline, replica, cell, sense, latch, header, write, flip, sleep, modes):
    """Model parameters from the block figures, in the model's units (ns, V, uA, fF)."""
    delay, tau_wake = header_fit(header["t_vddp_low_ns"], header["t_vddp_high_ns"])
    c_bl = step_capacitance(bitline["q_bl_fc"], BITLINE_STEP_V)
    c_rbl = step_capacitance(replica["q_rbl_fc"], control["vddp_v"] - control["v_trip_v"])
    i_cell, wordline_on = cell_fit(c_bl, cell_samples(control), cell["cell_s0_v"], cell["cell_s1_v"],
                                   cell["cell_s2_v"])
    replica_on = turn_on_delay(REPLICA_WINDOW_NS, replica["q_on_fc"], replica["i_rbl_ua"])
    swing = 0.5 * control["vddp_v"]
    tau, fixed = sense_fit(SPLITS_MV[0] * 1e-3, sense["t_sense_a_ns"], SPLITS_MV[1] * 1e-3, sense["t_sense_b_ns"],
                           swing)
    return {
        "VDD_V": control["vdd_v"],
        "T_CLK_WL_NS": control["t_clk_wl_ns"],
        "T_CLK_RWL_NS": control["t_clk_rwl_ns"],
        "T_WL_ON_NS": wordline_on,
        "I_CELL_UA": i_cell,
        "C_BL_FF": c_bl,
        "T_RWL_ON_NS": replica_on,
        "I_RBL_UA": replica["i_rbl_ua"],
        "C_RBL_FF": c_rbl,
        "V_TRIP_V": control["v_trip_v"],
        "T_TRIP_SAE_NS": control["t_trip_sae_ns"],
        "T_SA_NS": fixed,
        "TAU_SA_NS": tau,
        "V_SWING_V": swing,
        "T_SAE_QLE_NS": control["t_sae_qle_ns"],
        "T_QLE_OPEN_NS": control["t_qle_open_ns"],
        "T_SO_Q_NS": latch["t_so_q_ns"],
        "T_QLE_Q_NS": latch["t_qle_q_ns"],
        "V_BOOST_V": write["v_boost_v"],
        "V_FLIP_V": flip["v_flip_v"],
        "T_CLK_FLIP_NS": write["t_clk_flip_ns"],
        "T_CLK_BOOST_NS": control["t_clk_boost_ns"],
        "T_WRITE_WL_OFF_NS": control["t_write_wl_off_ns"],
        "T_READ_END_NS": control["t_read_end_ns"],
        "T_WRITE_END_NS": control["t_write_end_ns"],
        "T_HEADER_NS": delay,
        "TAU_WAKE_NS": tau_wake,
        "TAU_SLEEP_NS": sleep["TAU_SLEEP_NS"],
        "VDDP_SLEEP_V": sleep["VDDP_SLEEP_V"],
        **modes,
        **FIXED,
    }


def model_sense_time(p):
    return (p["T_CLK_RWL_NS"] + p["T_RWL_ON_NS"] + p["C_RBL_FF"] * (p["VDD_V"] - p["V_TRIP_V"]) / p["I_RBL_UA"] +
            p["T_TRIP_SAE_NS"])


def model_split(p):
    """Bitline split in V at SAE by the model's equations."""
    return p["I_CELL_UA"] * (model_sense_time(p) - p["T_CLK_WL_NS"] - p["T_WL_ON_NS"]) / p["C_BL_FF"]


def model_access(p):
    """Clock to Q of a read by the model's equations, which the tests hold the Icarus model to."""
    t_sae = model_sense_time(p)
    split = model_split(p)
    resolve = p["T_SA_NS"]
    if split < p["V_SWING_V"]:
        resolve += p["TAU_SA_NS"] * math.log(p["V_SWING_V"] / split)
    return max(t_sae + resolve + p["T_SO_Q_NS"], t_sae + p["T_SAE_QLE_NS"] + p["T_QLE_Q_NS"])


def model_write_time(p):
    """Time after the clock edge at which the model's written cell flips with VDDP at VDD_V, or None
    if the write is lost."""
    if p["V_FLIP_V"] > 0:
        flip = p["T_CLK_FLIP_NS"]
    elif p["V_BOOST_V"] <= p["V_FLIP_V"]:
        flip = p["T_CLK_BOOST_NS"]
    else:
        return None
    return flip if flip < p["T_WRITE_WL_OFF_NS"] else None


def shortest_wordline(written, lost_ns, written_ns, resolution_ns):
    """Earliest wordline fall with which the cell is still written, by bisection between lost_ns,
    taken as lost, and written_ns, known written; written(fall) runs one write. At least one run
    must have been lost."""
    if written_ns <= lost_ns:
        raise MeasureError("the written wordline does not fall after the lost one")
    lost_seen = False
    while written_ns - lost_ns > resolution_ns:
        middle = 0.5 * (lost_ns + written_ns)
        if written(middle):
            written_ns = middle
        else:
            lost_ns = middle
            lost_seen = True
    if not lost_seen:
        raise MeasureError(f"the cell was written with every wordline tried, down to {written_ns:.4f} ns")
    return 0.5 * (lost_ns + written_ns)


# decks

def title_and_includes(title, header, netlist):
    """Title line and includes of a block deck. Every deck takes KLU: the transistor read's operating
    point at ss, which needs gmin stepping, failed with ngspice's Sparse solver and converged with
    KLU (doc/notes/bench_start.md)."""
    return f"* model bench, {title}\n\n.include {header}\n.include {netlist}\n.options klu\n"


def measure_lines(names):
    """Echo lines for figures that a deck's measures left in vectors of the same name."""
    return "\n".join(f'echo "{name} = $&{name}"' for name in names)


def charge_lines(name, source, start, stop, sign=1):
    """Charge in fC through a voltage source from its + terminal to its - terminal over a window,
    times sign, left in the vector name."""
    return (f"let {name} = 0\nmeas tran {name}_c integ i({source}) from={start} to={stop}\n"
            f"let {name} = {sign} * {name}_c * 1e15")


def pulse_pwl(level, rise_ns, fall_ns, rise_edge_ns, fall_edge_ns):
    """PWL of a pulse from 0 V to level whose edges cross half the level at rise_ns and fall_ns."""
    points = [rise_ns - rise_edge_ns / 2, rise_ns + rise_edge_ns / 2, fall_ns - fall_edge_ns / 2,
              fall_ns + fall_edge_ns / 2]
    if rise_edge_ns <= 0 or fall_edge_ns <= 0 or points[0] <= 0 or points[2] <= points[1]:
        raise MeasureError(f"no pulse from {rise_ns} to {fall_ns} ns with edges of {rise_edge_ns} and {fall_edge_ns} ns")
    return f"pwl(0 0 {points[0]:.4f}n 0 {points[1]:.4f}n {level} {points[2]:.4f}n {level} {points[3]:.4f}n 0)"


def cut_pulse_pwl(rise_ns, fall_ns, edge_ns):
    """PWL of a pulse from 0 V to the supply with edges of edge_ns that cross half the supply at rise_ns
    and fall_ns. A fall that starts before the rise has ended turns the rise around, so the pulse
    then peaks below the supply and crosses half of it only on the way up if at all."""
    if fall_ns - rise_ns > edge_ns:
        return pulse_pwl("{vdd}", rise_ns, fall_ns, edge_ns, edge_ns)
    start = rise_ns - edge_ns / 2
    end = fall_ns + edge_ns / 2
    if edge_ns <= 0 or start <= 0 or end <= start:
        raise MeasureError(f"no pulse from {rise_ns} to {fall_ns} ns with edges of {edge_ns} ns")
    peak = 0.5 * (start + end)
    return f"pwl(0 0 {start:.4f}n 0 {peak:.4f}n {{{(peak - start) / edge_ns:.4f}*vdd}} {end:.4f}n 0)"


def column_lines(wordline_source, sae="0", sai="0"):
    """The extracted column with its lines held idle by the bench, and the given wordline, SAE and
    SAI sources."""
    others = "\n".join(f"r{line} wl_off {line} 200" for line in WORDLINES if line != f"wl{ROW}")
    return f"""xcol bl blb {' '.join(WORDLINES)} pre_n dw wen boost sae sai so sob vdd vdd vddp vssa 0 column
vdd  vdd  0 {{vdd}}
vddp vddp 0 {{vdd}}
vsai sai_s 0 {sai}
vsae sae_s 0 {sae}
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
    return f"""{title_and_includes("bitline capacitance", header, netlist)}
* extracted column in its read state before SAE: precharge off, amplifier on the bitlines
{column_lines(f"vwl wl{ROW}_s 0 0")}
vpre pre_n_s 0 {{vdd}}
rpre pre_n_s pre_n 1k

* BLB steps down by its own source, which takes the line's charge; the step waits 2 ns for the
* amplifier's nodes to settle from their initial conditions, which couple into the line
vblb blb 0 pwl(0 {{vdd}} 2n {{vdd}} 2.2n {{vdd-{BITLINE_STEP_V}}})
vbl  bl  0 {{vdd}}

.control
set num_threads=1
tran 2p 3.5n 0 20p
{charge_lines("q_bl_fc", "vblb", "1.9n", "3n")}
{measure_lines(["q_bl_fc"])}
rusage traniter tranpoints trantime
.endc
.end
"""


# replica run, ns: the line goes to mid-swing once precharge is off, RWL has its half point at
# REPLICA_RWL_NS, and the charge step follows once RWL is low again
REPLICA_MIDDLE_NS = 1.8
REPLICA_RWL_NS = 2.3
REPLICA_WINDOW_NS = 0.5


def replica_deck(header, netlist, vddp, v_trip, rwl_offsets_ns):
    """The control block alone in a read with RWL driven by the bench: its replica bitline is held
    at the middle of its swing while RWL rises with the control run's shape (current and turn-on),
    then stepped from VDDP to the trip level with RWL low (charge)."""
    middle = 0.5 * (vddp + v_trip)
    rwl_off = REPLICA_RWL_NS + REPLICA_WINDOW_NS + 0.1
    line_back = rwl_off + 0.3
    step = line_back + 0.4
    stop = step + 0.4
    inputs = "\n".join(f"r{pin} low_s {pin} 1k" for pin in ["we", "a0", "a1", "a2", "a3"] + DATA)
    rwl = wordline_pwl(rwl_offsets_ns, REPLICA_RWL_NS, rwl_off)
    rbl = (f"pwl(0 {vddp:.5f} {REPLICA_MIDDLE_NS}n {vddp:.5f} {REPLICA_MIDDLE_NS + 0.1:.4f}n {middle:.5f} "
           f"{line_back:.4f}n {middle:.5f} {line_back + 0.1:.4f}n {vddp:.5f} {step:.4f}n {vddp:.5f} "
           f"{step + 0.2:.4f}n {v_trip:.5f})")
    return f"""{title_and_includes("replica bitline", header, netlist)}
vdd  vdd  0 {{vdd}}
vddp vddp 0 {vddp:.5f}
vclk clk_s 0 pwl(0 0 0.45n 0 0.55n {{vdd}})
viso iso_s 0 pwl(0 {{vdd}} 0.15n {{vdd}} 0.25n 0)
vcs  cs_s  0 {{vdd}}
vlow low_s 0 0
rclk clk_s clk 1k
riso iso_s iso 1k
rcs  cs_s  cs  1k
{inputs}
vrwl rwl_s 0 {rwl}
rrwl rwl_s rwl 200

xctl clk cs we a0 a1 a2 a3 {' '.join(DATA)} iso rwl ar0 ar1 ar2 ar3
+ {' '.join(f"dw{bit}" for bit in range(16))} wlen pre_n wen boost sae sai qle vddp vdd 0 control
* sixteen columns as line charge
{line_loads(16, wordlines=False)}

* the replica bitline inside the control block, held by the bench
vrbl xctl.rbl 0 {rbl}

.control
set num_threads=1
tran 2p {stop:.4f}n 0 20p
let half = 0.5*{vddp:.5f}
let trwl = -1
meas tran trwl when v(rwl)=$&half rise=1 from={REPLICA_RWL_NS - 0.2:.4f}n to={rwl_off:.4f}n
let pre_min = -1
meas tran pre_min min v(pre_n) from={REPLICA_MIDDLE_NS - 0.1:.4f}n to={stop:.4f}n
let iidle = 1
meas tran iidle avg i(vrbl) from={REPLICA_RWL_NS - 0.4:.4f}n to={REPLICA_RWL_NS - 0.2:.4f}n
{charge_lines("q_rbl_fc", "vrbl", f"{step - 0.05:.4f}n", f"{stop:.4f}n")}
if trwl > 0
  let tend = trwl + {REPLICA_WINDOW_NS}e-9
  let tsettle = tend - 0.1e-9
  meas tran irun avg i(vrbl) from=$&tsettle to=$&tend
  meas tran qon integ i(vrbl) from=$&trwl to=$&tend
  let i_rbl_ua = -irun * 1e6
  let i_idle_ua = -iidle * 1e6
  let q_on_fc = -qon * 1e15
  let pre_min_v = pre_min
{measure_lines(REPLICA_FIGURES)}
end
rusage traniter tranpoints trantime
.endc
.end
"""


REPLICA_FIGURES = ["i_rbl_ua", "i_idle_ua", "q_on_fc", "q_rbl_fc", "pre_min_v"]


# the cell run samples its bitline split at the control run's SAE time after the wordline's half point
# and this long before it, ns
CELL_SPACING_NS = 0.05

# levels of the wordline's rise, as fractions of the supply, whose times the control run measures and
# the cell run repeats; a read wordline ended at SAE stops short of 98 % at ff and fs
WORDLINE_SHAPE = (0.1, 0.3, 0.5, 0.7, 0.9, 0.95)


def wordline_pwl(offsets_ns, at_ns, fall_ns=None):
    """PWL of a wordline that crosses each level of WORDLINE_SHAPE at at_ns plus its offset (0 at
    the half point), starting from 0 V half a step before the first level and holding the supply
    after the last, then falling in 0.1 ns from fall_ns if given."""
    if len(offsets_ns) != len(WORDLINE_SHAPE):
        raise MeasureError(f"{len(offsets_ns)} wordline times for {len(WORDLINE_SHAPE)} levels")
    if any(later <= earlier for earlier, later in zip(offsets_ns, offsets_ns[1:])):
        raise MeasureError("the wordline's level times do not rise")
    start = offsets_ns[0] - 0.5 * (offsets_ns[1] - offsets_ns[0])
    end = offsets_ns[-1] + 2.0 * (offsets_ns[-1] - offsets_ns[-2])
    if at_ns + start <= 0:
        raise MeasureError("the wordline would start before time 0")
    points = [f"{at_ns + start:.4f}n 0"]
    points += [f"{at_ns + offset:.4f}n {{{fraction:g}*vdd}}" for offset, fraction in zip(offsets_ns, WORDLINE_SHAPE)]
    points += [f"{at_ns + end:.4f}n {{vdd}}"]
    if fall_ns is not None:
        if fall_ns <= at_ns + end:
            raise MeasureError("the wordline falls before it is fully up")
        points += [f"{fall_ns:.4f}n {{vdd}}", f"{fall_ns + 0.1:.4f}n 0"]
    return f"pwl(0 0 {' '.join(points)})"


def wordline_offsets(control, line="wl"):
    """Times of the control run's wordline (wl) or replica wordline (rwl) at the levels of
    WORDLINE_SHAPE, ns after its half point."""
    return [0.0 if fraction == 0.5 else control[f"t_{line}_{round(fraction * 100)}_ns"] for fraction in WORDLINE_SHAPE]


def cell_samples(control):
    """Sample times of the cell run after the wordline's half point, ns: the control run's SAE and
    CELL_SPACING_NS before it."""
    sense = control["t_clk_sae_ns"] - control["t_clk_wl_ns"]
    if sense <= CELL_SPACING_NS:
        raise MeasureError(f"SAE {sense:.3f} ns after the wordline leaves no room for the cell samples")
    return sense - CELL_SPACING_NS, sense


def cell_deck(header, netlist, offsets_ns, samples_ns, sae_edge_ns, sai_delay_ns):
    """Row 3 reads a 1 onto floating bitlines: precharge released at 2 ns, the wordline raised with
    the control run's shape, its half point at 3 ns, and the amplifier fired with the control run's
    SAE edge and SAI spacing at the later sample time; the split is sampled before the wordline and
    at the two sample times after its half point."""
    first, second = samples_ns
    sae = pulse_pwl("{vdd}", 3 + second, 3.9, sae_edge_ns, sae_edge_ns)
    sai = pulse_pwl("{vdd}", 3 + second + max(sai_delay_ns, 0.0), 3.9, sae_edge_ns, sae_edge_ns)
    return f"""{title_and_includes("cell read current", header, netlist)}
{column_lines(f"vwl wl{ROW}_s 0 {wordline_pwl(offsets_ns, 3.0)}", sae, sai)}
vpre pre_n_s 0 pwl(0 0 2n 0 2.1n {{vdd}})
rpre pre_n_s pre_n 1k

.control
set num_threads=1
tran 2p 4n 0 20p
meas tran vsup find v(vdd) at=0.5n
let half = 0.5*vsup
let split = v(bl) - v(blb)
let twl = -1
meas tran twl when v(wl{ROW})=half rise=1 from=2.5n to=3.9n
if twl > 0
  let t0 = twl - 0.2e-9
  let t1 = twl + {first:.5f}e-9
  let t2 = twl + {second:.5f}e-9
  meas tran cell_s0_v find split at=t0
  meas tran cell_s1_v find split at=t1
  meas tran cell_s2_v find split at=t2
{measure_lines(CELL_FIGURES)}
end
rusage traniter tranpoints trantime
.endc
.end
"""


CELL_FIGURES = ["cell_s0_v", "cell_s1_v", "cell_s2_v"]


def cell_fit(c_bl_ff, samples_ns, before, first, second):
    """Cell current in uA and the wordline turn-on delay in ns after the wordline's half point, from
    the bitline split before the wordline and at the two sample times."""
    early, late = samples_ns
    if late <= early:
        raise MeasureError("the cell samples are not in order")
    slope = (second - first) / (late - early)
    if slope <= 0:
        raise MeasureError("the split does not grow in the cell run")
    if first < before:
        raise MeasureError("the split fell before the first sample")
    return c_bl_ff * slope, early - (first - before) / slope


WRITE_CLOCK_NS = 1.0


def write_deck(header, netlist, timing, wordline_fall_ns=None):
    """Row 3 of the extracted column written from 0 to 1, precharge, write enable, boost and wordline
    driven with the control run's write cycle from a clock edge at 1 ns; the other rows hold 0, so
    they leak into the boosted BLB. The amplifier is isolated (SAI high), as in the write bench. A
    wordline fall, ns after the clock edge, cuts the wordline short."""
    clock = WRITE_CLOCK_NS
    fall = timing["wl_off"] if wordline_fall_ns is None else wordline_fall_ns
    edges = timing["edges"]
    pre = pulse_pwl("{vdd}", clock + timing["pre_on"], clock + timing["pre_off"], edges["pre"], edges["pre"])
    wen = pulse_pwl("{vdd}", clock + timing["wen_on"], clock + timing["wen_off"], edges["wen"], edges["wen"])
    boost = pulse_pwl("{vdd}", clock + timing["boost_on"], clock + timing["boost_off"], edges["boost"], edges["boost"])
    wordline = cut_pulse_pwl(clock + timing["wl_on"], clock + fall, edges["wl"])
    stop = clock + timing["pre_off"] + 0.5
    cells = "\n".join(f".ic v(xcol.xcell{row}_q)=0 v(xcol.xcell{row}_qb)={{vdd}}" for row in range(16))
    others = "\n".join(f"r{line} wl_off {line} 200" for line in WORDLINES if line != f"wl{ROW}")
    return f"""{title_and_includes("boosted write", header, netlist)}
xcol bl blb {' '.join(WORDLINES)} pre_n dw wen boost sae sai so sob vdd vdd vddp vssa 0 column
vdd  vdd  0 {{vdd}}
vddp vddp 0 {{vdd}}
vpre pre_n_s 0 {pre}
vwen wen_s 0 {wen}
vboost boost_s 0 {boost}
vwl wl{ROW}_s 0 {wordline}
vdw dw_s 0 {{vdd}}
vsai sai_s 0 {{vdd}}
vsae sae_s 0 0
rpre pre_n_s pre_n 1k
rwen wen_s wen 1k
rboost boost_s boost 1k
rdw dw_s dw 1k
rsai sai_s sai 1k
rsae sae_s sae 1k
rwl wl{ROW}_s wl{ROW} 200
vwl_off wl_off 0 0
{others}

{cells}
.ic v(xcol.xsa_sn)={{vdd}} v(xcol.xsa_snb)={{vdd}}

.control
set num_threads=1
tran 2p {stop:.4f}n 0 20p
meas tran vsup find v(vdd) at=0.5n
let half = 0.5*vsup
let tb0 = -1
let tb1 = -1
meas tran tb0 when v(boost)=half rise=1
meas tran tb1 when v(boost)=half fall=1
let v_boost_v = 1
if tb0 > 0 & tb1 > tb0
  meas tran v_boost_v min v(blb) from=$&tb0 to=$&tb1
  let dq = v(xcol.xcell{ROW}_q) - v(xcol.xcell{ROW}_qb)
  meas tran dqend find dq at={stop - 0.1:.4f}n
  let write_flip_spice = 0
  let tcross = -1
  if dqend > 0
    let write_flip_spice = 1
    meas tran tcross when dq=0 rise=1
  end
  let t_clk_cross_ns = (tcross - {clock}e-9)*1e9
{measure_lines(WRITE_FIGURES)}
end
rusage traniter tranpoints trantime
.endc
.end
"""


WRITE_FIGURES = ["v_boost_v", "write_flip_spice", "t_clk_cross_ns"]


# flip run: BLB ramp from the supply, slow from FLIP_SLOW_FROM_V down to FLIP_LOWEST_V, V and ns
FLIP_SLOW_FROM_V = 0.8
FLIP_LOWEST_V = -0.2
FLIP_RAMP_NS = 10.0


def flip_deck(header, netlist):
    """Flip level of row 3 in the extracted column: the cell holds 0 with its wordline high and BL
    held at the supply, and BLB is taken down slowly through 10 ohm until the cell flips; the other
    rows hold 1, which a negative BLB does not disturb."""
    cells = "\n".join(
        f".ic v(xcol.xcell{row}_q)={0 if row == ROW else '{vdd}'} v(xcol.xcell{row}_qb)={'{vdd}' if row == ROW else 0}"
        for row in range(16))
    others = "\n".join(f"r{line} wl_off {line} 200" for line in WORDLINES if line != f"wl{ROW}")
    stop = 1.0 + FLIP_RAMP_NS
    return f"""{title_and_includes("cell flip level", header, netlist)}
xcol bl blb {' '.join(WORDLINES)} pre_n dw wen boost sae sai so sob vdd vdd vddp vssa 0 column
vdd  vdd  0 {{vdd}}
vddp vddp 0 {{vdd}}
vpre pre_n_s 0 {{vdd}}
vwen wen_s 0 0
vboost boost_s 0 0
vdw dw_s 0 0
vsai sai_s 0 {{vdd}}
vsae sae_s 0 0
vwl wl{ROW}_s 0 {{vdd}}
rpre pre_n_s pre_n 1k
rwen wen_s wen 1k
rboost boost_s boost 1k
rdw dw_s dw 1k
rsai sai_s sai 1k
rsae sae_s sae 1k
rwl wl{ROW}_s wl{ROW} 200
vwl_off wl_off 0 0
{others}

* bitlines forced through 10 ohm
vbl bl_s 0 {{vdd}}
vblb blb_s 0 pwl(0 {{vdd}} 0.5n {{vdd}} 1n {FLIP_SLOW_FROM_V} {stop:.4f}n {FLIP_LOWEST_V})
rbl bl_s bl 10
rblb blb_s blb 10

{cells}
.ic v(xcol.xsa_sn)={{vdd}} v(xcol.xsa_snb)={{vdd}}

.control
set num_threads=1
tran 5p {stop:.4f}n 0 20p
let dq = v(xcol.xcell{ROW}_q) - v(xcol.xcell{ROW}_qb)
let v_flip_v = 1e9
if vecmax(dq) > 0
  meas tran v_flip_v find v(blb) when dq=0 cross=1
end
if v_flip_v < 1e8
{measure_lines(["v_flip_v"])}
end
rusage traniter tranpoints trantime
.endc
.end
"""


def macro_sources(write):
    """Supplies through the header and the control inputs through 1 kohm, as the column bench has
    them, from an operating point with ISO high: ISO drops at 1 ns, then a read of row 3 at 2 ns and,
    in the control run, a write of row 3 at 12 ns."""
    inputs = "\n".join(f"r{pin} low_s {pin} 1k" for pin in DATA[1:])
    words = " ".join(DATA)
    data_lines = " ".join(f"dw{bit}" for bit in range(16))
    lines = " ".join(WORDLINES)
    if write:
        cs = "pwl(0 0 0.95n 0 1.05n {vdd})"
        we = f"pwl(0 0 {WRITE_CLK_NS - 5.05}n 0 {WRITE_CLK_NS - 4.95}n {{vdd}})"
    else:
        cs = f"pwl(0 0 0.95n 0 1.05n {{vdd}} {READ_CLK_NS + 4.95}n {{vdd}} {READ_CLK_NS + 5.05}n 0)"
        we = "0"
    return f"""vdd   vdd   0 {{vdd}}
vload vload 0 {{vdd}}
vsleep sleep_s 0 0
rsleep sleep_s sleep 1k
xheader sleep 0 vdd vddp_header fen 0 power_header
vperiphery vddp_header vddp 0

vclk clk_s 0 pulse(0 {{vdd}} {READ_CLK_NS - 0.05}n 0.1n 0.1n 4.9n 10n)
viso iso_s 0 pwl(0 {{vdd}} 0.95n {{vdd}} 1.05n 0)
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


def line_loads(columns, wordlines=True):
    """Line and wordline charge of the given number of columns, with the macro's wire on the
    column lines."""
    lines = [f"c{line}_load {line} 0 {columns * charge + LINE_WIRE_FF:.2f}f" for line, charge in COLUMN_LOADS_FF.items()]
    if wordlines:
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


def edge_crossings(name, node, direction, start, stop):
    """Half, 20 % and 80 % crossings of one edge, named name, name20 and name80."""
    return [(name, node, "half", direction, start, stop), (f"{name}20", node, "low", direction, start, stop),
            (f"{name}80", node, "high", direction, start, stop)]


def all_found(names):
    return " & ".join(f"{name} > 0" for name in names)


SHAPE_PERCENTS = [round(fraction * 100) for fraction in WORDLINE_SHAPE if fraction != 0.5]
WORDLINE_FIGURES = [f"t_{line}_{percent}_ns" for line in ("wl", "rwl") for percent in SHAPE_PERCENTS]

CONTROL_FIGURES = ["vdd_v", "vddp_v", "i_periphery_ua", "v_trip_v", "t_clk_wl_ns", "t_wl_edge_ns", *WORDLINE_FIGURES,
                   "t_clk_rwl_ns",
                   "t_rwl_trip_ns", "t_trip_sae_ns", "t_clk_sae_ns", "t_sae_edge_ns", "t_sae_sai_ns", "t_sae_qle_ns",
                   "t_qle_edge_ns", "t_qle_open_ns", "t_read_end_ns",
                   "t_w_pre_ns", "t_w_pre_edge_ns", "t_w_wen_ns", "t_w_wen_edge_ns", "t_w_wl_ns", "t_clk_boost_ns",
                   "t_boost_edge_ns", "t_write_wl_off_ns", "t_w_boost_off_ns", "t_w_wen_off_ns", "t_write_end_ns"]


def control_deck(header, netlist):
    read = (f"{READ_CLK_NS}n", f"{READ_CLK_NS + 5}n")
    read_end = (f"{READ_CLK_NS + 0.2}n", f"{READ_CLK_NS + 5.9}n")
    write = (f"{WRITE_CLK_NS}n", f"{WRITE_CLK_NS + 5.9}n")
    write_end = (f"{WRITE_CLK_NS + 0.2}n", f"{WRITE_CLK_NS + 5.9}n")
    edges = [
        ("tclk", "clk", "half", "rise", f"{READ_CLK_NS - 0.5}n", f"{READ_CLK_NS + 0.5}n"),
        *edge_crossings("twl", f"wl{ROW}", "rise", *read),
        *[(f"t{line}{percent}", node, f"level{percent}", "rise", *read)
          for line, node in (("wl", f"wl{ROW}"), ("rwl", "rwl")) for percent in SHAPE_PERCENTS],
        ("trwl", "rwl", "half", "rise", *read),
        ("ttrip", "xctl.trip", "half", "rise", *read),
        *edge_crossings("tsae", "sae", "rise", *read),
        ("tsai", "sai", "half", "rise", *read),
        *edge_crossings("tqle", "qle", "rise", *read),
        ("tqlef", "qle", "half", "fall", f"{READ_CLK_NS}n", f"{READ_CLK_NS + 5.9}n"),
        ("tend", "pre_n", "half", "fall", *read_end),
        ("tclk_w", "clk", "half", "rise", f"{WRITE_CLK_NS - 0.5}n", f"{WRITE_CLK_NS + 0.5}n"),
        *edge_crossings("tpre_w", "pre_n", "rise", *write),
        *edge_crossings("twen_w", "wen", "rise", *write),
        ("twl_w", f"wl{ROW}", "half", "rise", *write),
        *edge_crossings("tboost", "boost", "rise", *write),
        ("twlf_w", f"wl{ROW}", "half", "fall", *write),
        ("tboostf", "boost", "half", "fall", *write),
        ("twenf_w", "wen", "half", "fall", *write),
        ("tend_w", "pre_n", "half", "fall", *write_end),
    ]
    stop = WRITE_CLK_NS + 6
    shape_levels = "\n".join(f"let level{percent} = {percent / 100:g}*vsup" for percent in SHAPE_PERCENTS)
    shape_times = "\n".join(f"let t_{line}_{percent}_ns = (t{line}{percent} - t{line})*1e9"
                             for line in ("wl", "rwl") for percent in SHAPE_PERCENTS)
    return f"""{title_and_includes("control and row decoder", header, netlist)}
{macro_sources(write=True)}
* sixteen columns and their output latches as line charge
{line_loads(16)}

.control
set num_threads=1
save v(vdd) v(vddp) i(vperiphery) v(clk) v(wl{ROW}) v(rwl) v(sae) v(sai) v(qle) v(pre_n) v(wen) v(boost) v(xctl.rbl) v(xctl.trip)
tran 10p {stop}n 0 100p
meas tran vsup find v(vdd) at=0.5n
let half = 0.5*vsup
let low = 0.2*vsup
let high = 0.8*vsup
{shape_levels}
{crossings(edges)}
meas tran iperiphery avg i(vperiphery) from=0.2n to=0.6n
let i_periphery_ua = iperiphery * 1e6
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
{shape_times}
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
let t_w_pre_ns = (tpre_w - tclk_w)*1e9
let t_w_pre_edge_ns = (tpre_w80 - tpre_w20)*1e9/0.6
let t_w_wen_ns = (twen_w - tclk_w)*1e9
let t_w_wen_edge_ns = (twen_w80 - twen_w20)*1e9/0.6
let t_w_wl_ns = (twl_w - tclk_w)*1e9
let t_clk_boost_ns = (tboost - tclk_w)*1e9
let t_boost_edge_ns = (tboost80 - tboost20)*1e9/0.6
let t_write_wl_off_ns = (twlf_w - tclk_w)*1e9
let t_w_boost_off_ns = (tboostf - tclk_w)*1e9
let t_w_wen_off_ns = (twenf_w - tclk_w)*1e9
let t_write_end_ns = (tend_w - tclk_w)*1e9
if {all_found([edge[0] for edge in edges] + ["vtrip"])}
{measure_lines(CONTROL_FIGURES)}
end
rusage traniter tranpoints trantime
.endc
.end
"""


def write_timing(control):
    """Edges of the write cycle from the control run, ns after the clock edge."""
    return {
        "pre_on": control["t_w_pre_ns"], "pre_off": control["t_write_end_ns"],
        "wen_on": control["t_w_wen_ns"], "wen_off": control["t_w_wen_off_ns"],
        "boost_on": control["t_clk_boost_ns"], "boost_off": control["t_w_boost_off_ns"],
        "wl_on": control["t_w_wl_ns"], "wl_off": control["t_write_wl_off_ns"],
        "edges": {"pre": control["t_w_pre_edge_ns"], "wen": control["t_w_wen_edge_ns"],
                  "boost": control["t_boost_edge_ns"], "wl": control["t_wl_edge_ns"]},
    }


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


READ_FIGURES = ["tacc_spice_ns", "t_clk_sae_spice_ns", "split_spice_mv", "t_clk_so_spice_ns", "t_clk_qle_spice_ns"]


def read_deck(header, netlist):
    """One read of a 1 on row 3, the column bench's circuit: extracted column 0 with its output
    latch, the schematic control and decoder, fifteen columns as line charge."""
    cells = "\n".join(
        f".ic v(xcol.xcell{row}_q)={'{vdd}' if row == ROW else 0} v(xcol.xcell{row}_qb)={0 if row == ROW else '{vdd}'}"
        for row in range(16))
    window = (f"{READ_CLK_NS}n", f"{READ_CLK_NS + 5}n")
    edges = [
        ("tclk", "clk", "half", "rise", f"{READ_CLK_NS - 0.5}n", f"{READ_CLK_NS + 0.5}n"),
        ("tsae", "sae", "half", "rise", *window),
        ("tso", "so", "half", "rise", *window),
        ("tqle", "qle", "half", "rise", *window),
        ("tq", "q", "half", "rise", f"{READ_CLK_NS}n", f"{READ_CLK_NS + 5.9}n"),
    ]
    lines = " ".join(WORDLINES)
    return f"""{title_and_includes("transistor read cycle", header, netlist)}
{macro_sources(write=False)}
xcol bl blb {lines}
+ pre_n dw0 wen boost sae sai so sob vdd vdd vddp vssa 0 column
xlat so sob qle iso q vdd 0 output_latch
xlq ql q vload 0 sg13g2_inv_1

* fifteen more columns and latches as line charge
{line_loads(15)}

{cells}
.ic v(xcol.xsa_sn)={{vdd}} v(xcol.xsa_snb)={{vdd}}
.ic v(xlat.qn)={{vdd}} v(xlat.qp)=0

.control
set num_threads=1
save v(vdd) v(clk) v(q) v(sae) v(so) v(qle) v(bl) v(blb)
tran 10p {READ_CLK_NS + 6}n 0 100p
meas tran vsup find v(vdd) at=0.5n
let half = 0.5*vsup
let dbl = v(bl) - v(blb)
{crossings(edges)}
let split = -1
if tsae > 0
  meas tran split find dbl at=tsae
end
meas tran qbefore find v(q) at={READ_CLK_NS - 0.5}n
let tacc_spice_ns = (tq - tclk)*1e9
let t_clk_sae_spice_ns = (tsae - tclk)*1e9
let t_clk_so_spice_ns = (tso - tclk)*1e9
let t_clk_qle_spice_ns = (tqle - tclk)*1e9
let split_spice_mv = split*1e3
if {all_found([edge[0] for edge in edges] + ["split"])} & qbefore < half
{measure_lines(READ_FIGURES)}
end
rusage traniter tranpoints trantime
.endc
.end
"""


def header_deck(header, netlist, c_vddp_ff):
    """Header waking the periphery's capacitance on VDDP from 0 V, SLEEP falling through 1 kohm at
    2 ns."""
    edges = [
        ("tsleep", "sleep", "half", "fall", "1n", "3n"),
        ("tlow", "vddp", "low", "rise", "2n", "39n"),
        ("thigh", "vddp", "high", "rise", "2n", "39n"),
    ]
    return f"""{title_and_includes("power header", header, netlist)}
vdd vdd 0 {{vdd}}
vsleep sleep_s 0 pwl(0 {{vdd}} 2n {{vdd}} 2.1n 0)
rsleep sleep_s sleep 1k
xheader sleep 0 vdd vddp fen 0 power_header
cvddp vddp 0 {c_vddp_ff:.1f}f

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


SLEEP_FIGURES = ["i_header_low_ua", "i_control_low_ua", "q_header_fc", "q_control_fc"]
SLEEP_COLUMN_FIGURES = ["i_column_low_ua", "i_column_top_ua", "q_column_fc"]


def sleep_deck(header, netlist):
    """Header off, control and decoder held by ISO, each on VDDP through its own sense source: VDDP
    held at half the supply for the leakage, then taken up to the supply for the charge."""
    inputs = "\n".join(f"r{pin} low_s {pin} 1k" for pin in ["clk", "cs", "we", "a0", "a1", "a2", "a3"] + DATA)
    return f"""{title_and_includes("sleep levels, header, control and decoder", header, netlist)}
vdd  vdd  0 {{vdd}}
vsleep sleep_s 0 {{vdd}}
rsleep sleep_s sleep 1k
viso iso_s 0 {{vdd}}
riso iso_s iso 1k
vlow low_s 0 0
{inputs}

xheader sleep 0 vdd vddp_header fen 0 power_header
xctl clk cs we a0 a1 a2 a3 {' '.join(DATA)} iso rwl ar0 ar1 ar2 ar3
+ {' '.join(f"dw{bit}" for bit in range(16))} wlen pre_n wen boost sae sai qle vddp_control vdd 0 control
xdec ar0 ar1 ar2 ar3 wlen iso {' '.join(WORDLINES)} rwl vddp_control vdd 0 row_decoder
{line_loads(16)}

* VDDP from the bench; the header's current into it and the blocks' out of it
vvddp vddp 0 pwl(0 {{0.5*vdd}} 0.1n {{0.5*vdd}} 0.2n {{vdd}})
vheader vddp_header vddp 0
vcontrol vddp vddp_control 0

.control
set num_threads=1
tran 2p 0.8n 0 10p
meas tran iheader find i(vheader) at=0.05n
meas tran icontrol find i(vcontrol) at=0.05n
let i_header_low_ua = iheader * 1e6
let i_control_low_ua = icontrol * 1e6
{charge_lines("q_header_fc", "vheader", "0.05n", "0.8n", sign=-1)}
{charge_lines("q_control_fc", "vcontrol", "0.05n", "0.8n")}
{measure_lines(SLEEP_FIGURES)}
rusage traniter tranpoints trantime
.endc
.end
"""


def sleep_column_deck(header, netlist):
    """The extracted column with its inputs at their levels in sleep (all low) and VDDP from the
    bench: held at half the supply, taken up to the supply for the charge, then held at the supply."""
    cells = "\n".join(
        f".ic v(xcol.xcell{row}_q)={'{vdd}' if row % 2 else 0} v(xcol.xcell{row}_qb)={0 if row % 2 else '{vdd}'}"
        for row in range(16))
    inputs = "\n".join(f"r{pin} low_s {pin} 1k" for pin in ["pre_n", "dw", "wen", "boost", "sae", "sai"] + WORDLINES)
    return f"""{title_and_includes("sleep levels, column", header, netlist)}
.param level=0.5
xcol bl blb {' '.join(WORDLINES)} pre_n dw wen boost sae sai so sob vdd vdd vddp_column vssa 0 column
vdd  vdd  0 {{vdd}}
vlow low_s 0 0
{inputs}
vvddp vddp 0 pwl(0 {{level*vdd}} 0.1n {{level*vdd}} 0.2n {{vdd}})
vcolumn vddp vddp_column 0

{cells}

.control
set num_threads=1
tran 2p 0.8n 0 10p
meas tran icolumn find i(vcolumn) at=0.05n
let i_column_low_ua = icolumn * 1e6
{charge_lines("q_column_fc", "vcolumn", "0.05n", "0.8n")}
echo "i_column_low_ua = $&i_column_low_ua"
echo "q_column_fc = $&q_column_fc"
alterparam level=1
reset
tran 2p 0.1n 0 10p
meas tran icolumn find i(vcolumn) at=0.05n
let i_column_top_ua = icolumn * 1e6
echo "i_column_top_ua = $&i_column_top_ua"
rusage traniter tranpoints trantime
.endc
.end
"""


# mode currents
# States of the column run: (FEN, VDDP) as fractions of the supply, in the order run. Each state
# differs from the one before it in FEN or VDDP, so a figure left over from a failed operating
# point shows as a wrong level.
COLUMN_STATES = {"awake": (1, 1), "light": (1, 0), "retention": (0, 0)}
COLUMN_STATE_FIGURES = ["i_column", "vssa", "fen", "vddp", "cells"]
COLUMN_MODE_FIGURES = [f"{name}_{state}_{'ua' if name.startswith('i_') else 'v'}"
                       for state in COLUMN_STATES for name in COLUMN_STATE_FIGURES]

# periphery run in sleep: RET as a fraction of the supply
SLEEP_STATES = {"light": 0, "retention": 1}
SLEEP_STATE_FIGURES = ["i_periphery", "fen", "gate", "latches"]
PERIPHERY_SLEEP_FIGURES = [f"{name}_{state}_{'ua' if name.startswith('i_') else 'v'}"
                           for state in SLEEP_STATES for name in SLEEP_STATE_FIGURES]

# periphery run awake, ns: ISO falls at ISO_FALL_NS; standby is taken from the operating point's
# window and active idle from the last window, against the window before it. Once ISO has fallen the
# current takes 1 to 3 us to settle at tt, so the windows start at 2 us.
ISO_FALL_NS = 1.0
STANDBY_WINDOW_NS = (0.2, 0.8)
IDLE_WINDOWS_NS = ((2000.0, 3000.0), (3000.0, 4000.0))
PERIPHERY_AWAKE_FIGURES = ["i_periphery_standby_ua", "i_periphery_idle_early_ua", "i_periphery_idle_ua",
                           "iso_idle_v", "vddp_idle_v", "gate_idle_v", "latches_idle_v"]

# a settled idle current, between its last two windows, moves by less than this fraction
IDLE_SETTLED = 0.05

# Gmin stepping drops nodesets and can leave a cell or latch at its metastable point. The high node
# of each is tied to VDD through HOLD_OHMS, which leaves no other operating point. The node sits at
# the supply in its state anyway, so the tie only takes over part of its pull-up's current, from the
# same supply.
HOLD_OHMS = "1k"


def stored_levels(rows, node, at_ns=None):
    """Nodesets of stored states, a 1 on odd rows and a 0 on even ones, with each high node tied to
    vdd through HOLD_OHMS, and the control lines that leave in the vector node the smallest
    difference between each true and complement node (at at_ns in a transient), signed so that a
    state that has flipped or gone metastable shows low. rows maps a row to its two node names."""
    lines = []
    for row, (true, complement) in rows.items():
        high, low = (true, complement) if row % 2 else (complement, true)
        lines.append(f".nodeset v({high})={{vdd}} v({low})=0")
        lines.append(f"rhold_{node}{row} {high} vdd {HOLD_OHMS}")
    checks = [f"let {node} = 1e9"]
    for row, (true, complement) in rows.items():
        sign = "" if row % 2 else "-"
        if at_ns is None:
            checks.append(f"let held = {sign}(v({true}) - v({complement}))")
        else:
            checks.append(f"meas tran held_true find v({true}) at={at_ns}n")
            checks.append(f"meas tran held_complement find v({complement}) at={at_ns}n")
            checks.append(f"let held = {sign}(held_true - held_complement)")
        checks.append(f"if held < {node}\n  let {node} = held\nend")
    return "\n".join(lines), "\n".join(checks)


def column_rows():
    return {row: (f"xcol.xcell{row}_q", f"xcol.xcell{row}_qb") for row in range(16)}


def latch_rows():
    return {bit: (f"xlat{bit}.qp", f"xlat{bit}.qn") for bit in range(16)}


def modes_column_deck(header, netlist):
    """The extracted column with every line low and the array holding alternate rows, at three
    operating points: awake (FEN and VDDP at the supply), light sleep (VDDP at 0 V) and retention
    (FEN at 0 V as well, VSSA left to settle). The column's current from VDD counts FEN while FEN
    is high, since the header's gate drives it from VDD, and VDDP while the header is on."""
    inputs = "\n".join(f"r{pin} low_s {pin} 1k" for pin in ["pre_n", "dw", "wen", "boost", "sae", "sai"] + WORDLINES)
    nodesets, held = stored_levels(column_rows(), "cells")
    runs = []
    for state, (fen, vddp) in COLUMN_STATES.items():
        drawn = ["i(vdd)"] + (["i(vfen)"] if fen else []) + (["i(vvddp)"] if vddp else [])
        runs.append(f"""let supply = @vdd[dc]
alter vfen dc = {'$&supply' if fen else 0}
alter vvddp dc = {'$&supply' if vddp else 0}
op
let i_column_{state}_ua = -({' + '.join(drawn)}) * 1e6
let vssa_{state}_v = v(vssa)
let fen_{state}_v = v(fen)
let vddp_{state}_v = v(vddp)
{held}
let cells_{state}_v = cells
{measure_lines([f"{name}_{state}_{'ua' if name.startswith('i_') else 'v'}" for name in COLUMN_STATE_FIGURES])}""")
    return f"""{title_and_includes("mode currents, column", header, netlist)}
* pA set the rail in retention at ss, so the current tolerance and the conductance across each
* junction are taken well below them
.options abstol=1e-15 gmin=1e-15
xcol bl blb {' '.join(WORDLINES)} pre_n dw wen boost sae sai so sob fen vdd vddp vssa 0 column
vdd   vdd  0 {{vdd}}
vfen  fen  0 0
vvddp vddp 0 0
vlow  low_s 0 0
{inputs}

{nodesets}

.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


def periphery_lines():
    """Header, control, decoder and sixteen output latches; the amplifiers' outputs, on VDDP, and
    every control input held low."""
    inputs = "\n".join(f"r{pin} low_s {pin} 1k" for pin in ["clk", "cs", "we", "a0", "a1", "a2", "a3"] + DATA)
    latches = "\n".join(f"xlat{bit} so_low so_low qle iso q{bit} vdd 0 output_latch" for bit in range(16))
    return f"""vlow low_s 0 0
vso so_low 0 0
{inputs}
xheader sleep ret vdd vddp fen 0 power_header
xctl clk cs we a0 a1 a2 a3 {' '.join(DATA)} iso rwl ar0 ar1 ar2 ar3
+ {' '.join(f"dw{bit}" for bit in range(16))} wlen pre_n wen boost sae sai qle vddp vdd 0 control
xdec ar0 ar1 ar2 ar3 wlen iso {' '.join(WORDLINES)} rwl vddp vdd 0 row_decoder
{latches}"""


def modes_sleep_deck(header, netlist):
    """The periphery with SLEEP and ISO high and VDDP held at 0 V, at two operating points: light
    sleep (RET low) and retention (RET high). The current from VDD is the header's off-current into
    VDDP and the leakage of everything on VDD. VDDP settles at up to 0.2 V at ss and sf, where the
    header passes a little less, but the operating points took twice as long to find there."""
    nodesets, held = stored_levels(latch_rows(), "latches")
    runs = []
    for state, ret in SLEEP_STATES.items():
        runs.append(f"""let supply = @vdd[dc]
alter vret dc = {'$&supply' if ret else 0}
op
let i_periphery_{state}_ua = -i(vdd) * 1e6
let fen_{state}_v = v(fen)
let gate_{state}_v = v(xheader.gate)
{held}
let latches_{state}_v = latches
{measure_lines([f"{name}_{state}_{'ua' if name.startswith('i_') else 'v'}" for name in SLEEP_STATE_FIGURES])}""")
    return f"""{title_and_includes("mode currents, periphery asleep", header, netlist)}
.options abstol=1e-15 gmin=1e-15
vdd   vdd   0 {{vdd}}
vsleep sleep 0 {{vdd}}
viso  iso   0 {{vdd}}
vret  ret   0 0
vvddp vddp  0 0
{periphery_lines()}

{nodesets}

.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


def modes_awake_deck(header, netlist):
    """The periphery with the header on and its own VDDP, from an operating point with ISO high
    (standby); ISO then falls and the control block idles with CLK and CS low (active idle)."""
    (early_from, early_to), (late_from, late_to) = IDLE_WINDOWS_NS
    nodesets, held = stored_levels(latch_rows(), "latches", late_from)
    return f"""{title_and_includes("mode currents, periphery awake", header, netlist)}
.options abstol=1e-15
vdd   vdd   0 {{vdd}}
vsleep sleep 0 0
vret  ret   0 0
viso  iso_s 0 pwl(0 {{vdd}} {ISO_FALL_NS - 0.05}n {{vdd}} {ISO_FALL_NS + 0.05}n 0)
riso  iso_s iso 1k
{periphery_lines()}

{nodesets}

.control
set num_threads=1
save v(iso) v(vddp) v(xheader.gate) i(vdd) {' '.join(f"v({node})" for pair in latch_rows().values() for node in pair)}
tran 10p {late_to}n 0 100n
meas tran istandby avg i(vdd) from={STANDBY_WINDOW_NS[0]}n to={STANDBY_WINDOW_NS[1]}n
meas tran iearly avg i(vdd) from={early_from}n to={early_to}n
meas tran ilate avg i(vdd) from={late_from}n to={late_to}n
let i_periphery_standby_ua = -istandby * 1e6
let i_periphery_idle_early_ua = -iearly * 1e6
let i_periphery_idle_ua = -ilate * 1e6
meas tran iso_idle_v find v(iso) at={late_from}n
meas tran vddp_idle_v find v(vddp) at={late_from}n
meas tran gate_idle_v find v(xheader.gate) at={late_from}n
{held}
let latches_idle_v = latches
{measure_lines(PERIPHERY_AWAKE_FIGURES)}
rusage traniter tranpoints trantime
.endc
.end
"""


def check_level(figures, name, expected, vdd, tolerance=0.05):
    if abs(figures[name] - expected) > tolerance * vdd:
        raise MeasureError(f"{name} is {figures[name]:.4g} V, not {expected:.4g} V: the operating point of that "
                           "state was not found")


def check_held(figures, name, vdd, vssa=0.0):
    if figures[name] < 0.5 * (vdd - vssa):
        raise MeasureError(f"{name} is {figures[name]:.4g} V: a stored state was lost or left metastable")


def mode_currents(column, asleep, awake, vdd, columns=COLUMNS):
    """VSSA in retention and the macro's current from VDD in each mode with no cycle running, uA:
    the periphery's own runs plus the given number of columns in the matching state. Every level
    that tells which operating point was found is checked first."""
    for state, (fen, vddp) in COLUMN_STATES.items():
        check_level(column, f"fen_{state}_v", fen * vdd, vdd)
        check_level(column, f"vddp_{state}_v", vddp * vdd, vdd)
        check_held(column, f"cells_{state}_v", vdd, column[f"vssa_{state}_v"])
    for state, ret in SLEEP_STATES.items():
        check_level(asleep, f"fen_{state}_v", (1 - ret) * vdd, vdd)
        check_level(asleep, f"gate_{state}_v", vdd, vdd)
        check_held(asleep, f"latches_{state}_v", vdd)
    check_level(awake, "iso_idle_v", 0.0, vdd)
    check_level(awake, "vddp_idle_v", vdd, vdd)
    check_level(awake, "gate_idle_v", 0.0, vdd)
    check_held(awake, "latches_idle_v", vdd)

    vssa = column["vssa_retention_v"]
    if not 0 < vssa < 0.5 * vdd:
        raise MeasureError(f"VSSA settles at {vssa:.4g} V in retention, outside 0 V to half the supply")
    if any(column[f"vssa_{state}_v"] > 0.05 * vdd for state in ("awake", "light")):
        raise MeasureError("VSSA is off VSS with the footers on")
    idle, early = awake["i_periphery_idle_ua"], awake["i_periphery_idle_early_ua"]
    if idle <= 0 or abs(idle - early) > IDLE_SETTLED * idle:
        raise MeasureError(f"the idle current has not settled ({early:.4g} then {idle:.4g} uA)")

    currents = {
        "I_ACTIVE_IDLE_UA": idle + columns * column["i_column_awake_ua"],
        "I_STANDBY_UA": awake["i_periphery_standby_ua"] + columns * column["i_column_awake_ua"],
        "I_LIGHT_SLEEP_UA": asleep["i_periphery_light_ua"] + columns * column["i_column_light_ua"],
        "I_RETENTION_UA": asleep["i_periphery_retention_ua"] + columns * column["i_column_retention_ua"],
    }
    for name, value in currents.items():
        if not value > 0:
            raise MeasureError(f"{name} is {value:.4g} uA: the macro would feed VDD")
    return {"VSSA_RET_V": vssa, **currents}


# model run

def model_testbench(params):
    overrides = ",\n    ".join(f".{name}({value:.6g})" for name, value in sorted(params.items()))
    return f"""`timescale 1ns/1ps

module model_read;
  logic CLK = 0, CS = 0, WE = 0, SLEEP = 0, ISO = 1, RET = 0;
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
    $display("t_clk_so_model_ns = %.6f", dut.t_so_ns);
    $display("t_clk_qle_model_ns = %.6f", dut.t_qle_ns);
    $display("split_model_mv = %.4f", dut.split_v * 1e3);
    $display("q_model = %b", Q[0]);
    $finish;
  end

  // a model read slower than 10 us is a fault of its parameters, not a hang
  initial begin
    #10000 $display("model read never changed Q");
    $finish;
  end
endmodule
"""


MODEL_FIGURES = ["tacc_model_ns", "t_clk_sae_model_ns", "t_clk_so_model_ns", "t_clk_qle_model_ns", "split_model_mv",
                 "q_model"]


def run_icarus(folder, name, text, figures):
    bench = folder / f"{name}.sv"
    bench.write_text(text)
    binary = folder / f"{name}.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(bench)],
                                 capture_output=True, text=True, cwd=ROOT)
    (folder / f"{name}.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise MeasureError("the model did not compile: " + compile_run.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    with open(folder / f"{name}.log", "a") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the model run {name} failed")
    return parse_figures(result.stdout, figures)


def run_model(params, folder):
    figures = run_icarus(folder, "model_read", model_testbench(params), MODEL_FIGURES)
    if figures["q_model"] != 1:
        raise MeasureError("the model read a wrong bit")
    return figures


def model_write_testbench(params, falls):
    """One write of row 3 for each wordline fall, each by its own instance of the model with the fall
    in place of any T_WRITE_WL_OFF_NS in params."""
    overrides = "".join(f".{name}({value:.6g}), " for name, value in sorted(params.items())
                        if name != "T_WRITE_WL_OFF_NS")
    ports = ".CLK(CLK), .CS(CS), .WE(WE), .A(A), .D(D), .Q(), .SLEEP(SLEEP), .ISO(ISO), .RET(RET)"
    instances = "\n".join(f"  sram16x16_model #({overrides}.T_WRITE_WL_OFF_NS({fall:.6g})) {label} ({ports});"
                          for label, fall in falls.items())
    clear = "\n".join(f"    {label}.array[{ROW}] = '0;" for label in falls)
    results = "\n".join(f'    $display("write_model_{label} = %0d", {label}.array[{ROW}] === 16\'h0001);'
                         for label in falls)
    return f"""`timescale 1ns/1ps

module model_write;
  logic CLK = 0, CS = 0, WE = 0, SLEEP = 0, ISO = 1, RET = 0;
  logic [3:0] A = 4'd{ROW};
  logic [15:0] D = 16'h0001;

{instances}

  initial begin
{clear}
    #35 ISO = 0;
    CS = 1;
    WE = 1;
    #5 CLK = 1;
    #100;
{results}
    $finish;
  end
endmodule
"""


def run_model_write(params, falls, folder):
    """1 for each wordline fall with which the model writes row 3, 0 for each with which it does not."""
    return run_icarus(folder, "model_write", model_write_testbench(params, falls),
                      [f"write_model_{label}" for label in falls])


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
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted|simulation\(s\) aborted|Timestep too small",
                                           result.stdout + result.stderr, re.M | re.I):
        raise MeasureError(f"the {name} run failed, see {name}.log")
    try:
        return parse_figures(result.stdout, figures)
    except MeasureError as error:
        raise MeasureError(f"{name} run: {error}")


def cut_write(folder, name, header, netlist, timing, fall_ns):
    """Whether row 3 is written with its wordline falling at fall_ns after the clock edge."""
    figures = simulate(folder, name, write_deck(header, netlist, timing, fall_ns), WRITE_FIGURES)
    return figures["write_flip_spice"] == 1


def write_run(folder, header, netlist, timing):
    """The write run's figures and the cell's flip time, the earliest wordline fall with which the
    write still takes, bisected from the wordline's rise to its fall in the control run."""
    write = simulate(folder, "write", write_deck(header, netlist, timing), WRITE_FIGURES)
    if write["write_flip_spice"] != 1:
        raise MeasureError("the transistor write did not flip row 3")
    if write["t_clk_cross_ns"] <= 0:
        raise MeasureError("the nodes of row 3 did not cross in the write run")
    steps = itertools.count(1)
    write["t_clk_flip_ns"] = shortest_wordline(
        lambda fall: cut_write(folder, f"write_cut{next(steps)}", header, netlist, timing, fall),
        timing["wl_on"], timing["wl_off"], FLIP_RESOLUTION_NS)
    return write


def sleep_run(folder, header, netlist, control):
    sleep = simulate(folder, "sleep", sleep_deck(header, netlist), SLEEP_FIGURES)
    column = simulate(folder, "sleep_column", sleep_column_deck(header, netlist), SLEEP_COLUMN_FIGURES)
    return sleep_fit(sleep, column, control["vdd_v"], control["i_periphery_ua"])


def modes_run(folder, header, netlist, vdd):
    column = simulate(folder, "modes_column", modes_column_deck(header, netlist), COLUMN_MODE_FIGURES)
    asleep = simulate(folder, "modes_sleep", modes_sleep_deck(header, netlist), PERIPHERY_SLEEP_FIGURES)
    awake = simulate(folder, "modes_awake", modes_awake_deck(header, netlist), PERIPHERY_AWAKE_FIGURES)
    return column, asleep, awake, mode_currents(column, asleep, awake, vdd)


def bench(folder, header, netlist):
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    source = run_name(corner)
    spiceinit(folder)
    control = simulate(folder, "control", control_deck(header, netlist), CONTROL_FIGURES)
    bitline = simulate(folder, "bitline", bitline_deck(header, netlist), ["q_bl_fc"])
    replica = simulate(folder, "replica",
                       replica_deck(header, netlist, control["vddp_v"], control["v_trip_v"],
                                    wordline_offsets(control, "rwl")),
                       REPLICA_FIGURES)
    if replica["pre_min_v"] < 0.9 * control["vddp_v"]:
        raise MeasureError("precharge returned during the replica run")
    if abs(replica["i_idle_ua"]) > 0.01 * replica["i_rbl_ua"]:
        raise MeasureError(f"the replica line draws {replica['i_idle_ua']:.3g} uA before RWL rises")
    cell = simulate(folder, "cell",
                    cell_deck(header, netlist, wordline_offsets(control), cell_samples(control),
                              control["t_sae_edge_ns"], control["t_sae_sai_ns"]),
                    CELL_FIGURES)
    c_bl = step_capacitance(bitline["q_bl_fc"], BITLINE_STEP_V)
    sense = simulate(folder, "sense",
                     sense_deck(header, netlist, c_bl, control["t_sae_edge_ns"], control["t_sae_sai_ns"]),
                     ["t_sense_a_ns", "t_sense_b_ns", "t_so_edge_ns"])
    latch = simulate(folder, "latch", latch_deck(header, netlist, sense["t_so_edge_ns"], control["t_qle_edge_ns"]),
                     ["t_qle_q_ns", "t_so_q_ns"])
    write = write_run(folder, header, netlist, write_timing(control))
    flip = simulate(folder, "flip", flip_deck(header, netlist), ["v_flip_v"])
    sleep = sleep_run(folder, header, netlist, control)
    header_run = simulate(folder, "header", header_deck(header, netlist, sleep["C_VDDP_FF"]),
                          ["t_vddp_low_ns", "t_vddp_high_ns"])
    column, asleep, awake, modes = modes_run(folder, header, netlist, control["vdd_v"])
    params = parameters(control, bitline, replica, cell, sense, latch, header_run, write, flip, sleep, modes)
    (folder / f"sram16x16_{corner}.svh").write_text(defaults_header(params, source))

    model = run_model(params, folder)
    spice = simulate(folder, "read", read_deck(header, netlist), READ_FIGURES)

    figures = {"temp_c": float(os.environ["SIGNOFF_TEMP"])}
    figures.update({name.lower(): value for name, value in params.items() if name not in FIXED})
    figures.update({
        "i_sleep_ua": sleep["I_SLEEP_UA"],
        "c_vddp_ff": sleep["C_VDDP_FF"],
        "i_array_light_ua": COLUMNS * column["i_column_light_ua"],
        "i_array_retention_ua": COLUMNS * column["i_column_retention_ua"],
        "array_share_pct": 100 * column["i_column_retention_ua"] / column["i_column_light_ua"],
        "i_periphery_light_ua": asleep["i_periphery_light_ua"],
        "i_periphery_retention_ua": asleep["i_periphery_retention_ua"],
        "write_flip_spice": write["write_flip_spice"],
        "t_clk_cross_ns": write["t_clk_cross_ns"],
        "t_rwl_trip_ns": control["t_rwl_trip_ns"],
        "t_sense_a_ns": sense["t_sense_a_ns"],
        "t_sense_b_ns": sense["t_sense_b_ns"],
        "t_clk_sae_model_ns": model["t_clk_sae_model_ns"],
        "t_clk_sae_spice_ns": spice["t_clk_sae_spice_ns"],
        "t_clk_so_model_ns": model["t_clk_so_model_ns"],
        "t_clk_so_spice_ns": spice["t_clk_so_spice_ns"],
        "t_clk_qle_model_ns": model["t_clk_qle_model_ns"],
        "t_clk_qle_spice_ns": spice["t_clk_qle_spice_ns"],
        "split_model_mv": model["split_model_mv"],
        "split_spice_mv": spice["split_spice_mv"],
        "tacc_model_ns": model["tacc_model_ns"],
        "tacc_spice_ns": spice["tacc_spice_ns"],
    })
    split = error_pct(model["split_model_mv"], spice["split_spice_mv"])
    figures["split_err_signed_pct"] = split
    figures["split_err_pct"] = abs(split)
    signed = error_pct(model["tacc_model_ns"], spice["tacc_spice_ns"])
    figures["tacc_err_signed_pct"] = signed
    figures["tacc_err_pct"] = abs(signed)
    return figures


def write_cut_bench(folder, header, netlist):
    """The write run with its wordline cut at each of WRITE_CUTS_NS after the cell's flip time, on the
    transistors and in the model with this corner's write parameters."""
    spiceinit(folder)
    control = simulate(folder, "control", control_deck(header, netlist), CONTROL_FIGURES)
    timing = write_timing(control)
    write = write_run(folder, header, netlist, timing)
    flip = simulate(folder, "flip", flip_deck(header, netlist), ["v_flip_v"])
    params = {
        "VDD_V": control["vdd_v"],
        "V_BOOST_V": write["v_boost_v"],
        "V_FLIP_V": flip["v_flip_v"],
        "T_CLK_FLIP_NS": write["t_clk_flip_ns"],
        "T_CLK_BOOST_NS": control["t_clk_boost_ns"],
        "T_WRITE_END_NS": control["t_write_end_ns"],
    }
    falls = {label: params["T_CLK_FLIP_NS"] + offset for label, offset in WRITE_CUTS_NS.items()}
    model = run_model_write(params, falls, folder)

    figures = {name.lower(): value for name, value in params.items()}
    figures["t_clk_cross_ns"] = write["t_clk_cross_ns"]
    figures["t_w_wl_ns"] = timing["wl_on"]
    figures["t_write_wl_off_ns"] = timing["wl_off"]
    for label, fall in falls.items():
        figures[f"cut_{label}_ns"] = fall
        figures[f"write_spice_{label}"] = int(cut_write(folder, f"cut_{label}", header, netlist, timing, fall))
        figures[f"write_model_{label}"] = model[f"write_model_{label}"]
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
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write-cut", action="store_true",
                        help="only the write run with its wordline cut before and after the cell flips, "
                             "against the model")
    args = parser.parse_args()
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        os.environ["SIGNOFF_TEMP"]
    except KeyError as missing:
        sys.exit(f"model bench: {missing} is not set; run it through signoff")
    try:
        figures = (write_cut_bench if args.write_cut else bench)(folder, header, netlist)
    except MeasureError as error:
        sys.exit(f"model bench: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    cpu = sum(usage.ru_utime + usage.ru_stime
              for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    print(f"cpu_s = {cpu:.1f}")
    if args.write_cut:
        differ = [label for label in WRITE_CUTS_NS
                  if figures[f"write_model_{label}"] != figures[f"write_spice_{label}"]]
        if differ:
            sys.exit(f"model bench: the model and the transistors differ with the {' and '.join(differ)} cut")


if __name__ == "__main__":
    main()
