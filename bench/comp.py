#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# comp.py : StrongARM offset over mismatch seeds, decision time
# ---------------------------------------------------------------------------
"""usage: comp.py
       comp.py --corner CORNER FOLDER

Run by signoff, the corner comes from SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR. With --corner the script writes the header and sa_comp into
FOLDER itself and then does the same.

The offset has comp_rn's sense: q is high when inp - inn + offset > 0, so a
positive offset is a comparator that reads high too early."""
import os
import re
import sys
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path.insert(0, str(BENCH))

import corner    # noqa: E402
import measure   # noqa: E402
import mismatch  # noqa: E402
from measure import MeasureError  # noqa: E402

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
SEEDS                = tuple(range(1, 33))
MODES                = (("pu", 0.75), ("pd", 0.5))   # common mode as a fraction of vdd
RESOLUTION           = 0.05e-3           # V, widest bracket accepted
WINDOW               = 1.5e-3            # V either side of the nominal trip point, first search
WINDOW_STEPS         = 6                 # 3 mV / 2^6, the grid of RANGE and STEPS
RANGE                = 6e-3              # V, second search of a mode that left WINDOW
STEPS                = 8                 # 12 mV / 2^8 = 0.047 mV
WIDE_RANGE           = 50e-3             # V, rerun of a mode that left RANGE
WIDE_STEPS           = 11                # 100 mV / 2^11 = 0.049 mV
NOMINAL_WINDOW_STEPS = 10                # 3 mV / 2^10, the grid of RANGE and NOMINAL_STEPS
NOMINAL_STEPS        = 12                # 12 mV / 2^12 = 0.003 mV

SOURCE_NODE          = 300.0             # ohm, Rref and the replica side in parallel at balance
LADDER_UNIT          = 1e3               # ohm before res_scale, each of the replica's four
SWITCH_FINS          = 8                 # replica's transmission gates, both inputs
CLOCK_SOURCE         = 100.0             # ohm
CLOCK_EDGE           = 15e-12            # 0 to 100 %
CLOCK_START          = 20e-12
SEARCH_STOP          = 0.7e-9            # q and qb read here
SEARCH_SHORT         = 0.35e-9           # first read, to SEARCH_STOP if not yet settled
SEARCH_STEP          = 5e-12             # largest time step of a search decision
TIMING_STOP          = 1.0e-9
TIMING_SHORT         = 0.4e-9            # first read, as SEARCH_SHORT
TIMING_STEP          = 1e-12
SETTLED              = 0.9               # fraction of the swing a settled output has made
OVERDRIVES           = (1e-3, 0.1e-3)    # V beyond the nominal trip point

PREVIOUS             = (20e-3, -20e-3)   # V, input of the decision before the probe
PREVIOUS_HIGH        = 1e-9              # clock high for that decision
SETTLE               = 8e-9              # zcal's SETTLE_CYCLES of clk1, probe change to clock rise
HISTORY_WINDOW       = 0.25e-3           # V either side of the nominal trip point, first search
HISTORY_WINDOW_STEPS = 4                 # 0.5 mV / 2^4, the grid of HISTORY_RANGE
HISTORY_RANGE        = 1e-3              # V, second search after HISTORY_WINDOW
HISTORY_STEPS        = 6                 # 2 mV / 2^6 = 0.031 mV

SETTLED_HIGH         = (("spend", True), ("snend", False), ("qend", True), ("qbend", False))
SETTLED_LOW          = (("spend", False), ("snend", True), ("qend", False), ("qbend", True))
SETTLED_TIMING       = (("q1end", True), ("qb1end", False), ("q2end", False), ("qb2end", True))

DECISION             = re.compile(r"^decision\s+(.*)$", re.MULTILINE)
CELLS                = ("sa_comp",)


# ---------------------------------------------------------------------------
# Decisions and offsets
# ---------------------------------------------------------------------------

def parse_decisions(text, modes=tuple(range(len(MODES)))):
    """Decisions of each mode searched in a log, as (v(inp) - v(inn), q, qb, sp, sn)."""
    found = {mode: [] for mode in modes}
    for line in DECISION.findall(text):
        fields = line.split()
        if len(fields) != 6:
            raise MeasureError(f"decision line with {len(fields)} fields: {line.strip()[:60]!r}")
        try:
            mode, values = int(fields[0]), tuple(float(field) for field in fields[1:])
        except ValueError:
            raise MeasureError(f"decision line not numeric: {line.strip()[:60]!r}") from None
        if mode not in found:
            raise MeasureError(f"decision for unknown mode {mode}")
        if not np.isfinite(values).all():
            raise MeasureError(f"decision line not finite: {line.strip()[:60]!r}")
        found[mode].append(values)
    for mode, decisions in found.items():
        if not decisions:
            raise MeasureError(f"no decisions for mode {mode}")
    return found


def reads_high(q, qb, sp, sn, vdd):
    """True for q high and qb low, set by sp high and sn low while the clock
    is high, and False for the mirror image.

    The SR latch holds its last state while sp and sn both sit low, so q and
    qb at their rails alone would read a comparator that never decided as
    the earlier decision (low at the start of every search)."""
    high, low = 0.75 * vdd, 0.25 * vdd
    if q > high and qb < low and sp > high and sn < low:
        return True
    if q < low and qb > high and sp < low and sn > high:
        return False
    raise MeasureError(f"undecided: q {q:.4g} V, qb {qb:.4g} V, sp {sp:.4g} V, sn {sn:.4g} V "
                       f"at vdd {vdd:g} V")


def trip_point(decisions, vdd):
    """Input difference at which q turns high, and the width of its bracket.

    Every difference read high must lie above every one read low."""
    high = [diff for diff, *outputs in decisions if reads_high(*outputs, vdd)]
    low = [diff for diff, *outputs in decisions if not reads_high(*outputs, vdd)]
    if not high:
        raise MeasureError(f"q never high up to {max(low) * 1e3:.4g} mV")
    if not low:
        raise MeasureError(f"q never low down to {min(high) * 1e3:.4g} mV")
    if max(low) >= min(high):
        raise MeasureError(f"decisions not monotonic: low at {max(low) * 1e3:.4g} mV, "
                           f"high at {min(high) * 1e3:.4g} mV")
    return 0.5 * (max(low) + min(high)), min(high) - max(low)


def offset_of(decisions, vdd, resolution=RESOLUTION):
    """Offset in comp_rn's sense (minus the trip point) and the bracket width."""
    trip, width = trip_point(decisions, vdd)
    if width > resolution:
        raise MeasureError(f"bracket {width * 1e3:.4g} mV is wider than "
                           f"{resolution * 1e3:.4g} mV")
    return -trip, width


def statistics(offsets):
    """Mean, sample sigma and worst magnitude of a set of offsets.

    Equal offsets on every seed mean that the seeds did not reach the draw."""
    values = np.asarray(offsets, dtype=float)
    if values.size < 2 or not np.isfinite(values).all():
        raise MeasureError("statistics: need two or more finite offsets")
    if np.all(values == values[0]):
        raise MeasureError(f"every seed gave the same offset, {values[0] * 1e3:.4g} mV")
    return float(values.mean()), float(values.std(ddof=1)), float(np.abs(values).max())


def pinned(decisions, vdd):
    """A search whose decisions all went one way left its range."""
    levels = {reads_high(*outputs, vdd) for _, *outputs in decisions}
    return len(levels) < 2


def decision_time(time, clock, out, vdd):
    """Clock 50 % rise to the first 50 % rise of the output that changes."""
    start = measure.crossing(time, clock, 0.5 * vdd, True, 0.0)
    return measure.crossing(time, out, 0.5 * vdd, True, start) - start


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def clock_wave(stop, previous=False):
    """One rising edge, or with previous an earlier decision and zcal's settle first."""
    points = [(0, 0), (CLOCK_START, 0)]
    if previous:
        fall = CLOCK_START + PREVIOUS_HIGH
        points += [(CLOCK_START + CLOCK_EDGE, "{vdd}"), (fall, "{vdd}"),
                   (fall + CLOCK_EDGE, 0), (fall + SETTLE, 0)]
    rise = points[-1][0]
    return measure.pwl(points + [(rise + CLOCK_EDGE, "{vdd}"), (stop, "{vdd}")])


def ladder_source(fraction, res_scale):
    """Source resistance of the replica's ladder tap at fraction of vdd."""
    return 4 * LADDER_UNIT * fraction * (1 - fraction) * res_scale


def fixture(suffix, clock_stop, ladder, previous=None):
    """Sources, source impedances and one comparator.

    Both inputs pass the replica's transmission gates, so their kickback
    sees the real switch. ladder is the reference tap's resistance, which
    alter sets again for each common mode. With previous, v(inp) - v(inn)
    starts that far above the probe and steps back to it as the first
    decision's clock falls, as zcal changes the code."""
    lines = [f"Vref{suffix}   ref{suffix}  0            0"]
    if previous is None:
        lines.append(f"Vdiff{suffix}  sig{suffix}  ref{suffix}  0")
    else:
        fall = CLOCK_START + PREVIOUS_HIGH
        step = measure.pwl([(0, previous), (fall, previous), (fall + CLOCK_EDGE, 0)])
        lines += [f"Vprev{suffix}  pre{suffix}  ref{suffix}  {step}",
                  f"Vdiff{suffix}  sig{suffix}  pre{suffix}  0"]
    clock = clock_wave(clock_stop, previous is not None)
    return lines + [
        f"Rnode{suffix}  sig{suffix}  nd{suffix}   {SOURCE_NODE:g}",
        f"Rref{suffix}   ref{suffix}  tap{suffix}  {ladder:.6g}",
        f"Nsnn{suffix}   nd{suffix}   vdd  inp{suffix}  0    nmos_rvt l=21n nfin={SWITCH_FINS}",
        f"Nsnp{suffix}   nd{suffix}   0    inp{suffix}  vdd  pmos_rvt l=21n nfin={SWITCH_FINS}",
        f"Nsrn{suffix}   tap{suffix}  vdd  inn{suffix}  0    nmos_rvt l=21n nfin={SWITCH_FINS}",
        f"Nsrp{suffix}   tap{suffix}  0    inn{suffix}  vdd  pmos_rvt l=21n nfin={SWITCH_FINS}",
        f"Vclk{suffix}   ck{suffix}   0            {clock}",
        f"Rclk{suffix}   ck{suffix}   clk{suffix}  {CLOCK_SOURCE:g}",
        f"Xcomp{suffix}  inp{suffix} inn{suffix} clk{suffix} vdd q{suffix} qb{suffix} vdd 0 sa_comp"]


def at_rails(vdd, levels):
    """Control expression, true when each vector of levels sits within
    1 - SETTLED of vdd from its rail (True for vdd, False for ground).

    It uses gt, lt and and, because > in a let line is a redirection."""
    high, low = SETTLED * vdd, (1 - SETTLED) * vdd
    return " and ".join(f"({name} gt {high:.6g})" if up else f"({name} lt {low:.6g})"
                        for name, up in levels)


def deck_search(paths, netlist, vdd, centres, span, steps, seed=None, previous=None, modes=None):
    """Bisection on v(inp) - v(inn) at each common mode, one decision a run.

    Every run starts from the precharged operating point with q low, so no
    earlier decision is carried in, unless previous asks for one. A decision is
    read SEARCH_STOP - SEARCH_SHORT early when both latch outputs and q and qb
    already sit at their rails, and otherwise run again to the full stop."""
    stop = SEARCH_STOP + (PREVIOUS_HIGH + SETTLE if previous is not None else 0.0)
    short = stop - (SEARCH_STOP - SEARCH_SHORT)
    lines = [f"comp search seed {seed or 0}"]
    if seed is not None:
        # ngspice keeps the first seed option, and signoff's header holds one
        lines.append(mismatch.seed_line(seed).strip())
    lines += [f".include {paths['header']}", f".include {netlist}", "",
              "Vvdd     vdd     0  {vdd}"]
    lines += fixture("", stop, ladder_source(MODES[0][1], paths["res_scale"]), previous)
    lines += [".ic v(q)=0 v(qb)={vdd}", "", ".control"]

    unsettled = (f"  let unsettled = not (({at_rails(vdd, SETTLED_HIGH)}) or "
                 f"({at_rails(vdd, SETTLED_LOW)}))")
    # sp and sn are sa_comp's own buffer nodes. After a rename there, ngspice logs an
    # error for the missing vector and the log check stops the bench.
    read = ["  let last = length(v(q)) - 1",
            "  let qend = v(q)[last]",
            "  let qbend = v(qb)[last]",
            "  let spend = v(xcomp.sp)[last]",
            "  let snend = v(xcomp.sn)[last]"]
    for mode, ((_, fraction), centre) in enumerate(zip(MODES, centres)):
        if modes is not None and mode not in modes:
            continue
        lines += [f"alter vref dc = {fraction * vdd:.9g}",
                  f"alter rref = {ladder_source(fraction, paths['res_scale']):.6g}",
                  f"set lo = {centre - span:.9g}",
                  f"set hi = {centre + span:.9g}",
                  f"repeat {steps}",
                  "  let mid = ($lo + $hi)/2",
                  "  alter vdiff dc = $&mid",
                  f"  tran {SEARCH_STEP:g} {short:g}"]
        lines += read + [unsettled,
                         "  if unsettled",
                         f"    echo rerun {mode} $&mid",
                         "    destroy all",
                         f"    tran {SEARCH_STEP:g} {stop:g}"]
        lines += ["  " + line for line in read]
        lines += ["  end",
                  f"  echo decision {mode} $&mid $&qend $&qbend $&spend $&snend",
                  "  if qend > qbend",
                  '    set hi = "$&mid"',
                  "  else",
                  '    set lo = "$&mid"',
                  "  end",
                  "  destroy all",
                  "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_timing(paths, vdd, fraction, trip, overdrive):
    """q rising on one comparator and qb rising on a copy, overdrive either way.

    The run ends at TIMING_SHORT when both copies have flipped, which leaves
    every edge that decision_time reads in the table."""
    lines = ["comp decision time", f".include {paths['header']}",
             f".include {paths['netlist']}", "", "Vvdd     vdd     0  {vdd}"]
    ladder = ladder_source(fraction, paths["res_scale"])
    lines += fixture("1", TIMING_STOP, ladder) + fixture("2", TIMING_STOP, ladder)
    lines += [".ic v(q1)=0 v(qb1)={vdd} v(q2)={vdd} v(qb2)=0", "", ".control",
              "set wr_singlescale",
              f"alter vref1 dc = {fraction * vdd:.9g}",
              f"alter vref2 dc = {fraction * vdd:.9g}",
              f"alter vdiff1 dc = {trip + overdrive:.9g}",
              f"alter vdiff2 dc = {trip - overdrive:.9g}",
              f"tran {TIMING_STEP:g} {TIMING_SHORT:g}",
              "let last = length(v(q1)) - 1",
              "let q1end = v(q1)[last]",
              "let qb1end = v(qb1)[last]",
              "let q2end = v(q2)[last]",
              "let qb2end = v(qb2)[last]",
              f"let unsettled = not ({at_rails(vdd, SETTLED_TIMING)})",
              "if unsettled",
              "  echo rerun timing",
              "  destroy all",
              f"  tran {TIMING_STEP:g} {TIMING_STOP:g}",
              "end",
              "wrdata timing.txt v(clk1) v(q1) v(qb1) v(clk2) v(q2) v(qb2)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def search(runner, name, text, vdd, modes=tuple(range(len(MODES)))):
    place = runner.run(name, text)
    return parse_decisions((place / f"{name}.log").read_text(), modes)


def staged_search(runner, paths, name, netlist, vdd, centres, stages, seed=None,
                  previous=None):
    """Decisions of each mode from the first stage that brackets its trip point.

    A stage is (span, steps, suffix). A mode whose decisions all went one way
    left that stage's span, and only that mode runs again in the next stage."""
    found, modes = {}, tuple(range(len(MODES)))
    for span, steps, suffix in stages:
        text = deck_search(paths, netlist, vdd, centres, span, steps, seed, previous, modes)
        decisions = search(runner, name + suffix, text, vdd, modes)
        found.update(decisions)
        modes = tuple(mode for mode in modes if pinned(decisions[mode], vdd))
        if not modes:
            break
    return found


def nominal_trips(runner, paths, vdd):
    stages = ((WINDOW, NOMINAL_WINDOW_STEPS, ""), (RANGE, NOMINAL_STEPS, "_full"),
              (WIDE_RANGE, WIDE_STEPS, "_wide"))
    decisions = staged_search(runner, paths, "nominal", paths["netlist"], vdd, (0.0, 0.0),
                              stages)
    return [-offset_of(decisions[mode], vdd)[0] for mode in range(len(MODES))]


def seed_offsets(runner, paths, vdd, trips, seed):
    stages = ((WINDOW, WINDOW_STEPS, ""), (RANGE, STEPS, "_full"),
              (WIDE_RANGE, WIDE_STEPS, "_wide"))
    decisions = staged_search(runner, paths, f"seed{seed:02d}", paths["mismatch"], vdd, trips,
                              stages, seed)
    return [offset_of(decisions[mode], vdd) for mode in range(len(MODES))]


def history_shifts(runner, paths, vdd, trips, previous):
    """Trip points after a decision at trip + previous, less the nominal trips."""
    stages = ((HISTORY_WINDOW, HISTORY_WINDOW_STEPS, ""), (HISTORY_RANGE, HISTORY_STEPS, "_full"),
              (RANGE, STEPS, "_wide"))
    name = f"history_{'high' if previous > 0 else 'low'}"
    decisions = staged_search(runner, paths, name, paths["netlist"], vdd, trips, stages,
                              previous=previous)
    return [-offset_of(decisions[mode], vdd)[0] - trips[mode] for mode in range(len(MODES))]


def timing(runner, paths, vdd, fraction, trip, overdrive, name):
    place = runner.run(name, deck_timing(paths, vdd, fraction, trip, overdrive))
    table = measure.read_table(place / "timing.txt", 7)
    time = table[:, 0]
    rise = decision_time(time, table[:, 1], table[:, 2], vdd)
    fall = decision_time(time, table[:, 4], table[:, 6], vdd)
    return max(rise, fall)


def comp_params(header, netlist, folder, seeds=SEEDS, nominal=False):
    """Offsets, their spread over the seeds and decision times at one corner.

    offset_pu_v and offset_pd_v are the systematic offsets without mismatch at
    3 vdd/4 and vdd/2 in comp_rn's sense, offset_sigma_v the larger sample
    sigma over the seeds, decision_s and decision_small_s the slower of both
    common modes and both directions at 1 mV and 0.1 mV of overdrive. history_v
    is the largest move of the nominal trip point after a decision 20 mV to
    either side and zcal's 8 ns settle.

    With nominal set, only the systematic offsets and decision_s are found:
    no mismatch seeds, no history and no small overdrive."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    values = measure.read_header(header)
    vdd = values["vdd"]
    paths = {"header": Path(header).resolve(), "netlist": Path(netlist).resolve(),
             "mismatch": folder / "netlist_mismatch.spice", "res_scale": values["res_scale"]}
    try:
        paths["mismatch"].write_text(mismatch.apply(paths["netlist"].read_text()))
    except OSError as error:
        raise MeasureError(f"{netlist}: cannot read netlist ({error.strerror})") from None
    except mismatch.MismatchError as error:
        raise MeasureError(f"{netlist}: {error}") from None
    runner = measure.Runner(folder)

    trips = nominal_trips(runner, paths, vdd)
    if nominal:
        return nominal_params(runner, paths, vdd, trips)
    history = {previous: history_shifts(runner, paths, vdd, trips, previous)
               for previous in PREVIOUS}
    offsets = np.array([seed_offsets(runner, paths, vdd, trips, seed) for seed in seeds])
    widths = offsets[:, :, 1]
    offsets = offsets[:, :, 0]

    result = {"seeds": len(seeds), "resolution_v": float(widths.max())}
    for mode, (name, fraction) in enumerate(MODES):
        mean, sigma, worst = statistics(offsets[:, mode])
        result.update({f"offset_{name}_v": -trips[mode], f"offset_mean_{name}_v": mean,
                       f"offset_sigma_{name}_v": sigma, f"offset_max_{name}_v": worst})
        for overdrive, key in zip(OVERDRIVES, ("decision", "decision_small")):
            seconds = timing(runner, paths, vdd, fraction, trips[mode], overdrive,
                             f"timing_{name}_{overdrive * 1e6:.0f}uv")
            result[f"{key}_{name}_s"] = seconds
        result[f"history_{name}_v"] = max(abs(history[previous][mode]) for previous in PREVIOUS)
    result["cpu_s"] = sum(runner.cpu.values())
    return combine(result)


def nominal_params(runner, paths, vdd, trips):
    """Systematic offsets and the slower decision time at the larger overdrive."""
    result = {"seeds": 0}
    for mode, (name, fraction) in enumerate(MODES):
        result[f"offset_{name}_v"] = -trips[mode]
        result[f"decision_{name}_s"] = timing(runner, paths, vdd, fraction, trips[mode],
                                              OVERDRIVES[0],
                                              f"timing_{name}_{OVERDRIVES[0] * 1e6:.0f}uv")
    result["decision_s"] = max(result[f"decision_{name}_s"] for name, _ in MODES)
    result["cpu_s"] = sum(runner.cpu.values())
    return result


def combine(result):
    """The worse common mode of each figure: largest sigma, magnitude and time,
    and the mean of larger magnitude with its sign."""
    names = [name for name, _ in MODES]
    worst = dict(result)
    for key in ("offset_sigma_v", "offset_max_v", "decision_s", "decision_small_s", "history_v"):
        stem, unit = key.rsplit("_", 1)
        worst[key] = max(result[f"{stem}_{name}_{unit}"] for name in names)
    worst["offset_mean_v"] = max((result[f"offset_mean_{name}_v"] for name in names), key=abs)
    return worst


def figures(result):
    """Printed figures, offsets in mV and times in ps."""
    out = {"offset_sigma_mv": result["offset_sigma_v"] * 1e3,
           "offset_max_mv": result["offset_max_v"] * 1e3,
           "offset_mean_mv": result["offset_mean_v"] * 1e3,
           "seeds": result["seeds"],
           "decision_ps": result["decision_s"] * 1e12,
           "decision_small_ps": result["decision_small_s"] * 1e12,
           "history_mv": result["history_v"] * 1e3}
    for name, _ in MODES:
        out[f"offset_nominal_{name}_mv"] = result[f"offset_{name}_v"] * 1e3
        out[f"offset_mean_{name}_mv"] = result[f"offset_mean_{name}_v"] * 1e3
        out[f"offset_sigma_{name}_mv"] = result[f"offset_sigma_{name}_v"] * 1e3
        out[f"offset_max_{name}_mv"] = result[f"offset_max_{name}_v"] * 1e3
        out[f"decision_{name}_ps"] = result[f"decision_{name}_s"] * 1e12
        out[f"decision_small_{name}_ps"] = result[f"decision_small_{name}_s"] * 1e12
        out[f"history_{name}_mv"] = result[f"history_{name}_v"] * 1e3
    out["resolution_mv"] = result["resolution_v"] * 1e3
    out["cpu_s"] = result["cpu_s"]
    return out


def prepare(name, folder):
    """Header and leaf netlist of one corner, as signoff would hand them over."""
    return measure.prepare(name, folder, CELLS)


def main(argv):
    try:
        if len(argv) == 3 and argv[0] == "--corner":
            header, netlist = prepare(argv[1], argv[2])
            result = comp_params(header, netlist, argv[2])
        elif not argv:
            names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
            missing = [name for name in names if not os.environ.get(name)]
            if missing:
                raise SystemExit(f"comp: not run by signoff, {', '.join(missing)} unset")
            result = comp_params(*(os.environ[name] for name in names))
        else:
            raise SystemExit(__doc__)
    except MeasureError as error:
        raise SystemExit(f"comp: {error}")
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
