#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# supply.py : vddd current shapes of the driver and ibal
# ---------------------------------------------------------------------------
"""usage: supply.py HEADER NETLIST FOLDER [--params FILE]
       supply.py --corner CORNER FOLDER [--params FILE]
       supply.py --shares                  (run by signoff)
       supply.py --shares --corner CORNER FOLDER

Writes FOLDER/supply.txt, the tank and current entries of the model's
parameter file. With --params, a measure.py parameter file, it also writes
the two together as FOLDER/params.txt and prints the model's vddd bounce at
every FFE code with model/ibal_table.txt and with ibal off. --shares runs the
balance-unit segments alone and prints the share of each pattern's unit
charge that falls in its own bit."""
import os
import sys
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path.insert(0, str(BENCH))

import measure  # noqa: E402
from measure import (DATA_EDGE, DATA_SOURCE, FFE_CODES, FROM_REST, UI,  # noqa: E402
                     MeasureError, cards, driver_instance, fixed_code, head, pwl, read_table,
                     release_nets, subckt_ports)

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
PACKAGE_L     = 0.3e-9               # H, vddd package
PACKAGE_R     = 0.5                  # ohm
DECAP         = 10e-12               # F before cap_scale

SUPPLY_START  = 200e-12              # first bit of the supply-current runs
SUPPLY_STEP   = 2e-12                # largest time step of those runs
SUPPLY_SETTLE = 2                    # bits after each code change, not measured
SUPPLY_LEAD   = UI / 2               # source edge to the start of its bit's window
TRANSITIONS   = (0, 1, 0, 1, 1, 1, 0, 0)   # after two steady bits, every history
                                           # of three transitions once
PATTERNS      = ("00", "01", "10", "11")   # (transition now, transition one bit before)
HISTORIES     = ("000", "001", "010", "011", "100", "101", "110", "111")   # and two before
UNIT_PAIRS    = ((0, 3), (1, 2))     # patterns on together in an ibal segment
IBAL_UNIT     = 7                    # code of the patterns on in an ibal segment
SHAPE         = 32                   # current samples a bit, the model's grid
SUPPLY_FFE    = (0, 2, 4, 6, 8)      # FFE codes of the driver supply run, the odd
                                     # codes interpolated to save 50 s of CPU
UNIT_FFE      = 8                    # FFE code of the segments with balance units on
UNIT_LEAST    = 0.1e-3               # A over the two bits; a code-7 unit set draws 2 mA


# ---------------------------------------------------------------------------
# Current shapes
# ---------------------------------------------------------------------------

def pattern_of(bits, n):
    """Pattern index 2 tn + tp of bit n, tn its own transition, tp the one before."""
    return history_of(bits, n, 2)


def history_of(bits, n, depth=3):
    """Index of the last depth transitions up to bit n, bit n's own the most significant."""
    if n < depth or n >= len(bits):
        raise MeasureError(f"history: bit {n} has no {depth} bits before it")
    index = 0
    for back in range(depth):
        index = 2 * index + int(bits[n - back] != bits[n - back - 1])
    return index


def supply_bits(segments):
    """Bits of a supply-current run and the (segment, bit) pairs it measures.

    Each segment holds one code. Its first SUPPLY_SETTLE bits hold the data
    steady across the change, and the measured bits then make the
    transitions of TRANSITIONS, so each sees its own history of three."""
    level, bits, measured = 0, [], []
    for segment in range(segments):
        bits += [level] * SUPPLY_SETTLE
        for change in TRANSITIONS:
            level ^= change
            measured.append((segment, len(bits)))
            bits.append(level)
    return bits, measured


def padded(bits):
    """bits behind three copies of the first, as the sources hold it before the run."""
    return [bits[0]] * 3 + list(bits)


def window(time, wave, start, width=UI, points=257):
    """The wave on a uniform grid over [start, start + width] and that grid."""
    if start < time[0] or start + width > time[-1]:
        raise MeasureError(f"window {start:.4g} to {start + width:.4g} s lies outside the run")
    grid = np.linspace(start, start + width, points)
    return grid, np.interp(grid, time, wave)


def history_shapes(time, current, bits, measured, first_window, segments):
    """Mean current of each history of three transitions in each segment on
    SHAPE equal parts of its bit window, (segments, HISTORIES, SHAPE) in A."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if not np.isfinite(current).all():
        raise MeasureError("supply: current holds nan or inf")
    waves = [[[] for _ in HISTORIES] for _ in range(segments)]
    for segment, n in measured:
        _, values = window(time, current, first_window + n * UI, points=8 * SHAPE + 1)
        waves[segment][history_of(padded(bits), n + 3)].append(part_means(values))
    for segment in range(segments):
        for history, name in enumerate(HISTORIES):
            if not waves[segment][history]:
                raise MeasureError(f"supply: segment {segment} has no bit of history {name}")
    return np.array([[np.mean(waves[segment][history], axis=0)
                      for history in range(len(HISTORIES))] for segment in range(segments)])


def part_means(values):
    """Trapezoid means of a window sampled at 8 SHAPE + 1 points over SHAPE parts."""
    samples = np.asarray(values).reshape(-1)
    trapezoids = (samples[:-1] + samples[1:]) / 2
    return trapezoids.reshape(SHAPE, -1).mean(axis=1)


def unit_shares(time, current, bits, measured, first_window, base, segments):
    """Own-bit and next-bit current of each pattern's balance units at IBAL_UNIT.

    segments maps a segment to the patterns on at IBAL_UNIT in it, and base
    is the segment of the same bits with ibal off. A bit draws above the same
    bit of base own_p when it is of pattern p and next_p when the bit before
    it was, for every pattern p on, which least squares over the segment's
    bits solves for. Returns own and next as (patterns, SHAPE) in A."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if not np.isfinite(current).all():
        raise MeasureError("supply: current holds nan or inf")
    rows = {}
    for segment, n in measured:
        _, values = window(time, current, first_window + n * UI, points=8 * SHAPE + 1)
        rows.setdefault(segment, []).append((pattern_of(padded(bits), n + 3),
                                             pattern_of(padded(bits), n + 2), part_means(values)))
    missing = sorted(set([base, *segments]) - set(rows))
    if missing:
        raise MeasureError(f"supply: no measured bit in segment {', '.join(map(str, missing))}")
    if sorted(p for patterns in segments.values() for p in patterns) != list(range(len(PATTERNS))):
        raise MeasureError(f"supply: ibal segments {segments} do not hold every pattern once")
    reference = np.array([values for _, _, values in rows[base]])
    own, following = np.zeros((len(PATTERNS), SHAPE)), np.zeros((len(PATTERNS), SHAPE))
    for segment, patterns in segments.items():
        if len(rows[segment]) != len(reference):
            raise MeasureError(f"supply: ibal segment {segment} has {len(rows[segment])} bits "
                               f"against {len(reference)} with ibal off")
        design = np.array([[now == p for p in patterns] + [before == p for p in patterns]
                           for now, before, _ in rows[segment]], dtype=float)
        if np.linalg.matrix_rank(design) < 2 * len(patterns):
            raise MeasureError(f"supply: patterns {patterns} cannot be split into own and "
                               "next bit")
        extra = np.array([values for _, _, values in rows[segment]]) - reference
        shares = np.linalg.lstsq(design, extra, rcond=None)[0]
        for index, pattern in enumerate(patterns):
            own[pattern], following[pattern] = shares[index], shares[len(patterns) + index]
    return own, following


def own_shares(own, following):
    """Share of each pattern's balance-unit charge that falls in its own bit,
    own / (own + next), from unit_shares. A pattern whose units draw less than
    UNIT_LEAST over the two bits, or a share outside 0 to 1, raises."""
    own, following = np.asarray(own, dtype=float), np.asarray(following, dtype=float)
    if own.shape != following.shape or own.shape[:1] != (len(PATTERNS),) or own.ndim != 2 \
            or own.shape[1] == 0:
        raise MeasureError(f"share: own {own.shape} and next {following.shape} are not "
                           f"{len(PATTERNS)} shapes each")
    if not (np.isfinite(own).all() and np.isfinite(following).all()):
        raise MeasureError("share: a unit current holds nan or inf")
    charge_own, charge_next = own.mean(axis=1) * UI, following.mean(axis=1) * UI
    found = []
    for pattern, first, second in zip(PATTERNS, charge_own, charge_next):
        if first + second < UNIT_LEAST * UI:
            raise MeasureError(f"share: pattern {pattern}'s units draw "
                               f"{(first + second) * 1e15:.2f} fC over their two bits, "
                               "which is no current")
        share = first / (first + second)
        if not 0.0 <= share <= 1.0:
            raise MeasureError(f"share: pattern {pattern}'s own-bit share {share:.3f} lies "
                               f"outside 0 to 1 ({first * 1e15:.2f} fC own, "
                               f"{second * 1e15:.2f} fC next)")
        found.append(share)
    return np.array(found)


def fill_codes(codes, values, count):
    """Rows for codes 0 .. count - 1 from rows measured at codes, each missing
    code from the quadratic through the three nearest measured codes."""
    codes, values = list(codes), np.asarray(values, dtype=float)
    if len(codes) != len(values) or len(codes) < 3 or sorted(set(codes)) != codes:
        raise MeasureError(f"fill: need three or more rising codes with a row each, got {codes}")
    if codes[0] != 0 or codes[-1] != count - 1:
        raise MeasureError(f"fill: codes {codes} do not span 0 to {count - 1}")
    rows = []
    for code in range(count):
        if code in codes:
            rows.append(values[codes.index(code)])
            continue
        nearest_three = sorted(sorted(range(len(codes)), key=lambda i: abs(codes[i] - code))[:3])
        x = np.array([codes[i] for i in nearest_three], dtype=float)
        y = values[nearest_three]
        weights = [np.prod([(code - x[j]) / (x[i] - x[j]) for j in range(3) if j != i])
                   for i in range(3)]
        rows.append(sum(weight * row for weight, row in zip(weights, y)))
    return np.array(rows)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# The supply runs take their data from qmux's own output stage, because the
# pre-driver charge and the balance units follow the data edge.
MUXBUF = ["* Two inverters of qmux's output stage.",
          ".subckt muxbuf a y vdd vss",
          "Nn1 m a vss vss nmos_rvt l=21n nfin=3",
          "Np1 m a vdd vdd pmos_rvt l=21n nfin=4",
          "Nn2 y m vss vss nmos_rvt l=21n nfin=9",
          "Np2 y m vdd vdd pmos_rvt l=21n nfin=13",
          ".ends muxbuf",
          ""]



BALANCER_DATA = ("dm", "dmb", "dp", "dpb", "dn2")     # ibal's data ports and the mux outputs


def balancer_instances(netlist, gert_tx=ROOT / "spice" / "gert_tx.sp"):
    """gert_tx's ibal instance on the netlist's own port list. Its data ports
    must take the mux outputs of the same names, which the supply deck
    drives, and every other port takes the net of its own name."""
    ports = subckt_ports(netlist, "ibal")
    if ports[:len(BALANCER_DATA)] != list(BALANCER_DATA):
        raise MeasureError(f"{netlist}: ibal's first ports are {ports[:len(BALANCER_DATA)]}, "
                           f"not {' '.join(BALANCER_DATA)}")
    found = [words for words in cards(gert_tx) if words[0].lower().startswith("x")
             and [word for word in words if "=" not in word][-1].lower() == "ibal"]
    if len(found) != 1:
        raise MeasureError(f"{gert_tx}: {len(found)} ibal instances, not one")
    data = found[0][1:1 + len(BALANCER_DATA)]
    if data != list(BALANCER_DATA):
        raise MeasureError(f"{gert_tx}: ibal's data ports take {' '.join(data)}, not the mux "
                           f"outputs {' '.join(BALANCER_DATA)}")
    return [" ".join(["Xibal"] + data + ports[len(BALANCER_DATA):] + ["ibal"])]


def data_wave(bits, delay=0.0, invert=False):
    """PWL of a bit stream from SUPPLY_START, one bit a UI, delay later."""
    def level(bit):
        return "{vdd}" if bool(bit) != invert else "0"
    points = [(0.0, level(bits[0]))]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            start = SUPPLY_START + delay + n * UI
            points += [(start, level(bits[n - 1])), (start + DATA_EDGE, level(bits[n]))]
    return pwl(points)


def segment_wave(count, high):
    """PWL that holds high(segment) over each segment of a supply run."""
    length = (SUPPLY_SETTLE + len(TRANSITIONS)) * UI
    points, previous = [(0.0, "{vdd}" if high(0) else "0")], high(0)
    for segment in range(1, count):
        if high(segment) != previous:
            start = SUPPLY_START + segment * length + SUPPLY_LEAD
            old, new = ("{vdd}", "0") if previous else ("0", "{vdd}")
            points += [(start, old), (start + DATA_EDGE, new)]
            previous = high(segment)
    return pwl(points)


def data_sources(streams, supply):
    """Sources, 100 ohm and a mux output stage for each (name, bits, delay, invert)."""
    lines = []
    for name, bits, delay, invert in streams:
        lines += [f"Vs{name} src{name} 0 {data_wave(bits, delay, invert)}",
                  f"Rs{name} src{name} in{name} {DATA_SOURCE:g}",
                  f"Xb{name} in{name} {name} {supply} 0 muxbuf"]
    return lines


def supply_stop(segments):
    return (SUPPLY_START + (segments * (SUPPLY_SETTLE + len(TRANSITIONS)) + 1) * UI
            + SUPPLY_LEAD + DATA_EDGE)


def supply_segments():
    """(FFE code, patterns whose balance units are on) a segment: the driver
    at every code of SUPPLY_FFE with ibal off, then each pair of UNIT_PAIRS
    at IBAL_UNIT and FFE code UNIT_FFE."""
    return [(code, ()) for code in SUPPLY_FFE] + share_segments()


def share_segments():
    """The balance-unit segments alone: FFE code UNIT_FFE with ibal off, then
    each pair of UNIT_PAIRS at IBAL_UNIT."""
    return [(UNIT_FFE, ())] + [(UNIT_FFE, pair) for pair in UNIT_PAIRS]


def deck_supply(paths, pcode, ncode, release, gert_tx=ROOT / "spice" / "gert_tx.sp",
                segments=None):
    """vddd current of the driver, its pre-drivers and gert_tx's balancer, one
    segment of supply_segments() (or of segments) after the other."""
    segments = supply_segments() if segments is None else segments
    bits, _ = supply_bits(len(segments))
    lines = head("measure driver and ibal supply", paths, driver=True) + MUXBUF
    lines += ["Vvddd vddd 0 {vdd}", "Vbuf vbuf 0 {vdd}", "Vvss vss 0 0"]
    lines += data_sources((("dm", bits, 0.0, False), ("dmb", bits, 0.0, True),
                           ("dp", bits, UI, False), ("dpb", bits, UI, True),
                           ("dn2", bits, 2 * UI, False)), "vbuf")
    for k in range(1, 9):
        on = segment_wave(len(segments), lambda segment: segments[segment][0] >= k)
        off = segment_wave(len(segments), lambda segment: segments[segment][0] < k)
        lines += [f"Vsel{k} sel{k} 0 {on}", f"Vselb{k} selb{k} 0 {off}"]
    for index, pattern in enumerate(PATTERNS):
        for bit in range(3):
            wave = segment_wave(len(segments), lambda segment: index in segments[segment][1]
                                and IBAL_UNIT >> bit & 1)
            lines.append(f"Vc{pattern}_{bit} c{pattern}_{bit} 0 {wave}")
    lines += fixed_code("pcodeb", pcode, True) + fixed_code("ncode", ncode, False)
    sel = " ".join([f"sel{k}" for k in range(1, 9)] + [f"selb{k}" for k in range(1, 9)])
    lines += driver_instance(sel, release_nets(release))
    lines += ["Xpadp padp 0 pad", "Xpadn padn 0 pad", "Rload padp padn 100"]
    # The balancer shares the driver's data nets as in gert_tx. Run on its
    # own, it would see a lighter dm and dp and switch the units early.
    lines += ["* gert_tx's balancer"] + balancer_instances(paths["netlist"], gert_tx)
    lines += ["* A 1 Gohm shunt holds the release-load nodes whose switches are off",
              "* and the sink nodes of idle patterns.",
              ".option rshunt=1e9", FROM_REST,
              ".control", "set wr_singlescale",
              f"tran {SUPPLY_STEP:.1e} {supply_stop(len(segments)):.4e} 0 {SUPPLY_STEP:.1e} uic",
              "wrdata supply.txt -i(vvddd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"



# ---------------------------------------------------------------------------
# Supply run
# ---------------------------------------------------------------------------

FIRST_WINDOW = SUPPLY_START + DATA_EDGE / 2 + SUPPLY_LEAD


def supply_run(runner, name, deck):
    """Time and vddd current of one supply run."""
    place = runner.run(name, deck)
    table = read_table(place / "supply.txt", 2)
    return table[:, 0], table[:, 1]


def measure_supply(runner, paths, pcode, ncode, release, gert_tx=ROOT / "spice" / "gert_tx.sp"):
    """Current shape of every history at every FFE code with ibal off,
    (codes, HISTORIES, SHAPE), and each pattern's own-bit and next-bit unit
    current at IBAL_UNIT, (patterns, SHAPE) each."""
    time, current = supply_run(runner, "supply", deck_supply(paths, pcode, ncode, release,
                                                             gert_tx))
    segments = supply_segments()
    bits, measured = supply_bits(len(segments))
    driver = len(SUPPLY_FFE)
    shapes = history_shapes(time, current, bits, [(s, n) for s, n in measured if s < driver],
                            FIRST_WINDOW, driver)
    if np.any(shapes.mean(axis=2) <= 0):
        raise MeasureError("supply: a history draws no current from vddd")
    filled = fill_codes(SUPPLY_FFE, shapes.reshape(driver, -1), FFE_CODES)
    own, following = split_units(time, current, segments)
    return filled.reshape(FFE_CODES, len(HISTORIES), SHAPE), own, following


def split_units(time, current, segments):
    """Own-bit and next-bit unit current of a supply run over segments."""
    bits, measured = supply_bits(len(segments))
    own, following = unit_shares(time, current, bits, measured, FIRST_WINDOW,
                                 segments.index((UNIT_FFE, ())),
                                 {index: patterns for index, (_, patterns) in enumerate(segments)
                                  if patterns})
    return own, following


def measure_shares(runner, paths, pcode, ncode, release, gert_tx=ROOT / "spice" / "gert_tx.sp"):
    """Each pattern's own-bit and next-bit unit current from the unit
    segments alone, (patterns, SHAPE) each."""
    segments = share_segments()
    time, current = supply_run(runner, "shares", deck_supply(paths, pcode, ncode, release,
                                                             gert_tx, segments))
    return split_units(time, current, segments)


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------
NAMES = (("tank_l", "tank_r", "tank_c") + tuple(f"drv_shape_{history}" for history in HISTORIES)
         + tuple(f"ibal_unit_{pattern}" for pattern in PATTERNS))


def entry_names(path):
    """Names of the 'name index value' lines of a parameter file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    names = set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: not 'name index value': {line.strip()[:60]!r}")
        names.add(fields[0])
    return names


def merge(params, supply_part, target):
    """A measure.py parameter file and a supply.txt written as one file."""
    measured, supplied = entry_names(params), entry_names(supply_part)
    if sorted(supplied) != sorted(NAMES):
        raise MeasureError(f"{supply_part}: holds {', '.join(sorted(supplied)) or 'nothing'}, "
                           "not the tank and every current shape")
    twice = sorted(measured & supplied)
    if twice:
        raise MeasureError(f"{params} already holds {', '.join(twice)}")
    text = Path(params).read_text()
    Path(target).write_text(text + ("" if text.endswith("\n") else "\n")
                            + Path(supply_part).read_text())
    return Path(target)


def balanced_start(header, netlist, folder):
    """Run folder, corner parameters, deck paths, runner and the replica's
    balance codes (pcode, ncode) for a supply run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = measure.read_header(header)
    paths = {"header": Path(header).resolve(), "netlist": Path(netlist).resolve()}
    if not paths["netlist"].is_file():
        raise MeasureError(f"{netlist}: no such netlist")
    runner = measure.Runner(folder)
    replica = measure.measure_replica(runner, paths, params["vdd"])
    return folder, params, paths, runner, (replica["rep_pd_pcode"], replica["rep_ncode"])


def supply(header, netlist, folder, corner_name=None):
    folder, params, paths, runner, balance = balanced_start(header, netlist, folder)
    shapes, own, following = measure_supply(runner, paths, *balance, measure.release_reset())
    figures = share_figures(own, following)     # a dead pattern stops here, before any file
    cpu = sum(runner.cpu.values())

    name = corner_name or os.environ.get("SIGNOFF_CORNER") or f"the corner of {header}"
    comments = [f"generated by bench/supply.py at {name}",
                f"supply currents at the replica's balance codes, pcode {balance[0]} and "
                f"ncode {balance[1]}, driver and ibal's decode measured at FFE codes "
                f"{', '.join(map(str, SUPPLY_FFE))} and the others interpolated, balance units "
                f"at FFE code {UNIT_FFE}",
                f"ngspice CPU {cpu:.1f} s"]
    entries = [("tank_l", PACKAGE_L), ("tank_r", PACKAGE_R),
               ("tank_c", DECAP * params["cap_scale"])]
    for index, history in enumerate(HISTORIES):
        entries.append((f"drv_shape_{history}", shapes[:, index, :].reshape(-1)))
    for index, pattern in enumerate(PATTERNS):
        entries.append((f"ibal_unit_{pattern}", np.concatenate((own[index], following[index]))))
    (folder / "supply.txt").write_text(measure.format_params(comments, entries))

    summary = {"rep_pcode": balance[0], "rep_ncode": balance[1]}
    for index, pattern in enumerate(PATTERNS):
        for code in (0, FFE_CODES - 1):
            summary[f"drv_i_{pattern}_ffe{code}_ma"] = (
                shapes[code, 2 * index:2 * index + 2].mean() * 1e3)
    summary.update(figures)
    for run, seconds in runner.cpu.items():
        summary[f"cpu_{run}_s"] = seconds
    summary["cpu_s"] = cpu
    return summary


def share_figures(own, following):
    """Printed unit figures: each pattern's own and next current at IBAL_UNIT,
    its own-bit share, and the least share."""
    split = own_shares(own, following)
    summary = {}
    for index, pattern in enumerate(PATTERNS):
        summary[f"ibal_own_{pattern}_code{IBAL_UNIT}_ma"] = own[index].mean() * 1e3
        summary[f"ibal_next_{pattern}_code{IBAL_UNIT}_ma"] = following[index].mean() * 1e3
        summary[f"ibal_own_share_{pattern}"] = split[index]
    summary["ibal_own_share"] = split.min()
    return summary


def shares(header, netlist, folder):
    """The unit segments alone at the replica's balance codes."""
    _, _, paths, runner, balance = balanced_start(header, netlist, folder)
    own, following = measure_shares(runner, paths, *balance, measure.release_reset())
    summary = {"rep_pcode": balance[0], "rep_ncode": balance[1]}
    summary.update(share_figures(own, following))
    for run, seconds in runner.cpu.items():
        summary[f"cpu_{run}_s"] = seconds
    summary["cpu_s"] = sum(runner.cpu.values())
    return summary


# ---------------------------------------------------------------------------
# Model bounce
# ---------------------------------------------------------------------------

def model_bounce(params, folder):
    """vddd peak to peak of the model at every FFE code, with the ibal table
    and with ibal off, in mV."""
    import model_run
    sys.path.insert(0, str(ROOT / "tools"))
    import choose_ibal

    try:
        table = choose_ibal.read_table(model_run.IBAL_TABLE)
        runs = [(ffe, *table[ffe]) for ffe in range(FFE_CODES)]
        runs += [(ffe, 0, 0, 0, 0) for ffe in range(FFE_CODES)]
        executable = model_run.build(folder)
        pp, _ = model_run.bounce(folder, params, runs, executable)
    except (choose_ibal.TableError, model_run.ModelError) as error:
        raise MeasureError(f"model: {error}") from None
    summary = {}
    for ffe in range(FFE_CODES):
        summary[f"vdd_pp_ffe{ffe}_mv"] = pp[ffe]
        summary[f"vdd_pp_off_ffe{ffe}_mv"] = pp[FFE_CODES + ffe]
    summary["vdd_pp_mv"] = pp[:FFE_CODES].max()
    summary["vdd_pp_off_mv"] = pp[FFE_CODES:].max()
    return summary


def main(argv):
    try:
        if argv and argv[0] == "--shares":
            summary = main_shares(argv[1:])
        else:
            summary = main_supply(argv)
    except MeasureError as error:
        raise SystemExit(f"supply: {error}")
    for name, value in summary.items():
        print(f"{name} = {value:.6g}")


def main_shares(argv):
    if not argv:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"supply: not run by signoff, {', '.join(missing)} unset")
        return shares(*(os.environ[name] for name in names))
    if len(argv) == 3 and argv[0] == "--corner" and not any(arg.startswith("--")
                                                            for arg in argv[1:]):
        header, netlist = measure.prepare(argv[1], argv[2])
        return shares(header, netlist, argv[2])
    raise SystemExit(__doc__)


def main_supply(argv):
    measured = None
    if len(argv) == 5 and argv[-2] == "--params":
        measured, argv = Path(argv[-1]).resolve(), argv[:-2]
    if any(arg.startswith("--") for arg in argv[1:]) or len(argv) != 3:
        raise SystemExit(__doc__)
    if argv[0] == "--corner":
        header, netlist = measure.prepare(argv[1], argv[2])
        summary = supply(header, netlist, argv[2], argv[1])
    elif argv[0].startswith("--"):
        raise SystemExit(__doc__)
    else:
        summary = supply(*argv)
    if measured is not None:
        folder = Path(argv[2])
        params = merge(measured, folder / "supply.txt", folder / "params.txt")
        summary.update(model_bounce(params, folder / "model"))
    return summary


if __name__ == "__main__":
    main(sys.argv[1:])
