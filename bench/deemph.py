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
STATES        = (("trans", "high"), ("trans", "low"), ("steady", "high"), ("steady", "low"))
LOAD          = 100.0                # ohm, differential
CELLS         = ("replica", "tapsel", "predrv", "sst_leg", "pad")


# ---------------------------------------------------------------------------
# Levels and de-emphasis
# ---------------------------------------------------------------------------

def swing(levels):
    """Half the difference of the pad p high and low levels on a transition
    bit and on a steady bit, from the pad differential of every state."""
    missing = [state for state in STATES if state not in levels]
    if missing:
        raise MeasureError(f"levels: no level for {missing}")
    trans = (levels[("trans", "high")] - levels[("trans", "low")]) / 2
    steady = (levels[("steady", "high")] - levels[("steady", "low")]) / 2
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

def state_name(code, level, polarity):
    return f"code{code}_{level}_{polarity}"


def deck(paths, vdd, pcode, ncode, release, code, level, polarity):
    data = rl.data_levels(level, polarity)
    lines = [f"deemph code {code} {level} bit pad p {polarity}",
             f".include {paths['header']}",
             f".include {paths['netlist']}",
             f".include {ROOT}/spice/drv_side.sp",
             f".include {ROOT}/spice/driver.sp",
             "",
             "* ---- supply and static data -------------------------------------",
             "Vvddd    vddd 0    {vdd}"]
    lines += [f"V{name:<7} {name:<4} 0    {'{vdd}' if bit else '0'}" for name, bit in data.items()]
    lines += ["", "* ---- codes and driver ------------------------------------------"]
    lines += rl.code_lines(pcode, ncode)
    lines += rl.driver_pads(measure.ffe_nets(code), measure.release_nets(release))
    lines += [f"Rload    padp padn {LOAD:g}",
              "",
              "* ---- operating point estimate ----------------------------------"]
    lines += rl.nodesets(data, code, pcode, ncode, vdd, release)
    lines += ["",
              "* A release load whose switches are off floats in DC.",
              ".option rshunt=1e9",
              ".control",
              "set wr_singlescale",
              "op",
              "wrdata pads.txt v(padp) v(padn)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def read_pads(path, vdd, polarity):
    """Pad differential of one state, checked against the rails and the data."""
    table = measure.read_table(path, 3, rows=1)
    padp, padn = table[0, 1:]
    measure.check_rails(table[0, 1:], 0.0, vdd, str(path))
    if (padp > padn) != (polarity == "high"):
        raise MeasureError(f"{path}: pad p at {padp:.4f} V and pad n at {padn:.4f} V "
                           f"do not match pad p {polarity}")
    return float(padp - padn)


def measure_code(runner, paths, vdd, codes, code):
    """Transition and steady swing of one FFE code."""
    # Every state gets its own run. Four states in one deck took 21 CPU s
    # against 0.6 s for one, because the nodeset iterations grow with the
    # square of the circuit.
    levels = {}
    for level, polarity in STATES:
        place = runner.run(state_name(code, level, polarity),
                           deck(paths, vdd, *codes, code, level, polarity))
        levels[(level, polarity)] = read_pads(place / "pads.txt", vdd, polarity)
    return swing(levels)


def bench(header, netlist, folder):
    params = measure.read_header(header)
    vdd = params["vdd"]
    paths = {"header": header, "netlist": netlist}
    runner = measure.Runner(folder)
    pcode, ncode = rl.calibration(runner, paths, vdd)
    release = rl.release_codes()
    calibration_cpu = sum(runner.cpu.values())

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
                    "pcode": pcode, "ncode": ncode, "cpu_s": sum(runner.cpu.values()),
                    "cpu_levels_s": sum(runner.cpu.values()) - calibration_cpu})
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
