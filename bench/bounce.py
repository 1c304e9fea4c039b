#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bounce.py : driver supply bounce, PRBS7 at FFE code 8 and idle exit
# ---------------------------------------------------------------------------
"""usage: bounce.py                      (run by signoff)
       bounce.py --corner CORNER FOLDER [--table PATH] [--variants] [--lane LANE_JSON]

The second form writes the corner's header and leaf cells into FOLDER with
bench/corner.py and spice/, then does what the signoff run does. --table
reads the ibal table from PATH instead of model/ibal_table.txt. --variants
adds the runs that no row judges: ibal off, every group released at once,
and the idle exit in order and at once. --lane takes every code (FFE, pcode,
ncode, ibal and release) from a lane run's lane.json, to set the bench beside
that lane."""
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path.insert(0, str(BENCH))

import corner    # noqa: E402
import measure   # noqa: E402
import prbs      # noqa: E402
from measure import MeasureError  # noqa: E402

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
UI           = 62.5e-12
CLOCK4       = 4 * UI                         # 4 GHz phase period
FFE_CODE     = 8
L_PACKAGE    = 0.3e-9
R_PACKAGE    = 0.5
TANK_TAU     = 2 * L_PACKAGE / R_PACKAGE      # 1.2 ns envelope time constant
SETTLE       = 2 * TANK_TAU                   # window start after the data reaches dm
PERIOD_BITS  = 127                            # one PRBS7 period in the window
CLOCK_RISE   = 0.1e-9                         # ckin0's first 50 % rise, as in mux41_tb
CLOCK_EDGE   = 15e-12                         # bench phase edges, 0 to 100 %, as in the lane
CLOCK_SOURCE = 100.0                          # ohm, ahead of clkrx, as in the lane
DATA_LAG     = 60e-12                         # stream edges start after ckin0's rise
DATA_START   = CLOCK_RISE + CLOCK4 + DATA_LAG  # first stream edge, word 1
MUX_LATENCY  = 0.5e-9                         # first stream edge to dm, two words of room
DATA_EDGE    = 20e-12                         # stream edges, 0 to 100 %
DATA_SOURCE  = 1e3                            # ohm, ahead of mux41, as in mux41_tb
STEP         = 2e-12                          # largest time step
CELLS        = ("replica", "clkrx", "div2", "dff_ret", "qwin", "qmux", "tapsel", "predrv",
                "sst_leg", "ibal", "pad", "decap")
TABLE        = ROOT / "model" / "ibal_table.txt"
PACKAGE      = ROOT / "rtl" / "gert_pkg.sv"
PATTERNS     = ("00", "01", "10", "11")
WORD_CLOCK   = 1e-9                           # clk1, on which seq spaces the groups
EXIT_START   = 0.3e-9                         # first group leaves idle, after the operating point


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_ibal_table(path):
    """{ffe: (c00, c01, c10, c11)} from '#' comments and 'ffe c00 c01 c10 c11' lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no ibal table")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 5:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 5")
        try:
            ffe, *codes = (int(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not whole numbers: {text[:60]!r}") from None
        if not 0 <= ffe <= FFE_CODE:
            raise MeasureError(f"{path}:{number}: FFE code {ffe} outside 0 to {FFE_CODE}")
        if any(not 0 <= code <= 7 for code in codes):
            raise MeasureError(f"{path}:{number}: ibal code outside 0 to 7")
        if ffe in table:
            raise MeasureError(f"{path}:{number}: FFE code {ffe} given twice")
        table[ffe] = tuple(codes)
    missing = [code for code in range(FFE_CODE + 1) if code not in table]
    if missing:
        raise MeasureError(f"{path}: no line for FFE code {', '.join(map(str, missing))}")
    return table


def read_lane_codes(path):
    """The codes of a lane run from its lane.json, in the deck's form."""
    path = Path(path)
    try:
        codes = json.loads(path.read_text())["codes"]
        found = {"ffe": int(codes["ffe_code"]), "pcode": int(codes["pcode"]),
                 "ncode": int(codes["ncode"]),
                 "ibal": tuple(int(code) for code in codes["ibal_code"]),
                 "release": tuple(int(code) for code in codes["release_code"])}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: no lane codes ({error})") from None
    if (not 0 <= found["ffe"] <= FFE_CODE or len(found["ibal"]) != 4
            or len(found["release"]) != 4 or not 0 <= found["pcode"] <= 127
            or not 0 <= found["ncode"] <= 127 or not all(0 <= c <= 7 for c in found["ibal"])
            or not all(0 <= c <= 3 for c in found["release"])):
        raise MeasureError(f"{path}: lane codes out of range: {found}")
    return found


def read_release(path=PACKAGE):
    """Release codes of groups 0 to 3 from RELEASE_RESET, two bits a group."""
    text = Path(path).read_text()
    found = re.search(r"RELEASE_RESET\s*=\s*\d*'([hdb])([0-9a-fA-F_]+)", text)
    if not found:
        raise MeasureError(f"{path}: no RELEASE_RESET")
    base = {"h": 16, "d": 10, "b": 2}[found.group(1)]
    value = int(found.group(2).replace("_", ""), base)
    return tuple(value >> (2 * group) & 3 for group in range(4))


def read_group_gap(path=PACKAGE):
    """Word-clock cycles between two groups leaving idle, GROUP_GAP_CYCLES."""
    text = Path(path).read_text()
    found = re.search(r"GROUP_GAP_CYCLES\s*=\s*(\d+)\s*;", text)
    if not found:
        raise MeasureError(f"{path}: no GROUP_GAP_CYCLES")
    cycles = int(found.group(1))
    if cycles < 1:
        raise MeasureError(f"{path}: GROUP_GAP_CYCLES {cycles} below 1")
    return cycles


def balancer_lines(path=ROOT / "spice" / "gert_tx.sp"):
    """gert_tx's balancer lines (ibal, and any copies ahead of it), at the top level."""
    lines, keep = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            keep = words[0].lower().startswith(("xbsel", "xbdrv", "xibal"))
        elif not line.startswith("+"):
            keep = False
        if keep:
            lines.append(re.sub(r"\bvss\b", "0", line.split("$")[0].rstrip()))
    if not any(line.lower().startswith("xibal") for line in lines):
        raise MeasureError(f"{path}: no Xibal instance")
    return lines


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

peak_to_peak = measure.peak_to_peak


EDGE_SHARE = 0.3     # pad edge thresholds, share of the largest level either side of zero


def level_crossings(time, wave, level, rising):
    """Interpolated times at which a wave crosses a level upward or downward."""
    above = wave > level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pad_edge(time, wave, start, stop, share=EDGE_SHARE):
    """Mean rise and fall times (s) of the differential pad voltage between
    two times, from -share to +share of its largest magnitude there. Every
    zero crossing with both thresholds inside the window counts, so a
    de-emphasised edge from the steady level counts as well as a full one."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if len(time) != len(wave) or len(time) < 2:
        raise MeasureError("pad edge: time and wave differ in length or are empty")
    if not np.isfinite(wave).all() or np.any(np.diff(time) <= 0):
        raise MeasureError("pad edge: wave not finite or time not increasing")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"pad edge: window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    level = share * np.abs(wave[inside]).max()
    if level <= 0:
        raise MeasureError("pad edge: the pads do not move")
    edges = []
    for rising, (first, last) in ((True, (-level, level)), (False, (level, -level))):
        zeros = level_crossings(time, wave, 0.0, rising)
        enter, leave = level_crossings(time, wave, first, rising), \
            level_crossings(time, wave, last, rising)
        found = []
        for zero in zeros[(zeros > start) & (zeros < stop)]:
            before, after = enter[enter <= zero], leave[leave >= zero]
            if len(before) and len(after) and before[-1] >= start and after[0] <= stop:
                found.append(after[0] - before[-1])
        if not found:
            raise MeasureError(f"pad edge: no {'rising' if rising else 'falling'} edge in "
                               f"the window")
        edges.append(float(np.mean(found)))
    return tuple(edges)


def window():
    start = DATA_START + MUX_LATENCY + SETTLE
    return start, start + PERIOD_BITS * UI


def exit_times(gap_cycles, at_once=False):
    """Times at which groups 0 to 3 leave idle, in seq's order."""
    if gap_cycles < 1:
        raise MeasureError(f"idle exit: gap of {gap_cycles} cycles")
    step = 0.0 if at_once else gap_cycles * WORD_CLOCK
    return tuple(EXIT_START + group * step for group in range(4))


def exit_window(times):
    """From the first group's exit until the tank has settled after the last."""
    if not times or list(times) != sorted(times):
        raise MeasureError("idle exit: exit times missing or out of order")
    return times[0], times[-1] + SETTLE


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def clock_sources(vdd):
    """ckin0 to ckin3 through the lane's source resistance, each phase a UI
    after the one before. Every phase starts at its running level (ph1 and ph2
    high), so one of mux41's windows is on at the operating point."""
    lines = []
    high = CLOCK4 / 2 - CLOCK_EDGE
    for phase in range(4):
        rise = (CLOCK_RISE + phase * UI) % CLOCK4
        fall = (rise + CLOCK4 / 2) % CLOCK4
        levels, first = ((vdd, 0), fall) if fall < rise else ((0, vdd), rise)
        lines.append(f"Vck{phase} ckraw{phase} 0 PULSE({levels[0]:.4g} {levels[1]:.4g} "
                     f"{first - CLOCK_EDGE / 2:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                     f"{high:.4e} {CLOCK4:.4e})")
        lines.append(f"Rck{phase} ckraw{phase} ckin{phase} {CLOCK_SOURCE:g}")
    return lines


def stream_sources(bits, vdd):
    """mux41's four 4 Gb/s inputs through DATA_SOURCE. Serial bit n rides in
    stream n mod 4 of word n div 4. Word 0 holds from the operating point,
    and word w changes DATA_LAG after ckin0's rise w."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < 4 or not np.isin(bits, (0, 1)).all():
        raise MeasureError("stream sources: bits must be four or more of 0 and 1")
    words = len(bits) // 4
    lines = []
    for stream in range(4):
        levels = bits[stream:4 * words:4]
        points = [(0.0, levels[0])]
        for word in range(1, words):
            if levels[word] != levels[word - 1]:
                at = CLOCK_RISE + word * CLOCK4 + DATA_LAG
                points += [(at, levels[word - 1]), (at + DATA_EDGE, levels[word])]
        text = " ".join(f"{t:.5e} {level * vdd:.4g}" for t, level in points)
        lines += [f"Vd{stream} src{stream} 0 PWL({text})",
                  f"Rd{stream} src{stream} d{stream} {DATA_SOURCE:g}"]
    return lines


def flop_states(bits, vdd, path=ROOT / "spice" / "mux41.sp"):
    """.ic lines that hold mux41's retiming flops at word 0 of the streams.
    Half of the C2MOS flops have a floating master or slave at the operating
    point, which KLU cannot solve. Held at the word that the streams carry
    until the first edge, each flop's master equals its input and its slave
    the complement, so the held levels agree with the driven ones."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or words[-1] != "dff_ret":
            continue
        name = words[0].lower()
        if not name[-1].isdigit() or not 0 <= int(name[-1]) <= 3:
            raise MeasureError(f"{path}: flop {words[0]} names no stream 0 to 3")
        level = int(bits[int(name[-1])])
        lines.append(f".ic v(xmux41.{name}.m)={level * vdd:.4g} "
                     f"v(xmux41.{name}.s)={(1 - level) * vdd:.4g}")
    if len(lines) != 7:
        raise MeasureError(f"{path}: {len(lines)} dff_ret instances, expected 7")
    return lines


def active_sources(times, vdd, edge=DATA_EDGE):
    """One active line a group, low until its exit time."""
    return [f"Vactive{group} active{group} 0 PWL(0 0 {at:.5e} 0 {at + edge:.5e} {vdd:.4g})"
            for group, at in enumerate(times)]


def exit_nodesets():
    """Pre-drivers parked: groups 0 and 2 pull up, groups 1 and 3 down."""
    lines = []
    for side, level_in in (("xsidep", "{vdd}"), ("xsiden", "0")):
        for words in measure.instances("predrv"):
            group = int(words[0][2])
            level_out = "0" if group % 2 == 0 else "{vdd}"
            lines.append(f".nodeset v(xdrv.{side}.{words[1]})={level_in} "
                         f"v(xdrv.{side}.{words[4]})={level_out}")
    return lines


def deck(paths, vdd, codes, variant, stop, exits=None):
    """One bounce run: codes holds pcode, ncode, ibal and release. With exit
    times the data holds a run of ones and the groups leave idle at them."""
    if exits is None:
        # Word 0 is all ones, which the operating point holds: dm high, as the
        # pre-driver nodesets have it. The pattern starts with word 1.
        bits = np.concatenate((np.ones(4, dtype=int),
                               prbs.prbs7(4 * (int(np.ceil((stop - CLOCK_RISE) / CLOCK4)) + 1))))
    else:
        bits = np.ones(8, dtype=int)
    lines = [f"bounce {variant}",
             f".include {paths['header']}", f".include {paths['netlist']}",
             f".include {ROOT}/spice/mux41.sp",
             f".include {ROOT}/spice/drv_side.sp", f".include {ROOT}/spice/driver.sp",
             f".include {ROOT}/bench/channel.sp", "",
             "* supplies",
             "Vvdd vdd 0 {vdd}",
             "Vsup vsup 0 {vdd}",
             f"Lpkg vsup vpkg {L_PACKAGE:g}",
             f"Rpkg vpkg vddd {R_PACKAGE:g}",
             "Xdecap vddd 0 decap", "",
             "* four 4 GHz phases through clkrx, as in the lane",
             *clock_sources(vdd),
             "Xclkrx ckin0 ckin1 ckin2 ckin3 ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 vdd 0 clkrx",
             "",
             "* The lane's first divider loads ph0 and phb0. It is held in reset here,",
             "* so it loads them alike and draws nothing from vddd.",
             "Xdiv4 ph0 phb0 0 clk2 ck2b vdd 0 div2", "",
             "* four streams into mux41, which makes d[n], d[n-1] and d[n-2]",
             *stream_sources(bits, vdd),
             "Xmux41 d0 d1 d2 d3 ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 dm dmb dp dpb dn2 dn2b "
             "vdd 0 mux41"]
    lines += ["", "* codes"]
    lines += measure.fixed_code("pcodeb", codes["pcode"], True)
    lines += measure.fixed_code("ncode", codes["ncode"], False)
    for pattern, code in zip(PATTERNS, codes["ibal"]):
        for bit in range(3):
            level = "{vdd}" if code >> bit & 1 else "0"
            lines.append(f"Vc{pattern}_{bit} c{pattern}_{bit} 0 {level}")
    lines += ["", "* driver, pads and load"]
    if exits is None:
        active = measure.MISSION_ACTIVE
    else:
        # An ideal edge on the active lines, faster than the logic's, so the
        # exit step is not understated.
        active = "active0 active1 active2 active3"
        lines += active_sources(exits, vdd)
    lines += measure.driver_instance(measure.ffe_nets(codes.get("ffe", FFE_CODE)),
                                     measure.release_nets(codes["release"]), active)
    lines += ["Xpadp padp 0 pad", "Xpadn padn 0 pad", "",
              "* channel and far end, as in the lane",
              "Xchp padp farp channel", "Xchn padn farn channel", "Xfar farp farn farend", "",
              "* balancer as in gert_tx"]
    lines += balancer_lines()
    lines += ["",
              "* A 1 Gohm shunt holds the nodes of switched-off release loads and",
              "* balance units. The nodesets start the pre-drivers at their levels.",
              ".option rshunt=1e9 klu"]
    lines += flop_states(bits, vdd)
    lines += [".ic v(dm)={vdd} v(dp)={vdd} v(dn2)={vdd} v(dmb)=0 v(dpb)=0 v(dn2b)=0"]
    lines += (measure.driver_nodesets(codes["release"]) if exits is None
              else exit_nodesets())
    lines += [".control", "set wr_singlescale",
              f"tran {STEP:.1e} {stop:.5e} 0 {STEP:.1e}",
              "wrdata bounce.txt v(vddd) v(padp)-v(padn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_variant(runner, paths, vdd, codes, variant, exits=None):
    span = window() if exits is None else exit_window(exits)
    stop = span[1] + 20e-12
    place = runner.run(variant, deck(paths, vdd, codes, variant, stop, exits))
    table = measure.read_table(place / "bounce.txt", 3)
    measure.check_rails(table[:, 1], 0.5 * vdd, 1.5 * vdd, variant)
    figures = {"pp_mv": peak_to_peak(table[:, 0], table[:, 1], *span) * 1e3}
    if exits is None:
        rise, fall = pad_edge(table[:, 0], table[:, 2], *span)
        figures.update(rise_ps=rise * 1e12, fall_ps=fall * 1e12)
    return figures


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def plan(row, gap=None):
    """Runs as {name: (codes, exit times)}. With the group gap the unjudged
    variants follow the row's run, the longest first, so two slots drain evenly."""
    runs = {"row": (row, None)}
    if gap is None:
        return runs
    return {"exit": (row, exit_times(gap)),
            **runs,
            "off": (dict(row, ibal=(0, 0, 0, 0)), None),
            "release0": (dict(row, release=(0, 0, 0, 0)), None),
            "exit_at_once": (row, exit_times(gap, at_once=True))}


def bounce(header, netlist, folder, table_path=TABLE, variants=False, lane=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = measure.read_header(header)["vdd"]
    paths = {"header": Path(header).resolve(), "netlist": Path(netlist).resolve()}
    if not paths["netlist"].is_file():
        raise MeasureError(f"{netlist}: no such netlist")
    ibal = read_ibal_table(table_path)[FFE_CODE]
    release = read_release()
    gap = read_group_gap() if variants else None
    found = read_lane_codes(lane) if lane is not None else None
    runner = measure.Runner(folder)

    # the row's codes from the replica, or a lane's codes for a side-by-side run
    if found is None:
        replica = measure.measure_replica(runner, paths, vdd)
        row = {"ffe": FFE_CODE, "pcode": replica["rep_pd_pcode"], "ncode": replica["rep_ncode"],
               "ibal": ibal, "release": release}
    else:
        row = found
    runs = plan(row, gap)

    # at most measure.JOBS runs at once
    with ThreadPoolExecutor(max_workers=max(1, min(measure.JOBS, len(runs)))) as pool:
        jobs = {name: pool.submit(run_variant, runner, paths, vdd, codes, name, exits)
                for name, (codes, exits) in runs.items()}
        figures = {name: job.result() for name, job in jobs.items()}

    summary = {"vdd_pp_mv": figures["row"]["pp_mv"],
               "pad_rise_ps": figures["row"]["rise_ps"], "pad_fall_ps": figures["row"]["fall_ps"]}
    if variants:
        summary["vdd_pp_off_mv"] = figures["off"]["pp_mv"]
        summary["vdd_pp_release0_mv"] = figures["release0"]["pp_mv"]
        summary["pad_rise_release0_ps"] = figures["release0"]["rise_ps"]
        summary["pad_fall_release0_ps"] = figures["release0"]["fall_ps"]
        summary["idle_exit_pp_mv"] = figures["exit"]["pp_mv"]
        summary["idle_exit_at_once_pp_mv"] = figures["exit_at_once"]["pp_mv"]
        summary["idle_exit_gap_cycles"] = gap
    summary.update({"ffe_code": row["ffe"], "pcode": row["pcode"], "ncode": row["ncode"]})
    summary.update({f"ibal_code_{p}": code for p, code in zip(PATTERNS, row["ibal"])})
    summary.update({f"release_code_{g}": code for g, code in enumerate(row["release"])})
    summary.update({f"cpu_{name}_s": seconds for name, seconds in runner.cpu.items()})
    summary["cpu_s"] = sum(runner.cpu.values())
    return summary


def prepare(name, folder):
    """Header and leaf netlist of one corner, as signoff would hand them over."""
    return measure.prepare(name, folder, CELLS)


def options(argv):
    """(corner, folder, table, variants, lane) from the standalone form, corner
    and folder None when signoff runs the bench."""
    if not argv:
        return None, None, TABLE, False, None
    argv, found = list(argv), {"--table": TABLE, "--lane": None}
    for flag in found:
        if flag in argv:
            at = argv.index(flag)
            if at + 1 >= len(argv) or argv[at + 1].startswith("--"):
                raise SystemExit(f"bounce: {flag} needs a path\n{__doc__}")
            found[flag] = Path(argv[at + 1])
            del argv[at:at + 2]
    variants = "--variants" in argv
    if variants:
        argv.remove("--variants")
    if len(argv) == 3 and argv[0] == "--corner" and not argv[1].startswith("--") \
            and not argv[2].startswith("--"):
        return argv[1], argv[2], found["--table"], variants, found["--lane"]
    raise SystemExit(__doc__)


def main(argv):
    corner_name, folder, table, variants, lane = options(argv)
    try:
        if corner_name:
            header, netlist = prepare(corner_name, folder)
            summary = bounce(header, netlist, folder, table, variants, lane)
        else:
            names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
            missing = [name for name in names if not os.environ.get(name)]
            if missing:
                raise SystemExit(f"bounce: not run by signoff, {', '.join(missing)} unset")
            summary = bounce(*(os.environ[name] for name in names))
    except MeasureError as error:
        raise SystemExit(f"bounce: {error}")
    for name, value in summary.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
