#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# release.py : group release order and spread at the pad
# ---------------------------------------------------------------------------
"""usage: release.py
       release.py --corner CORNER FOLDER [--codes C0,C1,C2,C3]

Run by signoff, the corner comes from SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR. With --corner the script writes the header and the leaf cells
into FOLDER itself and then does the same. --codes replaces the release
codes of groups 0 to 3 for a sweep."""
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
from measure import MeasureError  # noqa: E402

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
RELEASE_CODES = (0, 1, 2, 3)      # groups 0 to 3, rel1 rel0
GROUPS        = 4
TAPS          = (("main", 0), ("post", 8))    # tap and the FFE code it runs at
DIRECTIONS    = ("rise", "fall")

DATA_EDGE     = 15e-12            # bench source, 0 to 100 %
DATA_SOURCE   = 100.0             # ohm
START         = 150e-12           # first step, after the driver settles from rest
HOLD          = 180e-12           # each state
TRAN_STEP     = 1e-12
SETTLE_GUARD  = 5e-12             # level taken this long before the next step
SETTLE_WINDOW = 20e-12
SETTLE_DRIFT  = 0.5e-3            # V allowed across that window
LEAST_STEP    = 0.01              # V, a group step smaller than this did not switch


# ---------------------------------------------------------------------------
# Delays, gaps and picks
# ---------------------------------------------------------------------------

def schedule():
    """Step times: group g rises at entry 2g and falls back at entry 2g + 1."""
    return [START + k * HOLD for k in range(2 * GROUPS)]


def step_delays(time, wave, starts):
    """Delay from each source step to the 50 % crossing of the pad step it causes.

    Entry 2g is group g's rising step and 2g + 1 its falling one. Each step's
    levels are taken just before it and just before the next one."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if len(time) < 2 or len(time) != len(wave) or not np.isfinite(wave).all():
        raise MeasureError("release: pad wave is empty, ragged or not finite")
    ends = list(starts[1:]) + [starts[-1] + HOLD]
    delays = {"rise": [], "fall": []}
    for at in list(starts) + [ends[-1]]:
        level = measure.value_at(time, wave, at - SETTLE_GUARD)
        drift = abs(level - measure.value_at(time, wave, at - SETTLE_GUARD - SETTLE_WINDOW))
        if drift > SETTLE_DRIFT:
            raise MeasureError(f"release: pad moves {drift * 1e3:.2f} mV in the "
                               f"{SETTLE_WINDOW * 1e12:.0f} ps before {at:.4g} s")
    for index, (start, end) in enumerate(zip(starts, ends)):
        before = measure.value_at(time, wave, start - SETTLE_GUARD)
        after = measure.value_at(time, wave, end - SETTLE_GUARD)
        rising = index % 2 == 0
        if (after - before if rising else before - after) < LEAST_STEP:
            raise MeasureError(f"release: the pad does not {'rise' if rising else 'fall'} "
                               f"after the step at {start:.4g} s")
        cross = measure.crossing(time, wave, (before + after) / 2, rising, start)
        if cross > end:
            raise MeasureError(f"release: crossing at {cross:.4g} s lies past the next step")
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


def figures(results):
    """Printed figures from delays keyed by (tap, direction)."""
    low, high = spread_limits()
    out, spreads, gap_list = [], [], []
    for tap, _ in TAPS:
        for direction in DIRECTIONS:
            steps, spread = gaps(results[(tap, direction)] * 1e12)
            spreads.append(spread)
            gap_list += list(steps)
    out.append(("spread_ps", worst_spread(spreads, low, high)))
    out.append(("min_gap_ps", min(gap_list)))
    out += [("gap_ps", gap) for gap in gap_list]
    for tap, _ in TAPS:
        for direction in DIRECTIONS:
            _, spread = gaps(results[(tap, direction)] * 1e12)
            out.append((f"spread_{tap}_{direction}_ps", spread))
            for group, delay in enumerate(results[(tap, direction)]):
                out.append((f"delay_{tap}_{direction}_g{group}_ps", delay * 1e12))
    return out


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


def deck(paths, tap, ffe_code, codes, pcode, ncode):
    """Both sides at FFE code ffe_code, each group stepping alone on one tap."""
    lines = measure.head(f"release {tap} tap", paths)
    lines += [f".include {ROOT}/spice/drv_side.sp",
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

    # ---- data: side p follows the step, side n its complement
    # Post legs on pad p take dpb, so a rising post input on side p raises the pad.
    for side, follows in (("p", True), ("n", False)):
        for group in range(GROUPS):
            for input_tap in ("main", "post"):
                node = f"{input_tap}{side}{group}"
                moving = group if input_tap == tap else None
                if moving is None:
                    # Held inputs: main high and post low on side p (dm high, dp high).
                    level = (input_tap == "main") == follows
                    lines.append(f"V{node} src{node} 0 {'{vdd}' if level else '0'}")
                else:
                    lines.append(f"V{node} src{node} 0 {steps(moving, follows)}")
                lines += [f"R{node} src{node} buf{node} {DATA_SOURCE:g}",
                          f"Xb{node} buf{node} {node} vddd 0 databuf"]

    # ---- codes
    lines += measure.fixed_code("pcodeb", pcode, True) + measure.fixed_code("ncode", ncode, False)
    sel = measure.ffe_nets(ffe_code)
    release = measure.release_nets(codes)
    for side in ("p", "n"):
        mains = " ".join(f"main{side}{g}" for g in range(GROUPS))
        posts = " ".join(f"post{side}{g}" for g in range(GROUPS))
        lines += [f"Xside{side} {mains} {posts}",
                  f"+ {sel}",
                  "+ pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6",
                  "+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6",
                  f"+ {release} vddd vddd vddd vddd pad{side} vddd 0 drv_side"]

    stop = schedule()[-1] + HOLD
    lines += ["Xpadp padp 0 pad",
              "Xpadn padn 0 pad",
              "Rload padp padn 100",
              "",
              "* A 1 Gohm shunt holds the release-load nodes whose switches are off.",
              ".option rshunt=1e9",
              measure.FROM_REST,
              ".control", "set wr_singlescale",
              f"tran {TRAN_STEP:.1e} {stop:.4e} 0 {TRAN_STEP:.1e} uic",
              "wrdata pad.txt v(padp)-v(padn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def measure_tap(runner, paths, tap, ffe_code, codes, pcode, ncode):
    place = runner.run(f"release_{tap}", deck(paths, tap, ffe_code, codes, pcode, ncode))
    table = measure.read_table(place / "pad.txt", 2)
    return step_delays(table[:, 0], table[:, 1], schedule())


def release(header, netlist, folder, codes):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = measure.read_header(header)
    paths = {"header": Path(header).resolve(), "netlist": Path(netlist).resolve()}
    if not paths["netlist"].is_file():
        raise MeasureError(f"{netlist}: no such netlist")
    runner = measure.Runner(folder)

    balance = measure.measure_replica(runner, paths, params["vdd"])
    pcode, ncode = balance["rep_pd_pcode"], balance["rep_ncode"]
    results = {}
    for tap, ffe_code in TAPS:
        delays = measure_tap(runner, paths, tap, ffe_code, codes, pcode, ncode)
        for direction in DIRECTIONS:
            results[(tap, direction)] = delays[direction]

    out = [(f"release_code_g{group}", code) for group, code in enumerate(codes)]
    out += [("pcode", pcode), ("ncode", ncode)]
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


def main(argv):
    codes = RELEASE_CODES
    if len(argv) >= 2 and argv[-2] == "--codes":
        codes, argv = parse_codes(argv[-1]), argv[:-2]
    try:
        if len(argv) == 3 and argv[0] == "--corner":
            header, netlist = prepare(argv[1], argv[2])
            out = release(header, netlist, argv[2], codes)
        elif not argv:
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
