#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cal.py : impedance calibration over mismatch seeds, on transistors
# ---------------------------------------------------------------------------
"""usage: cal.py                          (under signoff, from its environment)
       cal.py --corner CORNER FOLDER
       cal.py HEADER NETLIST FOLDER

With --corner the script writes the corner's header and the leaf cells from
spice/ into FOLDER itself. With HEADER and NETLIST it takes both as given."""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path.insert(0, str(BENCH))

import corner    # noqa: E402
import measure   # noqa: E402
import mismatch  # noqa: E402
import rl        # noqa: E402
from measure import MeasureError  # noqa: E402

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
SEEDS          = (1101, 1213, 1327, 1439, 1543, 1657, 1769, 1871,
                  1987, 2099, 2203, 2311, 2423, 2539, 2647, 2753)
CELLS          = ("replica", "sa_comp", "tapsel", "predrv", "sst_leg", "pad")
RTL            = ("rtl/gert_pkg.sv", "rtl/zcal.sv", "rtl/seq.sv", "bench/cal_top.sv")
DECIDE_RTL     = RTL + ("bench/cal_decide.sv",)
PACKAGE        = ROOT / "rtl" / "gert_pkg.sv"

LOAD           = 100.0               # ohm, differential
CODES          = 128
CLOCK_PERIOD   = 1e-9                # clk1
CLOCK_SHAPE    = 6.0                 # k of tanh(k sin), a 32 ps 20-80 % edge
CLOCK_SOURCE   = 100.0               # ohm
CLOCK_LOAD     = 1e-15               # F, a flop's clock pin and its wire
CODE_SOURCE    = 500.0               # ohm, RTL output driver
CODE_EDGE      = 20e-12
POR_RELEASE    = 3e-9
TRAN_STEP      = 1e-12
TRAN_MAX       = 250e-12
LOGIC_INPUT    = 20e-12              # adc_bridge delay, an input buffer
LOGIC_DELAY    = 30e-12              # d_cosim delay, a flop's clock to output
PROBE_CURRENT  = 100e-6              # A into pad p, for the small-signal slope

SETTLE_BAND    = 0.1e-3              # V, replica node against its value at the decision
SETTLE_GUARD   = 20e-12              # value taken this long before the comparator clock
DRIFT_WINDOW   = 1e-9                # last stretch before a decision

TRIP_ESTIMATE  = 5e-3                # V either side of zero input, preamp DC sweep
TRIP_DC_STEP   = 0.1e-3
TRIP_SPAN      = 1.2e-3              # V either side of the preamp's balance
TRIP_STEPS     = 7                   # 2.4 mV / 2^7 = 18.8 uV
WIDE_SPAN      = 10e-3               # V either side of zero input, when TRIP_SPAN missed
WIDE_STEPS     = 10                  # 20 mV / 2^10 = 19.5 uV
TRIP_START     = 20e-12              # comparator clock rise
TRIP_STOP      = 0.5e-9              # q and qb read here
TRIP_STEP      = 10e-12
LEVEL_AGREE    = 10e-6               # V, trip deck's operating point against the sweep

# A closed loop decides with the comparator's history and the replica still
# drifting, which the per-seed form leaves out. GUARD covers both at once:
# history of 0.047 mV plus its 0.031 mV search cell (comp bench, ss_cold, the
# most of any corner) and drift up to 0.135 mV over the last nanosecond
# before a decision (cal bench, ss_cold, closed loops on all 16 seeds). A
# decision inside their sum can go either way and move the code by one, so
# such a seed takes the closed loop's codes.
GUARD          = 0.22e-3             # V

RELEASE_CODES  = (3, 3, 3, 3)        # every release switch on, no load node floats in DC
REVERSAL_LIMIT = 25e-12              # s, a logic input may land this far behind
WAVE_COLUMNS   = 21                  # time and the 20 vectors of search.txt
DECISION_COLUMNS = 6                 # time, cmp_clk, sp, sn, q and qb of decisions.txt

# Output vector of cal_top, MSB first
OUTPUTS = (["cal_active", "cmp_clk", "sel"] + [f"pcodeb{bit}" for bit in range(6, -1, -1)]
           + [f"ncode{bit}" for bit in range(6, -1, -1)] + ["cal_done", "cal_fail"])

STOP_MESSAGE = "tran simulation interrupted"
STOP_ECHO = "doAnalyses: Too many iterations without convergence"
REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\)")
COSIM_FAULTS = ("failed to load", "unable to open", "mismatched", "cannot open", "no such file")


# ---------------------------------------------------------------------------
# Logic constants
# ---------------------------------------------------------------------------

def package_constant(name, text=None):
    """An int localparam of gert_pkg.sv."""
    text = PACKAGE.read_text() if text is None else text
    found = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
    if not found:
        raise MeasureError(f"gert_pkg.sv: no int localparam {name}")
    return int(found.group(1))


def package_code(name, text=None):
    """A 7-bit code localparam of gert_pkg.sv, such as DEFAULT_NCODE."""
    text = PACKAGE.read_text() if text is None else text
    found = re.search(rf"localparam\s+logic\s*\[6:0\]\s+{name}\s*=\s*7'd(\d+)\s*;", text)
    if not found:
        raise MeasureError(f"gert_pkg.sv: no 7-bit localparam {name}")
    return int(found.group(1))


def search_stop():
    """Power wait and both sides at their time-outs, so only a hung search runs out."""
    power = package_constant("POWER_WAIT_CYCLES")
    per_side = 2 * package_constant("DECISIONS_PER_SIDE") * (
        package_constant("SETTLE_CYCLES") + package_constant("DECISION_TIMEOUT_CYCLES") + 2)
    return POR_RELEASE + (power + 2 * per_side + 16) * CLOCK_PERIOD


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

BUFFER = """* Two inverters of a logic output's strength, so clocks and data reach
* the blocks with real edges.
.subckt cal_buf a y vdd vss
Nn1 m a vss vss nmos_rvt l=21n nfin=2
Np1 m a vdd vdd pmos_rvt l=21n nfin=2
Nn2 y m vss vss nmos_rvt l=21n nfin=4
Np2 y m vdd vdd pmos_rvt l=21n nfin=4
.ends cal_buf

.subckt cal_inv a y vdd vss
Nn1 y a vss vss nmos_rvt l=21n nfin=2
Np1 y a vdd vdd pmos_rvt l=21n nfin=2
.ends cal_inv
"""

# The replica and comparator come first in both decks, in the same order,
# so that a seed gives them the same threshold offsets in both runs and the
# driver draws its own.
def core(replica_node="cmp_in"):
    return ["Rref rref 0 {600*rref_scale}",
            "Xrep pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6",
            "+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6",
            f"+ sel selb cal_active rref {replica_node} cmp_ref vdd 0 replica",
            "Xcmp cmp_in cmp_ref cmp_clk cal_active q qb vdd 0 sa_comp"]


CORE = core()

# In the driver deck the same two instances only take their draws: every
# port on ground leaves them off. Live, they tripled its operating point time.
CORE_DRAWS = ["Xrep " + "0 " * 22 + "replica",
              "Xcmp " + "0 " * 8 + "sa_comp"]


def head(title, paths, seed):
    # ngspice keeps the first seed option it reads, and the header carries one.
    return [title, mismatch.seed_line(seed).strip(), f".include {paths['header']}",
            f".include {paths['netlist']}", BUFFER]


def blocks():
    """Logic outputs a_* into the replica and comparator, with the closed
    loop's buffers and loads in its order, so their draws match too."""
    lines = ["* logic outputs into the blocks",
             f"Rcc a_cmp_clk cc_in {CLOCK_SOURCE:g}",
             "Xccbuf cc_in cmp_clk vdd 0 cal_buf",
             f"Rsel a_sel sel {CODE_SOURCE:g}",
             "Xselb sel selb vdd 0 cal_inv",
             f"Ractive a_cal_active cal_active {CODE_SOURCE:g}"]
    for bit in range(7):
        lines += [f"Rpb{bit} a_pcodeb{bit} pcodeb{bit} {CODE_SOURCE:g}",
                  f"Rnc{bit} a_ncode{bit} ncode{bit} {CODE_SOURCE:g}"]
    return lines + ["",
                    "* comparator outputs into flop-sized loads",
                    "Xlq q q_load vdd 0 cal_inv",
                    "Xlqb qb qb_load vdd 0 cal_inv"]


def deck_search(paths, seed, vdd, stop, gear=False):
    """zcal and seq in d_cosim against the replica and comparator."""
    half = vdd / 2
    digital = [f"d_{name}" for name in OUTPUTS]
    analog = [f"a_{name}" for name in OUTPUTS]
    lines = head(f"cal search seed {seed}", paths, seed) + CORE
    lines += ["Vvdd vdd 0 {vdd}",
              "",
              "* clk1 and power-on reset",
              "* A smooth clock with 32 ps edges: a PULSE source's breakpoints restarted",
              "* the time step at every clk1 edge and cost three times the CPU.",
              f"Bclk clk_src 0 V = {{vdd}}/2*(1 + tanh({CLOCK_SHAPE:g}*sin("
              f"{2 * math.pi / CLOCK_PERIOD:.10g}*(time - {CLOCK_PERIOD / 4:.4e}))))",
              f"Rclk clk_src clk1 {CLOCK_SOURCE:g}",
              f"Cclk clk1 0 {CLOCK_LOAD:g}",
              f"Vpor por 0 PWL(0 0 {POR_RELEASE:.4e} 0 {POR_RELEASE + 20e-12:.4e} {{vdd}})",
              "",
              "* logic",
              "Aadc [clk1 por q qb] [d_clk d_por d_q d_qb] cal_adc",
              f"Acal [d_clk d_por d_q d_qb] [{' '.join(digital)}] cal_logic",
              f"Adac [{' '.join(digital)}] [{' '.join(analog)}] cal_dac",
              f".model cal_adc adc_bridge in_low={half:.6g} in_high={half:.6g} "
              f"rise_delay={LOGIC_INPUT:.4e} fall_delay={LOGIC_INPUT:.4e}",
              '.model cal_logic d_cosim simulation="ivlng" sim_args=["./cal_top.vvp"] '
              f"delay={LOGIC_DELAY:.4e}",
              f".model cal_dac dac_bridge out_low=0 out_high={vdd:.6g} "
              f"t_rise={CODE_EDGE:.4e} t_fall={CODE_EDGE:.4e}",
              ""]
    lines += blocks()
    codes = " ".join(f"v(a_pcodeb{bit})" for bit in range(7))
    codes += " " + " ".join(f"v(a_ncode{bit})" for bit in range(7))
    lines += ["",
              "* The SR latch's operating point is its metastable midpoint, right at the",
              "* bridge threshold, and the run stalled leaving it. It starts set instead.",
              "* cal_active resets high, but the bridge gives 0 until the logic's first",
              "* output, and with the replica and comparator powered down the operating",
              "* point failed (ss_cold, seed 1543). It starts at the reset level.",
              f".ic v(q)=0 v(qb)={vdd:.6g} v(cal_active)={vdd:.6g}",
              "",
              "* Steps of 20 ps across the latch's regeneration ended the run with a",
              "* time step too small. The wire loads are the only linear capacitors",
              "* there, and at the default chgtol they never limit the step.",
              ".option chgtol=1e-18" + (" method=gear" if gear else ""),
              "",
              ".control",
              "* d_cosim cuts trtol to 1 for the whole circuit, which doubled the",
              "* steps; the analog blocks keep the usual 7.",
              "pre_set xtrtol=7",
              "set wr_singlescale",
              f"stop when v(a_cal_done) > {half:.6g}",
              f"tran {TRAN_STEP:.1e} {stop:.4e} 0 {TRAN_MAX:.1e}",
              f"wrdata search.txt v(a_cal_done) v(a_cal_fail) v(cmp_in) v(cmp_ref) "
              f"v(cmp_clk) {codes} v(a_sel)",
              "wrdata decisions.txt v(cmp_clk) v(xcmp.sp) v(xcmp.sn) v(q) v(qb)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_driver(paths, seed, pcode, ncode, state, klu=True):
    """The driver at FFE code 0 and the found codes, pads and 100 ohm, pad p
    high (state "high") or low. A DC sweep of a small current into pad p gives
    the operating point at its middle point and the slopes around it."""
    high = state == "high"
    lines = head(f"cal driver seed {seed} pad p {state}", paths, seed)
    lines[4:4] = [f".include {ROOT}/spice/drv_side.sp", f".include {ROOT}/spice/driver.sp"]
    lines += CORE_DRAWS
    lines += ["Vvddd vddd 0 {vdd}"]
    lines += measure.fixed_code("pcodeb", pcode, True) + measure.fixed_code("ncode", ncode, False)
    lines += ["",
              "* data, pad p follows d[n] and pad n its complement",
              f"Vdata data 0 {'{vdd}' if high else '0'}",
              f"Vdatab datab 0 {'0' if high else '{vdd}'}"]
    for node, source in (("dm", "data"), ("dpb", "data"), ("dmb", "datab"), ("dp", "datab")):
        lines.append(f"R{node} {source} {node} {CODE_SOURCE:g}")
    lines += [""]
    lines += measure.driver_instance(measure.ffe_nets(0), measure.release_nets(RELEASE_CODES))
    lines += ["Xpadp padp 0 pad",
              "Xpadn padn 0 pad",
              f"Rload padp padn {LOAD:g}",
              "Iprobe 0 padp 0",
              ""]
    # With every pre-driver, leg and slot node set, the operating point
    # solves at once and needs no rshunt. With only the pre-driver inputs and
    # outputs set, decks at ff_cold fell to gmin or source stepping, and one
    # to a transient operating point.
    lines += measure.slot_shunts()
    vdd = measure.read_header(paths["header"])["vdd"]
    levels = {"dm": int(high), "dpb": int(high), "dmb": int(not high), "dp": int(not high)}
    lines += rl.nodesets(levels, 0, pcode, ncode, vdd, RELEASE_CODES)
    step = PROBE_CURRENT
    lines += [".option vntol=1e-5 abstol=1e-10" + (" klu" if klu else ""),
              ".control",
              "set wr_singlescale",
              f"dc iprobe {-step:.3e} {step:.3e} {step:.3e}",
              f"wrdata dc_{state}.txt v(vddd) v(padp) v(padn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_levels(paths, seed, side, pcode=None, reverse=False, klu=False):
    """DC sweep of the replica node and reference over one side's code, with
    the closed loop's blocks and draws. The PU side holds ncode at its reset
    value, and the PD side holds pcode at the PU result."""
    lines = head(f"cal levels seed {seed} {side}", paths, seed) + CORE
    lines += ["Vvdd vdd 0 {vdd}",
              "Vactive a_cal_active 0 {vdd}",
              "Vcc a_cmp_clk 0 0",
              "Vcode code 0 0.5"]
    if side == "pu":
        lines += ["Vsel a_sel 0 0"]
        lines += measure.code_decoder("a_pcodeb", "code", True)
        lines += measure.fixed_code("a_ncode", package_code("DEFAULT_NCODE"), False)
    else:
        lines += ["Vsel a_sel 0 {vdd}"]
        lines += measure.fixed_code("a_pcodeb", pcode, True)
        lines += measure.code_decoder("a_ncode", "code", False)
    lines += [""] + blocks()
    lines += ["",
              ".nodeset v(q)=0 v(qb)={vdd}",
              ".option reltol=1e-4 vntol=1e-7" + (" klu" if klu else ""),
              ".control",
              "set wr_singlescale",
              "dc vcode 127.5 0.5 -1" if reverse else "dc vcode 0.5 127.5 1",
              "wrdata levels.txt v(cmp_in) v(cmp_ref)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_trip(paths, seed, side, pcode, ncode, wide=False):
    """Bisection on a source between the replica node and the comparator
    input at fixed codes, one comparator decision a transient. Each step
    starts from the operating point with q low, as comp's search does.
    The bisection is centred where the second preamp balances in DC, or
    with wide set on zero comparator input."""
    span, steps = (WIDE_SPAN, WIDE_STEPS) if wide else (TRIP_SPAN, TRIP_STEPS)
    lines = head(f"cal trip seed {seed} {side}", paths, seed) + core("rep_in")
    lines += ["Vvdd vdd 0 {vdd}",
              "Vactive a_cal_active 0 {vdd}",
              "Vtrip cmp_in rep_in 0",
              "Vcc a_cmp_clk 0 " + measure.pwl([(0, 0), (TRIP_START, 0),
                                                 (TRIP_START + CODE_EDGE, "{vdd}"),
                                                 (TRIP_STOP, "{vdd}")]),
              f"Vsel a_sel 0 {'{vdd}' if side == 'pd' else 0}"]
    lines += measure.fixed_code("a_pcodeb", pcode, True)
    lines += measure.fixed_code("a_ncode", ncode, False)
    lines += [""] + blocks()
    lines += ["",
              ".ic v(q)=0 v(qb)={vdd}",
              ".option chgtol=1e-18",
              ".control",
              "op",
              "let centre = v(cmp_ref) - v(rep_in)",
              "echo centre $&centre"]
    if wide:
        lines += ["let middle = centre"]
    else:
        lines += [f"let first = centre - {TRIP_ESTIMATE:g}",
                  f"let last = centre + {TRIP_ESTIMATE:g}",
                  'set first = "$&first"',
                  'set last = "$&last"',
                  f"dc vtrip $first $last {TRIP_DC_STEP:g}",
                  "meas dc balance when v(xcmp.s2p)=v(xcmp.s2n)",
                  "let middle = balance"]
    lines += [f"let low = middle - {span:g}",
              f"let high = middle + {span:g}",
              'set lo = "$&low"',
              'set hi = "$&high"',
              "destroy all",
              f"repeat {steps}",
              "  let mid = ($lo + $hi)/2",
              "  alter vtrip dc = $&mid",
              "  echo probe $&mid",
              f"  tran {TRIP_STEP:g} {TRIP_STOP:g}",
              "  let last = length(v(q)) - 1",
              "  let qend = v(q)[last]",
              "  let qbend = v(qb)[last]",
              "  let spend = v(xcmp.sp)[last]",
              "  let snend = v(xcmp.sn)[last]",
              "  echo decision $&mid $&qend $&qbend $&spend $&snend",
              "  if qend > qbend",
              '    set hi = "$&mid"',
              "  else",
              '    set lo = "$&mid"',
              "  end",
              "  destroy all",
              "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def bits_to_code(levels, vdd, active_low):
    """Seven node levels, bit 0 first, as a code; a level near mid rail is an error."""
    code = 0
    for bit, level in enumerate(levels):
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"code bit {bit} sits at {level:.3g} V, neither low nor high")
        if (level > vdd / 2) != active_low:
            code |= 1 << bit
    return code


def read_search(path, vdd):
    """cal_done, cal_fail and the loaded codes at the end of a search run, and
    its waveform: time, done, fail, cmp_in, cmp_ref, cmp_clk, the 14 code
    lines and sel."""
    table = measure.read_table(path, WAVE_COLUMNS)
    last = table[-1]
    done, fail = last[1] > vdd / 2, last[2] > vdd / 2
    if not done:
        raise MeasureError(f"{path}: cal_done never rose, the search did not finish")
    pcode = bits_to_code(last[6:13], vdd, True)
    ncode = bits_to_code(last[13:20], vdd, False)
    return {"cal_fail": int(fail), "pcode": pcode, "ncode": ncode, "wave": table}


def check_cosim(text, name):
    """ngspice's own faults, and d_cosim's, which leave the outputs at 0 and
    exit 0. Returns the count and largest size of the shim's time reversals.

    When a step that crossed a logic threshold is cut back, the shim has
    already run Icarus to the step's end and reports the input as a time
    reversal. Icarus then takes the edge up to REVERSAL_LIMIT late, which is
    small against the 1 ns cycle, so those lines alone are let through."""
    reversals = []
    kept = []
    for line in text.splitlines():
        found = REVERSAL.search(line)
        if found:
            reversals.append(float(found.group(1)) - float(found.group(2)))
            line = line[:found.start()].replace("Error:", "")
        kept.append(line)

    # The stop on cal_done ends the run as "tran simulation interrupted",
    # after a repeat of the last iteration message that the run recovered
    # from. read_search still requires cal_done at the end.
    stops = [index for index, line in enumerate(kept) if line.strip() == STOP_MESSAGE]
    if len(stops) > 1:
        raise MeasureError(f"{name}: the transient was interrupted {len(stops)} times")
    for index in stops:
        kept[index] = ""
        if index and kept[index - 1].strip() == "":
            index -= 1
        if index and kept[index - 1].startswith(STOP_ECHO):
            kept[index - 1] = ""
    if reversals and max(reversals) > REVERSAL_LIMIT:
        raise MeasureError(f"{name}: d_cosim input {max(reversals) * 1e12:.1f} ps behind "
                           f"the analog time, over {REVERSAL_LIMIT * 1e12:.0f} ps")
    measure.check_log("\n".join(kept), name)
    for line in kept:
        if any(fault in line.lower() for fault in COSIM_FAULTS):
            raise MeasureError(f"{name}: d_cosim reports '{line.strip()[:100]}'")
    return len(reversals), max(reversals, default=0.0)


def driver_impedance(table, load=LOAD):
    """Large- and small-signal impedance of both sides from a three-point
    sweep of the current into pad p (rows: current, vddd, pad p, pad n)."""
    table = np.asarray(table, dtype=float)
    if table.shape != (3, 4):
        raise MeasureError(f"driver sweep: {table.shape[0]} rows of {table.shape[1]}, "
                           "expected 3 of 4")
    current, vddd, padp, padn = table.T
    if not (current[0] < 0 and current[1] == 0 and current[2] > 0):
        raise MeasureError("driver sweep: the probe current does not run negative, 0, positive")
    high = padp[1] > padn[1]
    top, bottom = (padp, padn) if high else (padn, padp)
    z_pu, z_pd = measure.impedances(vddd[1], top[1], bottom[1], load)

    # Current into each side from its pad: pad p takes the probe current less
    # what leaves through the load, and pad n what arrives through it.
    load_current = (padp - padn) / load
    into_p = current - load_current
    into_n = load_current
    z_small_p = (padp[2] - padp[0]) / (into_p[2] - into_p[0])
    z_small_n = (padn[2] - padn[0]) / (into_n[2] - into_n[0])
    if high:
        return {("p", "pu"): (z_pu, z_small_p), ("n", "pd"): (z_pd, z_small_n)}
    return {("p", "pd"): (z_pd, z_small_p), ("n", "pu"): (z_pu, z_small_n)}


def settle_time(wave, vdd, band=SETTLE_BAND, guard=SETTLE_GUARD):
    """Longest time, over every decision of a search, that the comparator's
    input difference takes to come within band of its value just before the
    comparator clock, counted from the last code change or clock fall."""
    time, diff, clock = wave[:, 0], wave[:, 3] - wave[:, 4], wave[:, 5]
    half = vdd / 2
    changes = []
    for column in [5] + list(range(6, WAVE_COLUMNS)):
        above = wave[:, column] > half
        flips = np.flatnonzero(above[1:] != above[:-1])
        if column == 5:
            flips = flips[~above[flips + 1]]
        changes += list(time[flips + 1])
    changes = np.sort(changes)
    above = clock > half
    rises = time[np.flatnonzero(above[1:] & ~above[:-1]) + 1]
    if not len(rises):
        raise MeasureError("settle: the comparator clock never rose")
    worst = 0.0
    for rise in rises:
        before = changes[changes < rise - guard]
        if not len(before):
            continue
        start, end = before[-1], rise - guard
        final = np.interp(end, time, diff)
        inside = (time >= start) & (time <= end)
        outside = np.flatnonzero(inside & (np.abs(diff - final) > band))
        if len(outside):
            worst = max(worst, time[outside[-1]] - start)
    return worst


def loop_decisions(table, vdd, name="search", guard=SETTLE_GUARD):
    """q of every comparator decision of a closed loop, read guard before
    each fall of the comparator clock, when zcal has taken it. zcal reads q
    and qb only, and the SR latch keeps its last state when the StrongARM
    never decides, so sp and sn must show the same decision."""
    table = np.asarray(table, dtype=float)
    time, clock = table[:, 0], table[:, 1]
    above = clock > vdd / 2
    falls = time[np.flatnonzero(above[:-1] & ~above[1:]) + 1]
    falls = falls[falls - guard > time[0]]
    if not len(falls):
        raise MeasureError(f"{name}: no comparator decision")
    found = []
    for index, fall in enumerate(falls):
        outputs = [float(np.interp(fall - guard, time, table[:, column])) for column in range(2, 6)]
        sp, sn, q, qb = outputs
        decided = decided_high(q, qb, sp, sn, vdd)
        if decided is None:
            raise MeasureError(f"{name}: decision {index + 1} undecided at "
                               f"{(fall - guard) * 1e9:.3f} ns, sp, sn, q, qb "
                               + ", ".join(f"{output:.3g}" for output in outputs) + " V")
        found.append(int(decided))
    return found


def settle_drift(wave, window=DRIFT_WINDOW, guard=SETTLE_GUARD):
    """Largest change of the comparator's input difference over the last
    window before any decision, in volts."""
    time, diff, clock = wave[:, 0], wave[:, 3] - wave[:, 4], wave[:, 5]
    above = clock > clock.max() / 2
    rises = time[np.flatnonzero(above[1:] & ~above[:-1]) + 1]
    rises = rises[rises - guard - window >= time[0]]
    if not len(rises):
        raise MeasureError("settle: no comparator clock after the first window")
    end = rises - guard
    return float(np.max(np.abs(np.interp(end, time, diff) - np.interp(end - window, time, diff))))


def sweep_figures(replica, driver):
    """Monotonic codes, the largest conductance step over the mean step, and
    the largest step over the local slope of a cubic fit, both sides. The leg
    resistor compresses the steps toward high codes, which the mean ratio
    counts and the local ratio does not."""
    rising = [np.asarray(replica["rep_pu"]), -np.asarray(replica["rep_pd"]),
              1 / np.asarray(driver["z_pu"]), 1 / np.asarray(driver["z_pd"])]
    monotonic = all(np.all(np.diff(values) > 0) for values in rising)
    ratios, local = [], []
    for values in rising[2:]:
        steps = np.diff(values)
        if steps.mean() <= 0:
            raise MeasureError("sweep: the driver's conductance does not rise with the code")
        ratios.append(steps.max() / steps.mean())
        code = np.arange(len(values))
        slope = np.polyder(np.polyfit(code, values, 3))
        local.append(np.max(steps / np.polyval(slope, code[:-1] + 0.5)))
    return int(monotonic), max(ratios), max(local)


# A failed search found no code inside the range, and the part drives the
# default codes instead. It counts as one code beyond an end, so that it fails
# the code_margin row and reads apart from a real code at 0 or 127.
FAILED_MARGIN = -1


def code_margin(codes, failed=0):
    """Fewest codes between any calibrated code and either end of the range,
    FAILED_MARGIN when any of the failed searches counted in failed."""
    if isinstance(failed, bool) or not isinstance(failed, int) or failed < 0:
        raise MeasureError(f"code margin: failed search count {failed!r}")
    if not codes and not failed:
        raise MeasureError("code margin: no calibrated code")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
                or not 0 <= code < CODES:
            raise MeasureError(f"code margin: code {code!r} outside 0 to {CODES - 1}")
    margins = [min(code, CODES - 1 - code) for code in codes]
    return min(margins + [FAILED_MARGIN] * bool(failed))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def check_run(place, name, cosim=False):
    """The run's log must exist and end as a finished control script.
    Returns check_cosim's reversals for a search run."""
    log = Path(place) / f"{name}.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no log")
    text = log.read_text(errors="replace")
    reversals = (0, 0.0)
    if cosim:
        reversals = check_cosim(text, str(log))
    else:
        measure.check_log(text, str(log))
    if "executed from .control section" not in text:
        raise MeasureError(f"{log}: the run did not finish its control script")
    return reversals


def build_logic(folder, sources=RTL, name="cal_top.vvp"):
    """cal_top and the RTL it holds, compiled for ivlng, or with cal_decide."""
    target = Path(folder) / name
    command = ["iverilog", "-g2012", "-o", str(target)] + [str(ROOT / path) for path in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise MeasureError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:300]}")
    return target


def run_search(runner, paths, vdd, seed, logic):
    # One seed at ss_hot still ended with a time step too small 150 ps into
    # a decision, and ran to the end with gear integration, which takes three
    # times the steps. So gear runs only when the usual run fails.
    for gear in (False, True):
        name = f"search_{seed}" + ("_gear" if gear else "")
        place = runner.folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / "cal_top.vvp").write_bytes(Path(logic).read_bytes())
        try:
            # Runner stops on every error line, the shim's time reversals
            # too, so a finished run's log is judged here instead.
            try:
                runner.run(name, deck_search(paths, seed, vdd, search_stop(), gear))
            except MeasureError as error:
                if "ngspice exited" in str(error):
                    raise
            reversals = check_run(place, name, cosim=True)
            decisions = loop_decisions(
                measure.read_table(place / "decisions.txt", DECISION_COLUMNS), vdd, name)
            return dict(read_search(place / "search.txt", vdd), reversals=reversals, gear=gear,
                        decisions=decisions)
        except MeasureError:
            if gear:
                raise
    raise AssertionError("unreachable")


def run_driver(runner, paths, seed, pcode, ncode, state):
    # KLU cut an operating point of this deck from 11 s to 4 s; the default
    # solver stays as the fallback because KLU has failed on this driver.
    for klu in (True, False):
        name = f"driver_{seed}_{state}" + ("" if klu else "_sparse")
        try:
            place = runner.run(name, deck_driver(paths, seed, pcode, ncode, state, klu))
            check_run(place, name)
            return driver_impedance(measure.read_table(place / f"dc_{state}.txt", 4, 3))
        except MeasureError:
            if not klu:
                raise
    raise AssertionError("unreachable")


LEVEL_TRIES = (("", False, False), ("_reverse", True, False), ("_klu", False, True))


def run_levels(runner, paths, vdd, seed, side, pcode=None):
    """Replica node less reference at every code of one side, in volts.

    The sweep lost the comparator's operating point at one code for a few
    seeds (gmin stepping failed, ngspice exit 1), so it runs again from the
    top code down and then with KLU. Those agreed with a forward run at
    gmin=1e-15 to 0.03 uV."""
    for suffix, reverse, klu in LEVEL_TRIES:
        name = f"levels_{seed}_{side}{suffix}"
        try:
            place = runner.run(name, deck_levels(paths, seed, side, pcode, reverse, klu))
            check_run(place, name)
            table = measure.read_table(place / "levels.txt", 3, CODES)
            break
        except MeasureError:
            if klu:
                raise
    table = table[np.argsort(table[:, 0])]
    if not np.allclose(table[:, 0], np.arange(CODES) + 0.5):
        raise MeasureError(f"{name}: the sweep does not cover codes 0 to {CODES - 1}")
    measure.check_rails(table[:, 1:], 0.0, vdd, name)
    return table[:, 1] - table[:, 2]


def run_trip(runner, paths, vdd, seed, side, pcode, ncode):
    """Offset to add to the replica node for a zero-margin decision at these
    codes: the centre of the bisection less the trip source at the flip.
    A narrow bisection that never flips, or whose preamp never balanced
    in the DC sweep, is run again wide."""
    stops = []
    for wide in (False, True):
        name = f"trip_{seed}_{side}" + ("_wide" if wide else "")
        try:
            place = runner.run(name, deck_trip(paths, seed, side, pcode, ncode, wide))
            check_run(place, name)
            text = (place / f"{name}.log").read_text(errors="replace")
            if wide or not trip_pinned(text, vdd, name):
                return read_trip(text, vdd, name, wide)
        except MeasureError as error:
            stop = trip_stop(runner.folder / name / f"{name}.log")
            if stop is not None:
                stops.append(f"{name} at {stop * 1e3:.4f} mV")
            if wide and stops:
                raise MeasureError(f"seed {seed} {side}: time step too small in "
                                   f"{' and '.join(stops)} of the trip source, the comparator "
                                   "undecided by the 0.5 ns read") from error
            if wide:
                raise
    raise AssertionError("unreachable")


def trip_stop(log):
    """Trip source of the decision whose transient stopped on a time step too
    small, or None when the log holds no such stop."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError:
        return None
    if "timestep too small" not in text.lower():
        return None
    probes = re.findall(r"^probe\s+(\S+)\s*$", text, re.MULTILINE)
    try:
        return float(probes[-1])
    except (IndexError, ValueError):
        raise MeasureError(f"{log}: time step too small before any trip probe") from None


def decided_high(q, qb, sp, sn, vdd):
    """True for q high set by sp high and sn low while the comparator clock is
    high, False for the mirror image. The SR latch holds its state while sp
    and sn both sit low, so q and qb alone would read a comparator that never
    decided as its earlier state."""
    high, low = 0.75 * vdd, 0.25 * vdd
    if q > high and qb < low and sp > high and sn < low:
        return True
    if q < low and qb > high and sp < low and sn > high:
        return False
    return None


def trip_decisions(text, vdd, name="trip"):
    """centre and the source values read high and low in a trip log."""
    centres = re.findall(r"^centre\s+(\S+)\s*$", text, re.MULTILINE)
    if len(centres) != 1:
        raise MeasureError(f"{name}: {len(centres)} centre lines, expected 1")
    high, low = [], []
    for line in [centres[0]] + re.findall(r"^decision\s+(.*)$", text, re.MULTILINE):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{name}: garbled line {line.strip()[:60]!r}") from None
        if len(values) == 1:
            centre = values[0]
            continue
        if len(values) != 5:
            raise MeasureError(f"{name}: decision line {line.strip()[:60]!r}")
        value, *outputs = values
        decided = decided_high(*outputs, vdd)
        if decided is None:
            raise MeasureError(f"{name}: undecided at {value * 1e3:.4f} mV, q, qb, sp, sn "
                               + ", ".join(f"{output:.3g}" for output in outputs) + " V")
        (high if decided else low).append(value)
    return centre, high, low


def trip_pinned(text, vdd, name="trip"):
    """A bisection whose decisions all went one way left its span."""
    _, high, low = trip_decisions(text, vdd, name)
    return bool(high or low) and not (high and low)


def read_trip(text, vdd, name="trip", wide=False):
    """centre and trip point of a trip log. Every source value read high must
    lie above every one read low, and the bracket must be one bisection step."""
    span, steps = (WIDE_SPAN, WIDE_STEPS) if wide else (TRIP_SPAN, TRIP_STEPS)
    centre, high, low = trip_decisions(text, vdd, name)
    if len(high) + len(low) != steps:
        raise MeasureError(f"{name}: {len(high) + len(low)} decisions, expected {steps}")
    if not high or not low:
        raise MeasureError(f"{name}: q never {'high' if not high else 'low'} within "
                           f"{span * 1e3:g} mV")
    if max(low) >= min(high):
        raise MeasureError(f"{name}: low at {max(low) * 1e3:.4f} mV above high at "
                           f"{min(high) * 1e3:.4f} mV")
    if min(high) - max(low) > 1.01 * 2 * span / 2 ** steps:
        raise MeasureError(f"{name}: trip bracket {(min(high) - max(low)) * 1e6:.1f} uV wide")
    return centre, 0.5 * (max(low) + min(high))


def balance_code(diff):
    """Code whose replica node lies closest to the reference."""
    return int(np.argmin(np.abs(np.asarray(diff))))


def write_margins(path, pu, pd):
    """Margins of both sides in whole uV, PU first, one a line."""
    values = list(np.asarray(pu, dtype=float)) + list(np.asarray(pd, dtype=float))
    if len(values) != 2 * CODES or not np.all(np.isfinite(values)):
        raise MeasureError(f"margins: {len(values)} values or some not finite")
    Path(path).write_text("".join(f"{round(value * 1e6):d}\n" for value in values))


def read_decide(text, name="decide"):
    """Decisions (sel, pcode, ncode, margin in V, q) and the result of a
    cal_decide run."""
    decisions, results = [], []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "decision" and len(fields) == 6:
            try:
                sel, pcode, ncode, margin, q = (int(field) for field in fields[1:])
            except ValueError:
                raise MeasureError(f"{name}: garbled line {line.strip()[:60]!r}") from None
            if q != int(margin > 0):
                raise MeasureError(f"{name}: q {q} against margin {margin} uV")
            decisions.append((sel, pcode, ncode, margin * 1e-6, q))
        elif fields[0] == "result" and len(fields) == 4:
            try:
                results.append(tuple(int(field) for field in fields[1:]))
            except ValueError:
                raise MeasureError(f"{name}: garbled line {line.strip()[:60]!r}") from None
        elif "error" in line.lower() or "warning" in line.lower():
            raise MeasureError(f"{name}: {line.strip()[:100]}")
    if len(results) != 1:
        raise MeasureError(f"{name}: {len(results)} result lines, expected 1")
    if not decisions:
        raise MeasureError(f"{name}: no decision")
    pcode, ncode, fail = results[0]
    return {"decisions": decisions, "pcode": pcode, "ncode": ncode, "cal_fail": fail}


def run_decide(runner, logic, name, pu, pd):
    """cal_top in Icarus, deciding on the margins of both sides. It takes one
    of the runner's slots and its CPU counts with the runs'."""
    place = runner.folder / name
    place.mkdir(parents=True, exist_ok=True)
    write_margins(place / "margins.txt", pu, pd)
    with runner.slots:
        with open(place / f"{name}.log", "w") as log:
            process = subprocess.Popen(["vvp", "-n", str(logic), "+margins=margins.txt"],
                                       cwd=place, stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    runner.cpu[name] = usage.ru_utime + usage.ru_stime
    code = process.returncode
    if code != 0:
        raise MeasureError(f"{name}: vvp exited {code}, see {place}/{name}.log")
    return read_decide((place / f"{name}.log").read_text(errors="replace"), name)


def run_table(runner, paths, vdd, seed, logic):
    """The per-seed form: each side's levels and the comparator's trip on
    transistors with the seed's draws, and zcal deciding on them. The PD
    levels need the PU result, so the logic runs once on the PU side alone
    and then on both."""
    diff_pu = run_levels(runner, paths, vdd, seed, "pu")
    start = balance_code(diff_pu)
    centre, trip = run_trip(runner, paths, vdd, seed, "pu", start,
                            package_code("DEFAULT_NCODE"))
    check_centre(centre, diff_pu[start], f"seed {seed} pu")
    margin_pu = diff_pu + centre - trip
    first = run_decide(runner, logic, f"decide_{seed}_pu", margin_pu,
                       np.ones(CODES))
    on_pd = [decision for decision in first["decisions"] if decision[0] == 1]
    if not on_pd:
        return dict(first, seed=seed, margin=least_margin(first["decisions"]))
    pcode = on_pd[0][1]

    diff_pd = run_levels(runner, paths, vdd, seed, "pd", pcode)
    start = balance_code(diff_pd)
    centre, trip = run_trip(runner, paths, vdd, seed, "pd", pcode, start)
    check_centre(centre, diff_pd[start], f"seed {seed} pd")
    margin_pd = diff_pd + centre - trip
    both = run_decide(runner, logic, f"decide_{seed}", margin_pu, margin_pd)
    if [d for d in both["decisions"] if d[0] == 0] != [d for d in first["decisions"] if d[0] == 0]:
        raise MeasureError(f"seed {seed}: the PU decisions changed between the two logic runs")
    return dict(both, seed=seed, margin=least_margin(both["decisions"]))


def check_centre(centre, diff, name):
    """The trip deck's operating point must be the sweep's at the same code."""
    if abs(centre + diff) > LEVEL_AGREE:
        raise MeasureError(f"{name}: trip deck at {-centre * 1e3:.4f} mV, sweep at "
                           f"{diff * 1e3:.4f} mV")


def least_margin(decisions):
    """Smallest distance of any decision from the comparator's trip, in volts."""
    if not decisions:
        raise MeasureError("no decision")
    return min(abs(decision[3]) for decision in decisions)


def loop_seeds(tables, guard=GUARD):
    """Seeds that run the closed loop: every seed with a decision within guard
    of the trip, and the seed of least margin among the rest, whose codes the
    closed loop must then repeat."""
    if not tables:
        raise MeasureError("no per-seed result")
    close = {seed for seed, table in tables.items() if table["margin"] < guard}
    clear = [seed for seed in tables if seed not in close]
    if clear:
        close.add(min(clear, key=lambda seed: (tables[seed]["margin"], seed)))
    return close


def run_seed(runner, paths, vdd, seed, logic, table, loop, guard=GUARD):
    """Codes of the per-seed form, or of the closed loop for a seed in
    loop_seeds, and the driver's impedance at them."""
    result = {"seed": seed, "cal_fail": table["cal_fail"], "pcode": table["pcode"],
              "ncode": table["ncode"], "margin": table["margin"], "loop": int(loop),
              "form": (table["pcode"], table["ncode"])}
    if loop:
        search = run_search(runner, paths, vdd, seed, logic)
        found = (search["pcode"], search["ncode"], search["cal_fail"])
        expected = (table["pcode"], table["ncode"], table["cal_fail"])
        if table["margin"] >= guard and found != expected:
            raise MeasureError(f"seed {seed}: closed loop found pcode {found[0]} ncode "
                               f"{found[1]} fail {found[2]}, the per-seed form pcode "
                               f"{expected[0]} ncode {expected[1]} fail {expected[2]}")
        result.update({"cal_fail": search["cal_fail"], "pcode": search["pcode"],
                       "ncode": search["ncode"], "settle": settle_time(search["wave"], vdd),
                       "drift": settle_drift(search["wave"]), "reversals": search["reversals"],
                       "gear": search["gear"]})
    values = {}
    for state in ("high", "low"):
        values.update(run_driver(runner, paths, seed, result["pcode"], result["ncode"], state))
    return dict(result, z=values)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

SIDES = (("p", "pu"), ("p", "pd"), ("n", "pu"), ("n", "pd"))


def report(results, seeds, sweep):
    """Figure lines; every seed must be there with all four impedances."""
    lines, every = [], []
    found = {result["seed"]: result for result in results}
    for seed in seeds:
        if seed not in found:
            raise MeasureError(f"seed {seed}: no result")
        result = found[seed]
        if result.get("cal_fail") not in (0, 1):
            raise MeasureError(f"seed {seed}: cal_fail {result.get('cal_fail')!r}, not 0 or 1")
        for side in SIDES:
            if side not in result["z"]:
                raise MeasureError(f"seed {seed}: no impedance for pad {side[0]} {side[1]}")
            z, z_small = result["z"][side]
            if not (np.isfinite(z) and np.isfinite(z_small)):
                raise MeasureError(f"seed {seed}: impedance of pad {side[0]} {side[1]} not finite")
            label = f"seed {seed} pad {side[0]} {side[1]}"
            lines += [f"z_ohm = {z:.3f}  {label}", f"z_small_ohm = {z_small:.3f}  {label}"]
            every.append(z)
        lines += [f"cal_fail = {result['cal_fail']}  seed {seed}",
                  f"pcode = {result['pcode']}  seed {seed}",
                  f"ncode = {result['ncode']}  seed {seed}",
                  f"margin_mv = {result['margin'] * 1e3:.4f}  seed {seed}",
                  f"closed_loop = {result['loop']}  seed {seed}"]
        if result["loop"]:
            lines += [f"form_pcode = {result['form'][0]}  seed {seed}",
                      f"form_ncode = {result['form'][1]}  seed {seed}"]
    failed = [result for result in results if result["cal_fail"]]
    passed = [result for result in results if not result["cal_fail"]]
    looped = [result for result in results if result["loop"]]
    if not looped:
        raise MeasureError("no seed ran the closed loop")
    codes = [sweep["rep_pcode"], sweep["rep_ncode"]]
    codes += [code for result in passed for code in (result["pcode"], result["ncode"])]
    lines += [f"samples = {len(seeds)}",
              f"z_min_ohm = {min(every):.3f}",
              f"z_max_ohm = {max(every):.3f}",
              f"cal_fail_count = {len(failed)}",
              f"margin_min_mv = {min(result['margin'] for result in results) * 1e3:.4f}",
              f"closed_loops = {len(looped)}",
              f"settle_ns = {max(result['settle'] for result in looped) * 1e9:.3f}",
              f"settle_drift_mv = {max(result['drift'] for result in looped) * 1e3:.4f}",
              f"cosim_reversals = {sum(result['reversals'][0] for result in looped)}",
              f"gear_reruns = {sum(result['gear'] for result in looped)}",
              f"cosim_reversal_ps = {max(result['reversals'][1] for result in looped) * 1e12:.2f}",
              f"rep_pcode = {sweep['rep_pcode']}",
              f"rep_ncode = {sweep['rep_ncode']}",
              f"rep_monotonic = {sweep['monotonic']}",
              f"rep_step_ratio = {sweep['step_ratio']:.3f}",
              f"rep_step_local_ratio = {sweep['step_local']:.3f}",
              f"rep_code_margin = {code_margin(codes, len(failed))}"]
    return lines


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def run_sweep(runner, paths, vdd):
    replica = measure.measure_replica(runner, paths, vdd)
    driver = measure.measure_impedance(runner, paths, vdd, replica["rep_pd_pcode"],
                                       replica["rep_ncode"])
    monotonic, ratio, local = sweep_figures(replica, driver)
    return {"rep_pcode": replica["rep_pd_pcode"], "rep_ncode": replica["rep_ncode"],
            "monotonic": monotonic, "step_ratio": ratio, "step_local": local}


def bench(header, netlist, folder, seeds=SEEDS):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = measure.read_header(header)["vdd"]
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise MeasureError(f"{netlist}: no such netlist")
    varied = folder / "netlist_mismatch.spice"
    try:
        varied.write_text(mismatch.apply(netlist.read_text()))
    except mismatch.MismatchError as error:
        raise MeasureError(f"{netlist}: {error}") from None
    plain = {"header": Path(header).resolve(), "netlist": netlist}
    paths = {"header": plain["header"], "netlist": varied}
    logic = build_logic(folder)
    decide = build_logic(folder, DECIDE_RTL, "cal_decide.vvp")
    runner = measure.Runner(folder)

    with ThreadPoolExecutor(max_workers=measure.JOBS) as pool:
        sweep = pool.submit(run_sweep, runner, plain, vdd)
        tables = {seed: pool.submit(run_table, runner, paths, vdd, seed, decide)
                  for seed in seeds}
        tables = {seed: job.result() for seed, job in tables.items()}
        looped = loop_seeds(tables)

        # closed loops first, they are the longest runs
        order = sorted(seeds, key=lambda seed: seed not in looped)
        jobs = [pool.submit(run_seed, runner, paths, vdd, seed, logic, tables[seed],
                            seed in looped) for seed in order]
        results = [job.result() for job in jobs]
        sweep = sweep.result()

    lines = report(results, seeds, sweep)
    lines.append(f"cpu_s = {sum(runner.cpu.values()):.1f}")
    return lines


def prepare(name, folder):
    """Header and leaf netlist of one corner, as signoff would hand them over."""
    return measure.prepare(name, folder, CELLS)


def main(argv):
    try:
        if len(argv) == 3 and argv[0] == "--corner":
            lines = bench(*prepare(argv[1], argv[2]), argv[2])
        elif len(argv) == 3:
            lines = bench(*argv)
        elif not argv:
            names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
            missing = [name for name in names if not os.environ.get(name)]
            if missing:
                raise SystemExit(f"cal: not run by signoff, {', '.join(missing)} unset\n{__doc__}")
            lines = bench(*(os.environ[name] for name in names))
        else:
            raise SystemExit(__doc__)
    except MeasureError as error:
        raise SystemExit(f"cal: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
