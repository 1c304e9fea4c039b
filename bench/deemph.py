#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# deemph.py : settled de-emphasis levels at every FFE code
# ---------------------------------------------------------------------------
"""usage: deemph.py
       deemph.py --corner CORNER FOLDER

Under signoff the corner comes from its environment. The second form writes
the corner's header and leaf netlist into FOLDER and runs there."""
import sys
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path.insert(0, str(BENCH))

import measure                       # noqa: E402
import rl                            # noqa: E402
from measure import MeasureError     # noqa: E402

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
FFE_CODES     = range(9)
BIT           = 200e-12              # slowed bit, so that every level settles
BITS          = (0, 1, 1, 0, 0)      # from a steady 0: trans 1, steady 1, trans 0, steady 0
LEAD          = 50e-12               # the first bit, which starts settled from the operating point
STEP          = 2e-12                # largest time step; 5 ps failed at ff_cold
WINDOW        = 20e-12               # settling window at the end of a bit
GUARD         = 5e-12                # window ends this long before the next edge
DRIFT         = 0.1e-3               # V allowed across the window
CELLS         = ("replica", "tapsel", "predrv", "sst_leg", "pad")


# ---------------------------------------------------------------------------
# Levels and de-emphasis
# ---------------------------------------------------------------------------

def settled_level(time, wave, end, window=WINDOW, drift=DRIFT):
    """Level at `end`, after checking that the wave moved less than `drift`
    over the window before it."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if not time[0] <= end - window or end > time[-1]:
        raise MeasureError(f"level: window ending at {end:.4g} s lies outside the run")
    inside = (time > end - window) & (time < end)
    samples = np.concatenate(([measure.value_at(time, wave, end - window)], wave[inside],
                              [measure.value_at(time, wave, end)]))
    spread = samples.max() - samples.min()
    if spread > drift:
        raise MeasureError(f"level: moves {spread * 1e3:.3f} mV in the {window * 1e12:.0f} ps "
                           f"before {end:.4g} s")
    return float(samples[-1])


def bit_start(index, bit=BIT, lead=LEAD):
    return 0.0 if index == 0 else lead + (index - 1) * bit


def bit_levels(time, wave, bits=BITS, guard=GUARD):
    """Settled level at the end of every bit."""
    return [settled_level(time, wave, bit_start(index + 1) - guard) for index in range(len(bits))]


def swing(levels, bits=BITS):
    """Half the difference of the high and low levels on a transition bit
    and on a steady bit."""
    found = {}
    for index in range(1, len(bits)):
        kind = "trans" if bits[index] != bits[index - 1] else "steady"
        found.setdefault((kind, bits[index]), levels[index])
    missing = [key for key in (("trans", 1), ("trans", 0), ("steady", 1), ("steady", 0))
               if key not in found]
    if missing:
        raise MeasureError(f"levels: the bit pattern holds no {missing}")
    trans = (found[("trans", 1)] - found[("trans", 0)]) / 2
    steady = (found[("steady", 1)] - found[("steady", 0)]) / 2
    if trans <= 0 or steady <= 0:
        raise MeasureError(f"levels: swing {trans * 1e3:.2f} mV on a transition and "
                           f"{steady * 1e3:.2f} mV on a steady bit")
    return trans, steady


def deemphasis_db(trans, steady):
    trans, steady = np.asarray(trans, dtype=float), np.asarray(steady, dtype=float)
    if np.any(trans <= 0) or np.any(steady <= 0) or not np.isfinite(trans / steady).all():
        raise MeasureError("de-emphasis: levels must be positive and finite")
    return 20 * np.log10(trans / steady)


def largest_step(values):
    """(step, code) of the largest change between adjacent codes, by size."""
    steps = np.diff(np.asarray(values, dtype=float))
    if not len(steps):
        raise MeasureError("de-emphasis: fewer than two codes")
    index = int(np.argmax(np.abs(steps)))
    return float(steps[index]), index + 1


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def data_source(name, bits, invert, delay):
    """PWL bit stream, `delay` bits late, with the bench's edges."""
    levels = [bit ^ invert for bit in bits]
    stream = [levels[0]] * delay + levels[:len(levels) - delay]
    points = [(0.0, stream[0])]
    for index in range(1, len(stream)):
        if stream[index] != stream[index - 1]:
            start = bit_start(index)
            points += [(start, stream[index - 1]), (start + measure.DATA_EDGE, stream[index])]
    text = " ".join(f"{time:.4e} {'{vdd}' if level else '0'}" for time, level in points)
    return [f"V{name:<7} s{name:<4} 0 PWL({text})",
            f"R{name:<7} s{name:<4} {name:<4} {measure.DATA_SOURCE:g}"]


def deck(paths, vdd, pcode, ncode, release, code):
    stop = bit_start(len(BITS))
    lines = [f"deemph code {code}",
             f".include {paths['header']}",
             f".include {paths['netlist']}",
             f".include {ROOT}/spice/drv_side.sp",
             "",
             "* ---- driver supply -------------------------------------------",
             "* Ideal, because the levels are DC. Behind the package's 0.5 ohm alone",
             "* the run stopped on a time step too small at vddd.",
             "Vvddd    vddd 0    {vdd}",
             "",
             "* ---- data, dp one bit after dm ------------------------------"]
    lines += data_source("dm", BITS, 0, 0) + data_source("dmb", BITS, 1, 0)
    lines += data_source("dp", BITS, 0, 1) + data_source("dpb", BITS, 1, 1)
    lines += ["", "* ---- codes and driver ------------------------------------------"]
    lines += rl.code_lines(pcode, ncode)
    lines += rl.driver_sides(measure.ffe_nets(code), measure.release_nets(release))
    lines += ["Rload    padp padn 100",
              "",
              "* ---- operating point estimate ----------------------------------"]
    first = {"dm": BITS[0], "dmb": 1 - BITS[0], "dp": BITS[0], "dpb": 1 - BITS[0]}
    lines += rl.nodesets(first, code, pcode, ncode, vdd)
    lines += ["",
              ".option rshunt=1e9",
              ".control",
              "set wr_singlescale",
              f"tran {STEP:.1e} {stop:.4e} 0 {STEP:.1e}",
              "wrdata levels.txt v(padp)-v(padn)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def read_levels(path, vdd):
    """Time and pad differential of one run, which must cover every bit."""
    table = measure.read_table(path, 2)
    time, pad = table[:, 0], table[:, 1]
    measure.check_rails(pad, -vdd, vdd, str(path))
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    if time[-1] < bit_start(len(BITS)) * (1 - 1e-6):
        raise MeasureError(f"{path}: the run stops at {time[-1]:.4g} s")
    return time, pad


def measure_code(runner, paths, vdd, codes, code):
    place = runner.run(f"code{code}", deck(paths, vdd, *codes, code))
    return swing(bit_levels(*read_levels(place / "levels.txt", vdd)))


def bench(header, netlist, folder):
    params = measure.read_header(header)
    vdd = params["vdd"]
    paths = {"header": header, "netlist": netlist}
    runner = measure.Runner(folder)
    pcode, ncode = rl.calibration(runner, paths, vdd)
    release = rl.release_codes()

    trans, steady = [], []
    for code in FFE_CODES:
        level_trans, level_steady = measure_code(runner, paths, vdd, (pcode, ncode, release),
                                                 code)
        trans.append(level_trans)
        steady.append(level_steady)
    values = deemphasis_db(trans, steady)
    step, step_code = largest_step(values)

    figures = {f"deemph{code}_db": value for code, value in zip(FFE_CODES, values)}
    figures.update({"max_db": values[-1], "step_db": abs(step), "step_code": step_code,
                    "zero_db": values[0]})
    for code in FFE_CODES[1:]:
        figures[f"step{code}_db"] = values[code] - values[code - 1]
    figures["step_min_db"] = float(np.diff(values).min())
    figures.update({"v_trans0_mv": trans[0] * 1e3, "v_steady8_mv": steady[-1] * 1e3,
                    "pcode": pcode, "ncode": ncode, "cpu_s": sum(runner.cpu.values())})
    for group, value in enumerate(release):
        figures[f"release{group}"] = value
    return figures


def main(argv):
    try:
        header, netlist, folder, _ = rl.arguments(argv, __doc__, CELLS)
        figures = bench(header, netlist, folder)
    except MeasureError as error:
        raise SystemExit(f"deemph: {error}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
