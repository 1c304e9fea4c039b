#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lane.py : PRBS7 through the transistor lane, pads and channel
# ---------------------------------------------------------------------------
"""Command bench, run as two benches. Both measure the blocks at the corner,
build the model around the logic and let the logic train on it. `model`
then prints the model's figures; `lane` goes on to the transistor lane with
the codes that the logic found, and runs the model on the lane's own bits."""
import json
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(ROOT / "model"))

import budget      # noqa: E402
import corner      # noqa: E402
import crossings   # noqa: E402
import eye         # noqa: E402
import measure     # noqa: E402
import model_run   # noqa: E402
import prbs        # noqa: E402
import supply      # noqa: E402
import typical     # noqa: E402

# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------
UI          = 62.5e-12
CLOCK4      = 4 * UI                 # 4 GHz phase period
WORD2       = 8 * UI                 # 2 GHz cycle, one d8 word
CLOCK_EDGE  = 15e-12                 # bench phase edges, 0 to 100 %
CLOCK_START = 50e-12                 # first rising edge of ckin0
RESET_CYCLES = 2                     # ph0 cycles with rstb low
RTL_LAUNCH  = 150e-12                # ph0 edge to d8 change: divider, RTL tree and clock-to-q
DATA_EDGE   = 20e-12                 # d8 edges, 0 to 100 %
DATA_SOURCE = 500.0                  # ohm, RTL output driver
PACKAGE_L   = 0.3e-9                 # H, vddd package inductance
PACKAGE_R   = 0.5                    # ohm, in series with it
FLIGHT      = 1.21e-9                # channel delay, pad to pad
SETTLE_UI   = 24                     # UI from the first launch to the first compared bit
COMPARED    = 254                    # two PRBS7 periods
SPARE       = 3                      # bits sent after the last compared one
WORDS       = math.ceil((SETTLE_UI + COMPARED + SPARE) / 8)
LATENCY_MAX = 36                     # UI from launch to the far end that the run leaves room for
STEP        = 2e-12                  # largest step; the edges set smaller ones
PULSE_QUIET = 40                     # zeros each side of the model's single-bit pulse

# ---------------------------------------------------------------------------
# Supply start
# ---------------------------------------------------------------------------
# The package starts at the driver's mean current over the compared pattern,
# from the corner's own measured impedances and pad levels: each side is its
# up and down legs at z_pu and z_pd, split by the post tap's share, into the
# 100 ohm load. A steady bit has the post legs fighting the main ones, and a
# transition bit has them all pulling one way. Pre-drivers, ibal and the
# edges' charge are left out, so the start lies under the run's own mean.
LOAD        = 100.0                  # ohm, far-end termination
START_RATIO = 2.0                    # run's mean current against its start, either way


def read_params(path):
    """params.txt as name -> array by index; a garbled line, a repeat or a gap fails."""
    try:
        return typical.read(path)[0]
    except typical.TypicalError as error:
        raise SystemExit(f"lane: {error}") from None


def entry(params, name, index):
    values = params.get(name)
    if values is None or not 0 <= index < len(values):
        raise SystemExit(f"lane: params.txt has no {name} {index}")
    return float(values[index])


def side_currents(vdd, up, down):
    """Supply current of both sides into the load; up and down are the (p, n)
    conductances of the legs that pull each pad up and down."""
    load = 1 / LOAD
    matrix = np.array([[up[0] + down[0] + load, -load], [-load, up[1] + down[1] + load]])
    pads = np.linalg.solve(matrix, vdd * np.array(up))
    return float(np.dot(vdd - pads, up))


def supply_start(params, bits, ffe_code, pcode, ncode, vdd):
    """Package current (A) and vddd (V) at the mean of a periodic pattern."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < 2 or not np.isin(bits, (0, 1)).all():
        raise SystemExit("lane: the supply start needs a 1-D pattern of 0 and 1")
    pull_up, pull_down = entry(params, "z_pu", pcode), entry(params, "z_pd", ncode)
    steady, transition = entry(params, "v_steady", ffe_code), entry(params, "v_trans", ffe_code)
    if min(pull_up, pull_down, steady, transition) <= 0 or steady > transition:
        raise SystemExit("lane: params.txt needs positive impedances and a steady level "
                         "at or under the transition level")

    # post tap's share of each side, from the de-emphasis it gives
    share = (1 - steady / transition) / 2
    steady_amps = side_currents(vdd, ((1 - share) / pull_up, share / pull_up),
                                (share / pull_down, (1 - share) / pull_down))
    transition_amps = side_currents(vdd, (1 / pull_up, 0.0), (0.0, 1 / pull_down))

    moved = np.mean(bits != np.roll(bits, 1))
    amps = moved * transition_amps + (1 - moved) * steady_amps

    # every branch scales with the drooped vddd
    amps /= 1 + PACKAGE_R * amps / vdd
    return amps, vdd - PACKAGE_R * amps


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------
# The logic finds the FFE code, pcode and ncode on the model, and takes the
# ibal code from the table that the model chose, at that FFE code. The
# release codes are the register's reset value, which the release bench
# settled.
PATTERNS = ("00", "01", "10", "11")   # (transition now, one before)


def release_reset():
    """RELEASE_RESET of gert_pkg, two bits a group, group 0 lowest."""
    text = (ROOT / "rtl" / "gert_pkg.sv").read_text()
    match = re.search(r"RELEASE_RESET\s*=\s*8'h([0-9A-Fa-f]{2})\s*;", text)
    if not match:
        raise SystemExit("lane: no RELEASE_RESET in rtl/gert_pkg.sv")
    value = int(match.group(1), 16)
    return tuple(value >> (2 * group) & 3 for group in range(4))


def environment():
    """The corner that signoff hands over; a missing key is an error."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"lane: not run by signoff, {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def standalone(name, folder, overrides):
    """Header and leaf netlist of one corner written into folder, in the form
    that signoff hands over, for runs outside the sign-off."""
    with open(ROOT / "signoff" / "gert.toml", "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "netlist.spice"
    header.write_text(corner.header(name, overrides))
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells))
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": name,
            "SIGNOFF_VDD": str(corner.corner(name)["vdd"])}


def pwl(points):
    return " ".join(f"{time:.4e} {value:.4g}" for time, value in points)


def stream_source(name, node, bits, launches, vdd):
    """One d8 stream: a PWL source behind the RTL driver's resistance."""
    points = [(0.0, bits[0] * vdd)]
    for bit, before, launch in zip(bits[1:], bits[:-1], launches[1:]):
        if bit != before:
            points += [(launch, before * vdd), (launch + DATA_EDGE, bit * vdd)]
    return (f"V{name} {node}_src 0 PWL({pwl(points)})\n"
            f"R{name} {node}_src {node} {DATA_SOURCE}\n")


def clock_sources(vdd):
    lines = []
    for phase in range(4):
        delay = CLOCK_START + phase * UI
        width = CLOCK4 / 2 - CLOCK_EDGE
        lines.append(f"Vck{phase} ckraw{phase} 0 PULSE(0 {vdd} {delay:.4e} {CLOCK_EDGE:.3e} "
                     f"{CLOCK_EDGE:.3e} {width:.4e} {CLOCK4:.4e})")
        lines.append(f"Rck{phase} ckraw{phase} ckin{phase} 100")
    return "\n".join(lines) + "\n"


def code_nets(codes):
    """Tie-offs of gert_tx's static code ports, in port order."""
    high, low = "vddd", "0"
    ffe = codes["ffe_code"]
    nets = [high if ffe >= k else low for k in range(1, 9)]
    nets += [low if ffe >= k else high for k in range(1, 9)]
    nets += [low if codes["pcode"] >> k & 1 else high for k in range(7)]
    nets += [high if codes["ncode"] >> k & 1 else low for k in range(7)]
    for group in codes["release_code"]:
        nets += [high if group >> k & 1 else low for k in range(2)]
    for pattern in codes["ibal_code"]:
        nets += [high if pattern >> k & 1 else low for k in range(3)]
    return " ".join(nets)


def deck(env, sent, launches, t_stop, codes, start, step=STEP):
    vdd = float(env["SIGNOFF_VDD"])
    amps, vddd = start
    streams = prbs.split_streams(sent)
    release = CLOCK_START + RESET_CYCLES * CLOCK4 + CLOCK4 / 2
    text = [
        "* GERT lane: PRBS7 through the transistor lane, pads and channel",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT}/spice/ser84.sp",
        f".include {ROOT}/spice/mux41.sp",
        f".include {ROOT}/spice/drv_side.sp",
        f".include {ROOT}/spice/driver.sp",
        f".include {ROOT}/spice/gert_tx.sp",
        f".include {ROOT}/bench/channel.sp",
        f".include {ROOT}/bench/logic_clocks.sp",
        "",
        "* supplies",
        "Vvdd vdd 0 {vdd}",
        "Vsup vsup 0 {vdd}",
        f"Lpkg vsup vpkg {PACKAGE_L:.3g} ic={amps:.6e}",
        f"Rpkg vpkg vddd {PACKAGE_R:g}",
        "",
        "* four 4 GHz phases through 100 ohm",
        clock_sources(vdd),
        "* power-on reset of the dividers",
        f"Vrst rst_src 0 PWL(0 0 {release:.4e} 0 {release + DATA_EDGE:.4e} {vdd})",
        "Rrst rst_src rstb 1k",
        "",
        "* eight 2 Gb/s streams, LSB first",
    ]
    for index, stream in enumerate(streams):
        text.append(stream_source(f"d{index}", f"d{index}", stream, launches, vdd))
    text += [
        "* transmitter",
        "Xtx ckin0 ckin1 ckin2 ckin3 rstb d0 d1 d2 d3 d4 d5 d6 d7 clk1 clk2 padp padn "
        f"{code_nets(codes)} vddd vddd vddd vddd vdd vddd 0 gert_tx",
        "",
        "* the logic's clock inputs, as routed",
        "Xlogic clk2 clk1 0 logic_clocks",
        "",
        "* channel and far end",
        "Xchp padp farp channel",
        "Xchn padn farn channel",
        "Xfar farp farn farend",
        "",
        "* The operating point of the dynamic flops fails under KLU, so the run starts",
        "* from rest with the reset held. The package already carries the load's mean",
        f"* current over the compared pattern, {amps * 1e3:.3f} mA, estimated from the",
        "* measured driver impedances and pad levels at this corner, and vddd sits",
        f"* {PACKAGE_R:g} ohm of drop below the supply.",
        ".option rshunt=1e9 klu",
        f".ic v(vddd)={vddd:.6f} v(vpkg)={vdd}",
        f".tran {step:.2e} {t_stop:.4e} 0 {step:.2e} uic",
        ".save v(farp) v(farn) i(vvdd) i(vsup) v(clk2) v(xtx.dm) v(xtx.dmb) v(vddd)",
        ".control",
        "set wr_singlescale",
        "run",
        "wrdata far.txt v(farp)-v(farn) i(vvdd) i(vsup) v(clk2) v(xtx.dm) v(xtx.dmb) v(vddd)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


def run_ngspice(folder):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "lane.log").write_text(result.stdout)
    for line in result.stdout.lower().splitlines():
        if (line.startswith("error:") or line.startswith("error ") or "timestep too small" in line
                or "aborted" in line):
            raise SystemExit(f"lane: ngspice reports '{line.strip()}', see {folder}/lane.log")
    if result.returncode != 0:
        raise SystemExit(f"lane: ngspice exited {result.returncode}, see {folder}/lane.log")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def energy(time, current, vdd, start, stop):
    """Energy that an ideal supply delivers between two times, in joules."""
    if not time[0] <= start < stop <= time[-1]:
        raise SystemExit("lane: the energy window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return -vdd * np.trapezoid(np.interp(grid, time, current), grid)


def peak_to_peak(time, wave, start, stop):
    """Peak to peak of a wave between two times, in volts, the ends interpolated."""
    try:
        return measure.peak_to_peak(time, wave, start, stop)
    except measure.MeasureError as error:
        raise SystemExit(f"lane: {error}") from None


def pad_window(t_start, latency_ui, phase_ui, bits=COMPARED, first=SETTLE_UI):
    """Start and stop of the compared bits at the transmitter's pads: the
    eye's sampling times of the first and one past the last, less the flight."""
    start = t_start + (first + latency_ui + phase_ui) * UI - FLIGHT
    return start, start + bits * UI


def measure_blocks(env, folder, script="measure"):
    """bench/measure.py (or supply.py) at the corner into folder; raises
    SystemExit on failure."""
    # the corner's name reaches the script's header line in standalone runs too
    result = subprocess.run([sys.executable, str(BENCH / f"{script}.py"), env["SIGNOFF_HEADER"],
                             env["SIGNOFF_NETLIST"], str(folder)],
                            env=dict(os.environ, SIGNOFF_CORNER=env["SIGNOFF_CORNER"]),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{script}.log").write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-5:])
        raise SystemExit(f"lane: block measurements ({script}.py) failed, see "
                         f"{folder}/{script}.log\n{tail}")


TYPICAL = "tt"                        # the corner of the logic bench's committed parameters


def check_typical(params, committed=typical.COMMITTED):
    """The committed typical parameters against the measurement just made at
    tt, within bench/typical.py's stated tolerances; a difference stops the
    bench. Returns the figures to print."""
    try:
        columns, worst = typical.compare(params, committed)
    except typical.TypicalError as error:
        raise SystemExit(f"model: {error}") from None
    return {"params_tt_columns": columns, "params_tt_worst_share": worst}


def train(env, folder, check=False):
    """Block measurements at the corner into the run's own folder, then the
    logic on the model built there. With check at tt, the committed typical
    parameters are compared with the fresh ones before the model is built."""
    measured = folder / "measure"
    measured.mkdir(parents=True, exist_ok=True)
    measure_blocks(env, measured)
    params = measured / "params.txt"
    if not params.is_file():
        raise SystemExit(f"lane: the block measurement left no {params}")
    checked = {}
    if check and env["SIGNOFF_CORNER"] == TYPICAL:
        # the supply columns too, which the logic bench's file holds and the
        # model's own runs do not use
        supplied = folder / "supply"
        supplied.mkdir(parents=True, exist_ok=True)
        measure_blocks(env, supplied, "supply")
        try:
            merged = supply.merge(params, supplied / "supply.txt", folder / "typical.txt")
        except supply.MeasureError as error:
            raise SystemExit(f"model: {error}") from None
        checked = check_typical(merged)
    try:
        binary = model_run.build(folder / "model")
        figures = model_run.train(folder / "model", params, executable=binary)
    except model_run.ModelError as error:
        raise SystemExit(f"lane: {error}") from None
    return params, binary, figures, checked


def mean_current(time, current, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise SystemExit("lane: the current window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(grid, time, current), grid) / (stop - start)


def run_lane(env, folder, codes, params, launch=RTL_LAUNCH, step=STEP):
    """The transistor lane with the given codes; its figures as a dict."""
    vdd = float(env["SIGNOFF_VDD"])
    sent = prbs.prbs7(8 * WORDS)
    first_ck2_rise = CLOCK_START + (RESET_CYCLES + 1) * CLOCK4
    launches = first_ck2_rise + launch + np.arange(WORDS) * WORD2
    t_start = launches[0]
    first = SETTLE_UI
    settle = first * UI
    t_stop = t_start + (first + COMPARED + LATENCY_MAX + 2) * UI

    compared = sent[first:first + COMPARED]
    start = supply_start(read_params(params), compared, codes["ffe_code"], codes["pcode"],
                         codes["ncode"], vdd)
    (folder / "lane.sp").write_text(deck(env, sent, launches, t_stop, codes, start, step))
    cpu = run_ngspice(folder)

    columns = np.loadtxt(folder / "far.txt")
    if columns.ndim != 2 or columns.shape[1] != 8 or not np.isfinite(columns).all():
        raise SystemExit("lane: far.txt is not eight finite columns")
    time = columns[:, 0]
    far, supply_vdd, supply_vddd = columns[:, 1], columns[:, 2], columns[:, 3]
    dm, dmb = columns[:, 5], columns[:, 6]

    # A closed eye still gets its best latency, so its errors are counted.
    latency, agreement = eye.best_latency(time, far, sent, UI, t_start)
    result = eye.eye(time, far, sent, UI, t_start, latency, settle, COMPARED)
    errors, bits = eye.compare(time, far, sent, UI, t_start, latency, result.phase_ui,
                               settle, COMPARED)

    # pattern jitter and skew of dm over every bit after settling
    window = (t_start + settle, t_stop)
    jitter = crossings.pattern_jitter_pp(time, dm, vdd / 2, UI, *window)
    skew = crossings.skew(time, dm, dmb, vdd / 2, *window)

    # A slot is the quarter-rate phase that launched the bit, counted from
    # ckin0's first rise, so a fixed error between phases shows as a spread of
    # the slot means.
    slots = crossings.slot_means(time, dm, vdd / 2, UI, 4, CLOCK_START, *window)

    # energy and vddd over the compared bits, timed at the transmitter's pads
    window_start, window_stop = pad_window(t_start, latency, result.phase_ui, bits, first)
    joules = (energy(time, supply_vdd, vdd, window_start, window_stop)
              + energy(time, supply_vddd, vdd, window_start, window_stop))
    vddd_pp = peak_to_peak(time, columns[:, 7], window_start, window_stop)

    # the package current that the run settles to, against its start
    package = -mean_current(time, supply_vddd, window_start, window_stop)
    if not 1 / START_RATIO <= package / start[0] <= START_RATIO:
        raise SystemExit(f"lane: the package started at {start[0] * 1e3:.3f} mA, but the "
                         f"compared bits draw {package * 1e3:.3f} mA")

    summary = {"corner": env["SIGNOFF_CORNER"], "ui": UI, "t_start": t_start,
               "latency_ui": latency, "phase_ui": result.phase_ui, "settle": settle,
               "compared": bits, "window": [window_start, window_stop], "words": WORDS, "codes": codes, "step": step,
               "supply_start_a": start[0], "vddd_start_v": start[1],
               "cpu_s": cpu}
    (folder / "lane.json").write_text(json.dumps(summary, indent=1))
    return sent, {
        "errors": errors,
        "bits": bits,
        "latency_match": agreement,
        "latency_ui": latency + result.phase_ui,
        "eye_height_mv": result.height_mv,
        "eye_width_ui": result.width_ui,
        "dm_jitter_pp_ps": jitter * 1e12,
        "dm_skew_ps": skew * 1e12,
        "slot_spread_ps": (slots.max() - slots.min()) * 1e12,
        **{f"dm_slot{slot}_ps": mean * 1e12 for slot, mean in enumerate(slots)},
        "pj_per_bit": joules / bits * 1e12,
        "vddd_pp_mv": vddd_pp * 1e3,
        "supply_start_ma": start[0] * 1e3,
        "supply_mean_ma": package * 1e3,
        "cpu_s_per_bit": cpu / (t_stop / UI),
        "simulated_ui": t_stop / UI,
    }


def error_rate_estimate(binary, params, trained, folder):
    """budget.py on the model's single-bit response at the trained codes, with
    the noise and random jitter of the model's long run and budget.py's
    stated deterministic jitter (DJ_PP_PS, the dm_jitter row limit)."""
    codes = [int(trained[name]) for name in ("ffe_code", "pcode", "ncode")]
    waves = {}
    for name, bits in (("pulse", [0] * PULSE_QUIET + [1] + [0] * PULSE_QUIET),
                       ("zeros", [0] * (2 * PULSE_QUIET + 1))):
        (folder / name).mkdir(parents=True, exist_ok=True)
        try:
            waves[name] = model_run.lane(folder / name, params, bits, *codes, executable=binary)
        except model_run.ModelError as error:
            raise SystemExit(f"model: {error}") from None
    try:
        time, pulse, zeros = budget.one_grid(waves["pulse"], waves["zeros"])
        return budget.estimate(time, pulse, zeros, UI, trained["noise_mv_rms"],
                               trained["jitter_ps_rms"], dj_pp_ps=budget.DJ_PP_PS)
    except budget.BudgetError as error:
        raise SystemExit(f"model: {error}") from None


Z_ROW = (45.0, 50.0, 55.0)           # ohm, the impedance row's limits and its centre


def calibration_offsets(binary, params, folder):
    """The logic's calibration alone on the model with the comparator offset
    at +CMP_OFFSET_MV and -CMP_OFFSET_MV, and the measured z_pu and z_pd at
    the codes it finds. A calibration that does not finish, or ends in
    cal_fail, stops the bench. Returns the figures to print, the last the
    impedance of the four farthest from the row's centre."""
    figures, found = {}, []
    for sign, name in ((1, "pos"), (-1, "neg")):
        try:
            result = model_run.calibrate(folder / f"cal_{name}", params,
                                         sign * model_run.CMP_OFFSET_MV, executable=binary)
        except model_run.ModelError as error:
            raise SystemExit(f"model: {error}") from None
        if result["cal_done"] != 1 or result["cal_fail"] != 0:
            raise SystemExit(f"model: the calibration at {result['cmp_offset_mv']:+.1f} mV "
                             f"ended with cal_done {result['cal_done']} and cal_fail "
                             f"{result['cal_fail']}")
        for figure in ("pcode", "ncode", "z_pu_ohm", "z_pd_ohm"):
            figures[f"cal_{name}_{figure}"] = result[figure]
        found += [result["z_pu_ohm"], result["z_pd_ohm"]]
    figures["cal_offset_mv"] = model_run.CMP_OFFSET_MV
    figures["cal_offset_z_ohm"] = max(found, key=lambda z: abs(z - Z_ROW[1]))
    return figures


def model_on_lane_bits(binary, params, sent, codes, folder):
    """The model on the lane's own bits, noise and jitter off, measured by
    the lane's eye routine over the same compared bits."""
    try:
        time, far = model_run.lane(folder, params, sent, codes["ffe_code"], codes["pcode"],
                                   codes["ncode"], executable=binary)
    except model_run.ModelError as error:
        raise SystemExit(f"lane: {error}") from None
    latency, _ = eye.best_latency(time, far, sent, UI, 0.0)
    return eye.eye(time, far, sent, UI, 0.0, latency, SETTLE_UI * UI, COMPARED)


FORMATS = {"latency_match": ".3f", "latency_ui": ".2f", "eye_height_mv": ".2f",
           "model_eye_height_mv": ".2f", "model_eye_width_ui": ".3f",
           "eye_width_ui": ".3f", "dm_jitter_pp_ps": ".2f", "dm_skew_ps": ".2f",
           "slot_spread_ps": ".2f", "vddd_pp_mv": ".2f",
           "pj_per_bit": ".4f", "supply_start_ma": ".3f", "supply_mean_ma": ".3f",
           "cpu_s_per_bit": ".3f", "simulated_ui": ".0f", "cal_offset_mv": ".1f"}
FORMATS.update({f"cal_{sign}_z_{side}_ohm": ".3f" for sign in ("pos", "neg")
                for side in ("pu", "pd")})
FORMATS["cal_offset_z_ohm"] = ".3f"
FORMATS["params_tt_worst_share"] = ".3f"
FORMATS.update({f"dm_slot{slot}_ps": ".2f" for slot in range(4)})


def bench_cpu():
    """CPU seconds of this bench and every run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def show(name, value):
    print(f"{name} = {value:{FORMATS.get(name, '')}}")


USAGE = """usage: lane.py model|lane
       lane.py model --corner CORNER FOLDER
       lane.py lane --corner CORNER FOLDER [--release A,B,C,D] [--wire-scale X] [--d8-launch PS]
                    [--step PS]

Under signoff the corner comes from its environment. The other forms run
outside the sign-off, for the datasheet's runs: --release replaces the four
release codes that the logic holds (all 0 releases every group at once),
--d8-launch moves the start of each d8 edge to PS after the ideal rise of the
bench's ck2 instead of 150 ps, and --step sets the lane deck's largest time
step in ps."""


def options(argv):
    if len(argv) == 2 and argv[1] in ("model", "lane"):
        return argv[1], environment(), None, RTL_LAUNCH, STEP
    if len(argv) < 4 or argv[1] not in ("model", "lane") or argv[2] != "--corner":
        raise SystemExit(USAGE)
    name, folder, rest = argv[3], Path(argv[4]).resolve() if len(argv) > 4 else None, argv[5:]
    if folder is None or len(rest) % 2 or (argv[1] == "model" and rest):
        raise SystemExit(USAGE)
    overrides, release, launch, step = {}, None, RTL_LAUNCH, STEP
    for flag, value in zip(rest[0::2], rest[1::2]):
        if flag == "--release":
            release = tuple(int(part) for part in value.split(","))
            if len(release) != 4 or not all(0 <= part <= 3 for part in release):
                raise SystemExit(f"lane: --release needs four codes 0 to 3, not {value}")
        elif flag == "--wire-scale":
            overrides["wire_scale"] = float(value)
        elif flag == "--d8-launch":
            launch = float(value) * 1e-12
            if not 0 < launch < WORD2:
                raise SystemExit(f"lane: --d8-launch needs 0 to {WORD2 * 1e12:.0f} ps, not {value}")
        elif flag == "--step":
            step = float(value) * 1e-12
            if not 0.5e-12 <= step <= 5e-12:
                raise SystemExit(f"lane: --step needs 0.5 to 5 ps, not {value}")
        else:
            raise SystemExit(USAGE)
    return argv[1], standalone(name, folder, overrides), release, launch, step


def main(argv):
    mode, env, release, launch, step = options(argv)
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    params, binary, trained, checked = train(env, folder, check=mode == "model")
    if mode == "model":
        for name, value in {**trained, **checked}.items():
            show(name, value)
        estimate = error_rate_estimate(binary, params, trained, folder / "model" / "budget")
        print(f"ber_log10 = {estimate['ber_log10']:.2f}")
        print(f"budget_phase_ui = {estimate['phase_ui']:.3f}")
        print(f"budget_width_ui_1e12 = {estimate['width_ui']:.3f}")
        print(f"budget_noise_mv_rms = {estimate['noise_mv']:.3f}")
        print(f"budget_jitter_ps_rms = {estimate['jitter_ps']:.3f}")
        print(f"budget_dj_pp_ps = {estimate['dj_pp_ps']:.3f}")
        for name, value in calibration_offsets(binary, params, folder / "model").items():
            show(name, value)
        print(f"bench_cpu_s = {bench_cpu():.1f}")
        return

    # the logic's codes on transistors
    held = {"release_code": release if release is not None else release_reset(),
            "ibal_code": tuple(int(trained[f"ibal_c{pattern}"]) for pattern in PATTERNS)}
    codes = {"ffe_code": int(trained["ffe_code"]), "pcode": int(trained["pcode"]),
             "ncode": int(trained["ncode"]), **held}
    for name in ("ffe_code", "pcode", "ncode", "cal_done", "cal_fail"):
        show(name, trained[name])
    show("train_eye_height_mv", trained["eye_height_mv"])
    for name, value in held.items():
        for index, part in enumerate(value):
            print(f"{name}_{index} = {part}")

    sent, figures = run_lane(env, folder, codes, params, launch, step)
    for name, value in figures.items():
        show(name, value)

    modelled = model_on_lane_bits(binary, params, sent, codes, folder / "model")
    error = (modelled.height_mv - figures["eye_height_mv"]) / abs(figures["eye_height_mv"]) * 100
    show("model_eye_height_mv", modelled.height_mv)
    show("model_eye_width_ui", modelled.width_ui)
    print(f"model_error_pct = {error:.2f}")
    print(f"bench_cpu_s = {bench_cpu():.1f}")


if __name__ == "__main__":
    main(sys.argv)
