#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# release.py : group release order and spread at the pad
# ---------------------------------------------------------------------------
"""usage: release.py [--codes C0,C1,C2,C3]
       release.py --corner CORNER FOLDER [--codes C0,C1,C2,C3] [--all-at-once]

Run by signoff, the corner comes from SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR. With --corner the script writes the header and the leaf cells
into FOLDER itself and then does the same. --codes replaces the release
codes of groups 0 to 3 for a sweep. --all-at-once runs every group on one
PRBS7 stream instead and reads each group's crossing at its main leg gate;
no row judges it, so it runs only with --corner."""
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path.insert(0, str(BENCH))

import corner   # noqa: E402
import measure  # noqa: E402
import prbs     # noqa: E402
from measure import MeasureError  # noqa: E402

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
RELEASE_CODES = (0, 1, 2, 3)      # groups 0 to 3, rel1 rel0
GROUPS        = 4
TAPS          = (("main", 0), ("post", 8))    # tap and the FFE code it runs at
DIRECTIONS    = ("rise", "fall")
PADS          = ("padp", "padn")  # pad n moves opposite to pad p
DATA_PORTS    = ("dm", "dmb", "dp", "dpb")    # driver.sp's first ports
PORTS         = {"mainp": "dm", "postp": "dpb", "mainn": "dmb", "postn": "dp"}
DRIVER_SP     = ROOT / "spice" / "driver.sp"

DATA_EDGE     = 15e-12            # bench source, 0 to 100 %
DATA_SOURCE   = 100.0             # ohm
START         = 250e-12           # first step, after both pads settle from rest
HOLD          = 180e-12           # each state
TRAN_STEP     = 1e-12
SETTLE_GUARD  = 5e-12             # level taken this long before the next step
SETTLE_WINDOW = 20e-12
SETTLE_DRIFT  = 0.5e-3            # V allowed across that window
LEAST_STEP    = 0.01              # V, a group step smaller than this did not switch

PRBS_BITS     = 128               # every group at once: one PRBS7 period and its first bit
UI            = measure.UI
PRBS_TAIL     = 150e-12           # after the last bit, for the last crossings
LEAD_IN       = 8                 # bits ahead of a later run's first measured transition

# The period runs in two parts. A single 8.4 ns run stopped with "timestep
# too small" at a breakpoint past 8.1 ns at every try, on the old loads too.
PRBS_PARTS    = ((0, 64), (64 - LEAD_IN, 128))


# ---------------------------------------------------------------------------
# Delays, gaps and picks
# ---------------------------------------------------------------------------

def schedule():
    """Step times: group g rises at entry 2g and falls back at entry 2g + 1."""
    return [START + k * HOLD for k in range(2 * GROUPS)]


def step_delays(time, wave, starts, pad=PADS[0]):
    """Delay from each source step to the 50 % crossing of the pad step it causes.

    Entry 2g is group g's rising data step and 2g + 1 its falling one. Pad p
    follows the data and pad n its complement, and the delays are keyed by
    the pad's own direction. Each step's levels are taken just before it and
    just before the next one."""
    if pad not in PADS:
        raise MeasureError(f"release: no pad named {pad}")
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if len(time) < 2 or len(time) != len(wave) or not np.isfinite(wave).all():
        raise MeasureError(f"release: {pad} wave is empty, ragged or not finite")
    ends = list(starts[1:]) + [starts[-1] + HOLD]
    delays = {"rise": [], "fall": []}
    for at in list(starts) + [ends[-1]]:
        level = measure.value_at(time, wave, at - SETTLE_GUARD)
        drift = abs(level - measure.value_at(time, wave, at - SETTLE_GUARD - SETTLE_WINDOW))
        if drift > SETTLE_DRIFT:
            raise MeasureError(f"release: {pad} moves {drift * 1e3:.2f} mV in the "
                               f"{SETTLE_WINDOW * 1e12:.0f} ps before {at:.4g} s")
    for index, (start, end) in enumerate(zip(starts, ends)):
        before = measure.value_at(time, wave, start - SETTLE_GUARD)
        after = measure.value_at(time, wave, end - SETTLE_GUARD)
        rising = (index % 2 == 0) == (pad == PADS[0])
        if (after - before if rising else before - after) < LEAST_STEP:
            raise MeasureError(f"release: {pad} does not {'rise' if rising else 'fall'} "
                               f"after the step at {start:.4g} s")
        cross = measure.crossing(time, wave, (before + after) / 2, rising, start)
        if cross > end:
            raise MeasureError(f"release: {pad} crossing at {cross:.4g} s lies past the next step")
        delays["rise" if rising else "fall"].append(cross - (start + DATA_EDGE / 2))
    return {direction: np.array(values) for direction, values in delays.items()}


def gaps(delays):
    """Successive gaps in the fixed order 0, 1, 2, 3 and the spread, last minus first."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (GROUPS,) or not np.isfinite(delays).all():
        raise MeasureError(f"release: need {GROUPS} finite group delays")
    return np.diff(delays), delays[-1] - delays[0]


def worst_spread(spreads, low, high):
    """The spread with the least margin inside low to high (most negative when outside)."""
    spreads = np.asarray(spreads, dtype=float)
    if not len(spreads) or not np.isfinite(spreads).all():
        raise MeasureError("release: no finite spread")
    margin = np.minimum(spreads - low, high - spreads)
    return float(spreads[int(np.argmin(margin))])


def spread_limits():
    with open(ROOT / "signoff" / "gert.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    for row in rows:
        if row["name"] == "release_spread":
            return row["min"], row["max"]
    raise MeasureError("gert.limits.toml: no release_spread row")


def opposite(direction):
    return DIRECTIONS[1 - DIRECTIONS.index(direction)]


def offset_move(results):
    """Largest change of the pad p to pad n delay offset from group 0 to
    group 3 over taps and data steps, in ps. Each group's release then moves
    the pads' common mode by that much."""
    moves = []
    for tap, _ in TAPS:
        for direction in DIRECTIONS:
            offset = (results[(PADS[0], tap, direction)]
                      - results[(PADS[1], tap, opposite(direction))]) * 1e12
            moves.append(offset[-1] - offset[0])
    return max(abs(move) for move in moves)


def figures(results):
    """Printed figures from delays keyed by (pad, tap, direction), each pad
    judged single-ended and the headline figures the worst of both pads."""
    low, high = spread_limits()
    spreads, gap_list, per_pad = [], [], []
    for pad in PADS:
        pad_spreads, pad_gaps = [], []
        for tap, _ in TAPS:
            for direction in DIRECTIONS:
                steps, spread = gaps(results[(pad, tap, direction)] * 1e12)
                pad_spreads.append(spread)
                pad_gaps += list(steps)
        per_pad += [(f"spread_{pad}_ps", worst_spread(pad_spreads, low, high)),
                    (f"min_gap_{pad}_ps", min(pad_gaps))]
        spreads += pad_spreads
        gap_list += pad_gaps
    out = [("spread_ps", worst_spread(spreads, low, high)),
           ("min_gap_ps", min(gap_list))]
    out += per_pad
    out += [("gap_ps", gap) for gap in gap_list]
    out.append(("offset_move_ps", offset_move(results)))
    for pad in PADS:
        for tap, _ in TAPS:
            for direction in DIRECTIONS:
                delays = results[(pad, tap, direction)]
                _, spread = gaps(delays * 1e12)
                out.append((f"spread_{pad}_{tap}_{direction}_ps", spread))
                for group, delay in enumerate(delays):
                    out.append((f"delay_{pad}_{tap}_{direction}_g{group}_ps", delay * 1e12))
    return out


# ---------------------------------------------------------------------------
# Every group at once
# ---------------------------------------------------------------------------

def prbs_bits():
    return prbs.prbs7(PRBS_BITS)


def transitions(bits):
    """Source transition times and whether each one rises, bit k starting at
    START + k UI."""
    bits = np.asarray(bits, dtype=int)
    index = np.flatnonzero(np.diff(bits)) + 1
    return START + index * UI, bits[index] == 1


def gate_crossings(time, wave, half):
    """Every crossing of half, its time and whether it rises."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if len(time) < 2 or len(time) != len(wave) or not np.isfinite(wave).all():
        raise MeasureError("release: gate wave is empty, ragged or not finite")
    above = wave > half
    found = np.flatnonzero(above[1:] != above[:-1])
    at = time[found] + (half - wave[found]) * (time[found + 1] - time[found]) \
        / (wave[found + 1] - wave[found])
    return at, above[found + 1]


def gate_delays(time, wave, half, times, rising, inverted, name):
    """Delay from each source transition to the gate's crossing that answers it.

    The crossings after START are matched to the transitions in order, so a
    gate that misses or adds one fails. inverted is True when the gate falls
    on rising data."""
    at, up = gate_crossings(time, wave, half)
    keep = at > START
    at, up = at[keep], up[keep]
    if len(at) != len(times):
        raise MeasureError(f"release: {name} crosses {len(at)} times for "
                           f"{len(times)} data transitions")
    if np.any(up != (np.asarray(rising) != inverted)):
        raise MeasureError(f"release: {name} crosses the wrong way")
    delays = at - (np.asarray(times) + DATA_EDGE / 2)
    if np.any(delays <= 0):
        raise MeasureError(f"release: {name} crosses ahead of its data")
    return delays


def at_once_figures(delays, rising):
    """Figures from gate delays keyed by (pad, group) over the transitions.

    A pad rises with its side's gates falling, so pad p rises on rising data
    and pad n on falling data."""
    low, high = spread_limits()
    rising = np.asarray(rising, dtype=bool)
    out, spreads, gap_list, detail = [], [], [], []
    for pad in PADS:
        table = np.array([delays[(pad, group)] for group in range(GROUPS)]) * 1e12
        if table.ndim != 2 or not table.shape[1] or not np.isfinite(table).all():
            raise MeasureError(f"release: no finite gate delays on {pad}")
        steps = np.diff(table, axis=0)
        spread = table[-1] - table[0]
        pad_rises = rising if pad == PADS[0] else ~rising
        for direction, chosen in (("rise", pad_rises), ("fall", ~pad_rises)):
            if not chosen.any():
                raise MeasureError(f"release: {pad} never moves to {direction}")
            detail += [(f"all_spread_{pad}_{direction}_min_ps", spread[chosen].min()),
                       (f"all_spread_{pad}_{direction}_max_ps", spread[chosen].max())]
            detail += [(f"all_delay_{pad}_{direction}_g{group}_ps", table[group, chosen].mean())
                       for group in range(GROUPS)]
        out += [(f"all_spread_{pad}_ps", worst_spread(spread, low, high)),
                (f"all_min_gap_{pad}_ps", steps.min())]
        spreads += list(spread)
        gap_list += list(steps.ravel())
    return ([("all_spread_ps", worst_spread(spreads, low, high)),
             ("all_min_gap_ps", min(gap_list)),
             ("all_transitions", len(rising))] + out + detail)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def steps(moving, rising_first):
    """PWL of a source that steps at every entry of the moving group, or holds."""
    low, high = ("0", "{vdd}") if rising_first else ("{vdd}", "0")
    points, level = [(0.0, low)], low
    for index, start in enumerate(schedule()):
        if index // 2 == moving:
            after = high if index % 2 == 0 else low
            points += [(start, level), (start + DATA_EDGE, after)]
            level = after
    return measure.pwl(points)


def prbs_source(bits, follows):
    """PWL of a source that carries the bits, or their complement."""
    levels = [("{vdd}" if bit == follows else "0") for bit in bits]
    points = [(0.0, levels[0])]
    for index in range(1, len(bits)):
        if levels[index] != levels[index - 1]:
            start = START + index * UI
            points += [(start, levels[index - 1]), (start + DATA_EDGE, levels[index])]
    return measure.pwl(points)


def group_net(port, group):
    return f"{port}_g{group}"


def driver_by_group(path=DRIVER_SP):
    """driver.sp's subcircuit as driver_groups, with the eight data pins of
    each drv_side instance on nets of their own group. A pin's new net is
    named after the port that driver.sp gives it (dm on group 2's main pin
    becomes dm_g2), so every other net and any slip in it stay as wired."""
    try:
        cards = measure.cards(path)
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    heads = [index for index, words in enumerate(cards)
             if words[0].lower() == ".subckt" and words[1].lower() == "driver"]
    if len(heads) != 1:
        raise MeasureError(f"{path}: {len(heads)} .subckt driver cards, expected 1")
    first = heads[0]
    ports = cards[first][2:]
    if tuple(port.lower() for port in ports[:4]) != DATA_PORTS:
        raise MeasureError(f"{path}: driver does not start with the ports {' '.join(DATA_PORTS)}")
    body, sides = [], 0
    for words in cards[first + 1:]:
        if words[0].lower() == ".ends":
            break
        if words[0].lower().startswith("x") and words[-1].lower() == "drv_side":
            data = []
            for pin, net in enumerate(words[1:1 + 2 * GROUPS]):
                if net.lower() not in DATA_PORTS:
                    raise MeasureError(f"{path}: {words[0]} takes {net} on data pin {pin}, "
                                       "not a data port")
                data.append(group_net(net.lower(), pin % GROUPS))
            words = [words[0]] + data + words[1 + 2 * GROUPS:]
            sides += 1
        body.append(" ".join(words))
    else:
        raise MeasureError(f"{path}: .subckt driver has no .ends")
    if sides != 2:
        raise MeasureError(f"{path}: driver holds {sides} drv_side instances, expected 2")
    split = [group_net(port, group) for port in DATA_PORTS for group in range(GROUPS)]
    return [f".subckt driver_groups {' '.join(split + ports[4:])}"] + body + [".ends driver_groups"]


def driver_instance(ffe_code, codes):
    """measure.driver_instance on driver_groups, each data port split by group."""
    lines = measure.driver_instance(measure.ffe_nets(ffe_code), measure.release_nets(codes))
    split = " ".join(group_net(port, group) for port in DATA_PORTS for group in range(GROUPS))
    first = lines[0].split()
    if tuple(first[:5]) != ("Xdrv",) + DATA_PORTS or not lines[-1].endswith(" driver"):
        raise MeasureError("measure.driver_instance no longer starts with the data ports")
    return ([" ".join(["Xdrv", split] + first[5:])] + lines[1:-1]
            + [lines[-1][:-len("driver")] + "driver_groups"])


def body(title, paths, sources, ffe_code, codes, pcode, ncode):
    """The driver at FFE code ffe_code with its data sources, pads and load.

    sources maps each input (main or post, side, group) to its source text."""
    lines = measure.head(title, paths)
    lines += [f".include {ROOT}/spice/drv_side.sp",
              "",
              "* ---- driver ------------------------------------------------------",
              "* driver.sp's wiring with each group's data on its own nets, so that",
              "* one group steps while the others hold.",
              *driver_by_group(),
              "",
              "* ---- source buffers",
              "* Two inverters of about the qmux output strength give the data real",
              "* edges and a real source impedance.",
              ".subckt databuf a y vdd vss",
              "Nn1      m a vss vss  nmos_rvt l=21n nfin=2",
              "Np1      m a vdd vdd  pmos_rvt l=21n nfin=2",
              "Nn2      y m vss vss  nmos_rvt l=21n nfin=4",
              "Np2      y m vdd vdd  pmos_rvt l=21n nfin=4",
              ".ends databuf",
              "",
              "Vvddd    vddd 0 {vdd}"]
    for side in ("p", "n"):
        for group in range(GROUPS):
            for input_tap in ("main", "post"):
                node = f"{input_tap}{side}{group}"
                net = group_net(PORTS[f"{input_tap}{side}"], group)
                lines += [f"V{node} src{node} 0 {sources[node]}",
                          f"R{node} src{node} buf{node} {DATA_SOURCE:g}",
                          f"Xb{node} buf{node} {net} vddd 0 databuf"]

    # ---- codes and driver
    lines += measure.fixed_code("pcodeb", pcode, True) + measure.fixed_code("ncode", ncode, False)
    lines += driver_instance(ffe_code, codes)
    return lines + ["Xpadp padp 0 pad",
                    "Xpadn padn 0 pad",
                    "Rload padp padn 100",
                    "",
                    "* A 1 Gohm shunt holds the release-load nodes whose switches are off.",
                    ".option rshunt=1e9",
                    measure.FROM_REST]


def deck(paths, tap, ffe_code, codes, pcode, ncode):
    """Both sides at FFE code ffe_code, each group stepping alone on one tap."""
    # Side p follows the step, side n its complement. Post legs on pad p
    # take dpb, so a rising post input on side p raises the pad.
    sources = {}
    for side, follows in (("p", True), ("n", False)):
        for group in range(GROUPS):
            for input_tap in ("main", "post"):
                if input_tap == tap:
                    source = steps(group, follows)
                else:
                    # held inputs: main high and post low on side p (dm high, dp high)
                    source = "{vdd}" if (input_tap == "main") == follows else "0"
                sources[f"{input_tap}{side}{group}"] = source
    stop = schedule()[-1] + HOLD
    lines = body(f"release {tap} tap", paths, sources, ffe_code, codes, pcode, ncode)
    lines += [".control", "set wr_singlescale",
              f"tran {TRAN_STEP:.1e} {stop:.4e} 0 {TRAN_STEP:.1e} uic",
              "wrdata pad.txt v(padp) v(padn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_node(side, group):
    return f"xdrv.xside{side}.g{group}main_gate"


def deck_at_once(paths, codes, pcode, ncode, bits):
    """Every group's main input on one PRBS7 stream at FFE code 0."""
    sources = {}
    for side, follows in (("p", True), ("n", False)):
        for group in range(GROUPS):
            sources[f"main{side}{group}"] = prbs_source(bits, follows)
            sources[f"post{side}{group}"] = "0" if follows else "{vdd}"
    stop = START + len(bits) * UI + PRBS_TAIL
    gates = " ".join(f"v({gate_node(side, group)})" for side in "pn" for group in range(GROUPS))
    lines = body("release, every group at once", paths, sources, 0, codes, pcode, ncode)
    lines += [".control", "set wr_singlescale",
              f"tran {TRAN_STEP:.1e} {stop:.4e} 0 {TRAN_STEP:.1e} uic",
              f"wrdata gates.txt {gates}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def measure_tap(runner, paths, tap, ffe_code, codes, pcode, ncode):
    """Group delays of each pad, keyed by pad and the pad's own direction."""
    place = runner.run(f"release_{tap}", deck(paths, tap, ffe_code, codes, pcode, ncode))
    table = measure.read_table(place / "pad.txt", 1 + len(PADS))
    return {pad: step_delays(table[:, 0], table[:, 1 + index], schedule(), pad)
            for index, pad in enumerate(PADS)}


def measure_at_once(runner, paths, codes, pcode, ncode, vdd):
    """Main gate delays of every group, keyed by (pad, group), over every
    transition of the PRBS7 period, and whether the data rises at each."""
    bits = prbs_bits()
    delays = {(pad, group): [] for pad in PADS for group in range(GROUPS)}
    rising_all, measured = [], 1
    for part, (first, stop) in enumerate(PRBS_PARTS):
        if first > max(measured - LEAD_IN, 0) or stop <= measured:
            raise MeasureError(f"release: PRBS part {first} to {stop} lacks its lead-in or leaves a gap")
        piece = bits[first:stop]
        times, rising = transitions(piece)
        name = f"release_at_once{part}"
        place = runner.run(name, deck_at_once(paths, codes, pcode, ncode, piece))
        table = measure.read_table(place / "gates.txt", 1 + len(PADS) * GROUPS)
        if table[-1, 0] < times[-1] + PRBS_TAIL / 2:
            raise MeasureError(f"release: {place}/gates.txt stops at {table[-1, 0]:.4g} s")
        # transitions of the lead-in were measured in the part before
        keep = first + np.flatnonzero(np.diff(piece)) + 1 >= measured
        for index, (pad, side) in enumerate(zip(PADS, "pn")):
            for group in range(GROUPS):
                # side p's gates fall on rising data, side n's rise
                found = gate_delays(table[:, 0], table[:, 1 + index * GROUPS + group], vdd / 2,
                                    times, rising, side == "p", f"{name} {gate_node(side, group)}")
                delays[(pad, group)].append(found[keep])
        rising_all.append(rising[keep])
        measured = stop
    if measured != len(bits):
        raise MeasureError(f"release: PRBS parts end at bit {measured} of {len(bits)}")
    return ({key: np.concatenate(value) for key, value in delays.items()},
            np.concatenate(rising_all))


def release(header, netlist, folder, codes, at_once=False):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = measure.read_header(header)
    paths = {"header": Path(header).resolve(), "netlist": Path(netlist).resolve()}
    if not paths["netlist"].is_file():
        raise MeasureError(f"{netlist}: no such netlist")
    runner = measure.Runner(folder)

    balance = measure.measure_replica(runner, paths, params["vdd"])
    pcode, ncode = balance["rep_pd_pcode"], balance["rep_ncode"]
    out = [(f"release_code_g{group}", code) for group, code in enumerate(codes)]
    out += [("pcode", pcode), ("ncode", ncode)]
    if at_once:
        delays, rising = measure_at_once(runner, paths, codes, pcode, ncode, params["vdd"])
        out += at_once_figures(delays, rising)
    else:
        results = {}
        for tap, ffe_code in TAPS:
            delays = measure_tap(runner, paths, tap, ffe_code, codes, pcode, ncode)
            for pad in PADS:
                for direction in DIRECTIONS:
                    results[(pad, tap, direction)] = delays[pad][direction]
        out += figures(results)
    out.append(("cpu_s", sum(runner.cpu.values())))
    return out


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

def cells():
    with open(ROOT / "signoff" / "gert.toml", "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    for bench in benches:
        if bench["name"] == "release":
            return bench["cell"]
    raise MeasureError("gert.toml: no release bench")


def prepare(name, folder):
    """Header and leaf cells of one corner, as signoff hands them over."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "netlist.spice"
    header.write_text(corner.header(name))
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells()))
    return header, netlist


def parse_codes(text):
    try:
        codes = tuple(int(part) for part in text.split(","))
    except ValueError:
        codes = ()
    if len(codes) != GROUPS or not all(0 <= code <= 3 for code in codes):
        raise SystemExit(f"release: --codes needs {GROUPS} codes 0 to 3, not {text}")
    return codes


def options(argv):
    """Release codes, the every-group-at-once flag and the remaining words."""
    codes, at_once, rest = RELEASE_CODES, False, []
    words = iter(argv)
    for word in words:
        if word == "--codes":
            codes = parse_codes(next(words, ""))
        elif word == "--all-at-once":
            at_once = True
        else:
            rest.append(word)
    return codes, at_once, rest


def main(argv):
    codes, at_once, argv = options(argv)
    try:
        if len(argv) == 3 and argv[0] == "--corner":
            header, netlist = prepare(argv[1], argv[2])
            out = release(header, netlist, argv[2], codes, at_once)
        elif not argv and not at_once:
            names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
            missing = [name for name in names if not os.environ.get(name)]
            if missing:
                raise SystemExit(f"release: not run by signoff, {', '.join(missing)} unset\n"
                                 + __doc__)
            out = release(*(os.environ[name] for name in names), codes)
        else:
            raise SystemExit(__doc__)
    except MeasureError as error:
        raise SystemExit(f"release: {error}")
    for name, value in out:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
