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

RELEASE_CODES  = (3, 3, 3, 3)        # every release switch on, no load node floats in DC
JOBS           = measure.JOBS

REVERSAL_LIMIT = 25e-12              # s, a logic input may land this far behind
WAVE_COLUMNS   = 21                  # time and the 20 vectors of search.txt

# Output vector of cal_top, MSB first
OUTPUTS = (["cmp_clk", "sel"] + [f"pcodeb{bit}" for bit in range(6, -1, -1)]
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
CORE = ["Rref rref 0 {600*rref_scale}",
        "Xrep pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6",
        "+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6",
        "+ sel selb rref cmp_in cmp_ref vdd 0 replica",
        "Xcmp cmp_in cmp_ref cmp_clk q qb vdd 0 sa_comp"]

# In the driver deck the same two instances only take their draws: every
# port on ground leaves them off. Live, they tripled its operating point time.
CORE_DRAWS = ["Xrep " + "0 " * 21 + "replica",
              "Xcmp " + "0 " * 7 + "sa_comp"]


def head(title, paths, seed):
    # ngspice keeps the first seed option it reads, and the header carries one.
    return [title, mismatch.seed_line(seed).strip(), f".include {paths['header']}",
            f".include {paths['netlist']}", BUFFER]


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
              "",
              "* logic outputs into the blocks",
              f"Rcc a_cmp_clk cc_in {CLOCK_SOURCE:g}",
              "Xccbuf cc_in cmp_clk vdd 0 cal_buf",
              f"Rsel a_sel sel {CODE_SOURCE:g}",
              "Xselb sel selb vdd 0 cal_inv"]
    for bit in range(7):
        lines += [f"Rpb{bit} a_pcodeb{bit} pcodeb{bit} {CODE_SOURCE:g}",
                  f"Rnc{bit} a_ncode{bit} ncode{bit} {CODE_SOURCE:g}"]
    codes = " ".join(f"v(a_pcodeb{bit})" for bit in range(7))
    codes += " " + " ".join(f"v(a_ncode{bit})" for bit in range(7))
    lines += ["",
              "* comparator outputs into flop-sized loads",
              "Xlq q q_load vdd 0 cal_inv",
              "Xlqb qb qb_load vdd 0 cal_inv",
              "",
              "* The SR latch's operating point is its metastable midpoint, right at the",
              "* bridge threshold, and the run stalled leaving it. It starts set instead.",
              f".ic v(q)=0 v(qb)={vdd:.6g}",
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
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def side_instance(name, main, post, pad):
    sel = measure.ffe_nets(0)
    release = measure.release_nets(RELEASE_CODES)
    return [f"X{name} {' '.join([main] * 4)} {' '.join([post] * 4)}",
            f"+ {sel}",
            "+ pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6",
            "+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6",
            f"+ {release} vddd vddd vddd vddd {pad} vddd 0 drv_side"]


def deck_driver(paths, seed, pcode, ncode, state, klu=True):
    """Both sides at FFE code 0 and the found codes, pads and 100 ohm, pad p
    high (state "high") or low. A DC sweep of a small current into pad p gives
    the operating point at its middle point and the slopes around it."""
    high = state == "high"
    lines = head(f"cal driver seed {seed} pad p {state}", paths, seed)
    lines.insert(4, f".include {ROOT}/spice/drv_side.sp")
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
    lines += side_instance("sideP", "dm", "dpb", "padp")
    lines += side_instance("sideN", "dmb", "dp", "padn")
    lines += ["Xpadp padp 0 pad",
              "Xpadn padn 0 pad",
              f"Rload padp padn {LOAD:g}",
              "Iprobe 0 padp 0",
              ""]
    # The sides sit at the top level, as in rl's decks, so rl's nodesets fit
    # them. With every pre-driver, leg and slot node set, the operating point
    # solves at once and needs no rshunt. With only the pre-driver inputs and
    # outputs set, decks at ff_cold fell to gmin or source stepping, and one
    # to a transient operating point.
    lines += [line.replace("xdrv.", "") for line in measure.slot_shunts()]
    vdd = measure.read_header(paths["header"])["vdd"]
    levels = {"dm": int(high), "dpb": int(high), "dmb": int(not high), "dp": int(not high)}
    lines += rl.nodesets(levels, 0, pcode, ncode, vdd)
    step = PROBE_CURRENT
    lines += [".option vntol=1e-5 abstol=1e-10" + (" klu" if klu else ""),
              ".control",
              "set wr_singlescale",
              f"dc iprobe {-step:.3e} {step:.3e} {step:.3e}",
              f"wrdata dc_{state}.txt v(vddd) v(padp) v(padn)",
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


def code_margin(codes):
    """Fewest codes between any calibrated code and either end of the range."""
    if not codes:
        raise MeasureError("code margin: no calibrated code")
    return min(min(code, CODES - 1 - code) for code in codes)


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


def build_logic(folder):
    """cal_top and the RTL it holds, compiled for ivlng."""
    target = Path(folder) / "cal_top.vvp"
    command = ["iverilog", "-g2012", "-o", str(target)] + [str(ROOT / path) for path in RTL]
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
            return dict(read_search(place / "search.txt", vdd), reversals=reversals, gear=gear)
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


def run_seed(runner, paths, vdd, seed, logic):
    search = run_search(runner, paths, vdd, seed, logic)
    values = {}
    for state in ("high", "low"):
        values.update(run_driver(runner, paths, seed, search["pcode"], search["ncode"], state))
    return {"seed": seed, "cal_fail": search["cal_fail"], "pcode": search["pcode"],
            "ncode": search["ncode"], "z": values, "settle": settle_time(search["wave"], vdd),
            "drift": settle_drift(search["wave"]), "reversals": search["reversals"],
            "gear": search["gear"]}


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
                  f"ncode = {result['ncode']}  seed {seed}"]
    passed = [result for result in results if not result["cal_fail"]]
    codes = [sweep["rep_pcode"], sweep["rep_ncode"]]
    codes += [code for result in passed for code in (result["pcode"], result["ncode"])]
    lines += [f"samples = {len(seeds)}",
              f"z_min_ohm = {min(every):.3f}",
              f"z_max_ohm = {max(every):.3f}",
              f"cal_fail_count = {sum(result['cal_fail'] for result in results)}",
              f"settle_ns = {max(result['settle'] for result in results) * 1e9:.3f}",
              f"settle_drift_mv = {max(result['drift'] for result in results) * 1e3:.4f}",
              f"cosim_reversals = {sum(result['reversals'][0] for result in results)}",
              f"gear_reruns = {sum(result['gear'] for result in results)}",
              f"cosim_reversal_ps = {max(result['reversals'][1] for result in results) * 1e12:.2f}",
              f"rep_pcode = {sweep['rep_pcode']}",
              f"rep_ncode = {sweep['rep_ncode']}",
              f"rep_monotonic = {sweep['monotonic']}",
              f"rep_step_ratio = {sweep['step_ratio']:.3f}",
              f"rep_step_local_ratio = {sweep['step_local']:.3f}",
              f"rep_code_margin = {code_margin(codes)}"]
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
    runner = measure.Runner(folder)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        sweep = pool.submit(run_sweep, runner, plain, vdd)
        jobs = [pool.submit(run_seed, runner, paths, vdd, seed, logic) for seed in seeds]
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
