#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rl.py : differential return loss at the driver pads
# ---------------------------------------------------------------------------
"""usage: rl.py
       rl.py --corner CORNER FOLDER

Under signoff the corner comes from its environment. The second form writes
the corner's header and leaf netlist into FOLDER and runs there."""
import os
import re
import sys
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path.insert(0, str(BENCH))

import measure                       # noqa: E402
from measure import MeasureError     # noqa: E402

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
REFERENCE     = 100.0                # ohm, differential port
LOAD          = 100.0                # ohm, DC load across the pads
Z_SIDE        = 50.0                 # ohm, each side, for the node estimates
F_START       = 10e6
F_STOP        = 8e9
PER_DECADE    = 100
CODES         = (0, 8)
LEVELS        = ("trans", "steady")
POLARITIES    = ("high", "low")      # pad p
PACKAGE_L     = 0.3e-9
PACKAGE_R     = 0.5
CELLS         = ("replica", "tapsel", "predrv", "sst_leg", "pad", "decap")
RL_CEILING    = 200.0                # dB, for a reflection that rounds to zero
DRIVER        = "xdrv"               # driver instance of measure.driver_instance
PACKAGE_SV    = ROOT / "rtl" / "gert_pkg.sv"


# ---------------------------------------------------------------------------
# Return loss
# ---------------------------------------------------------------------------

def admittance(z_measured, load=LOAD):
    """Driver admittance matrices with the differential DC load taken off."""
    z_measured = np.asarray(z_measured, dtype=complex)
    if z_measured.ndim != 3 or z_measured.shape[1:] != (2, 2):
        raise MeasureError(f"return loss: impedance matrices of shape {z_measured.shape}")
    if not np.isfinite(z_measured).all():
        raise MeasureError("return loss: impedance holds nan or inf")
    load_y = np.array([[1.0, -1.0], [-1.0, 1.0]]) / load if load else np.zeros((2, 2))
    return np.linalg.inv(z_measured) - load_y


def sdd11(y, reference=REFERENCE):
    """Mixed-mode Sdd11 of two-port admittances against a differential port.

    The differential port is two single-ended ports of half the reference."""
    z0 = reference / 2
    unit = np.eye(2)
    s = (unit - z0 * y) @ np.linalg.inv(unit + z0 * y)
    return (s[:, 0, 0] - s[:, 0, 1] - s[:, 1, 0] + s[:, 1, 1]) / 2


def return_loss_db(reflection):
    magnitude = np.maximum(np.abs(reflection), 10 ** (-RL_CEILING / 20))
    return -20 * np.log10(magnitude)


def worst(results):
    """(state, return loss, frequency) of the least return loss over all states."""
    if not results:
        raise MeasureError("return loss: no state was measured")
    best = None
    for state, (frequency, loss) in results.items():
        index = int(np.argmin(loss))
        if best is None or loss[index] < best[1]:
            best = (state, float(loss[index]), float(frequency[index]))
    return best


# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

def read_ac(path):
    """Frequency and the complex pad voltages of one AC run."""
    table = measure.read_table(path, 5)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not increase")
    if (abs(frequency[0] / F_START - 1) > 1e-6 or abs(frequency[-1] / F_STOP - 1) > 1e-6
            or len(frequency) < 2.9 * PER_DECADE):
        raise MeasureError(f"{path}: {len(frequency)} points from {frequency[0]:.4g} to "
                           f"{frequency[-1]:.4g} Hz, expected {F_START:g} to {F_STOP:g}")
    return frequency, table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


def impedance_matrix(path_p, path_n):
    """Z of the pads from the runs that drive 1 A into pad p, then pad n."""
    frequency, z11, z21 = read_ac(path_p)
    other, z12, z22 = read_ac(path_n)
    if len(other) != len(frequency) or np.any(abs(other / frequency - 1) > 1e-9):
        raise MeasureError(f"{path_n}: frequencies differ from those of {path_p}")
    matrix = np.array([[z11, z12], [z21, z22]]).transpose(2, 0, 1)
    return frequency, matrix


def read_operating_point(path, vdd):
    table = measure.read_table(path, 4, rows=1)
    padp, padn, vddd = table[0, 1:]
    measure.check_rails(table[0, 1:], 0.0, vdd, str(path))
    return padp, padn, vddd


# ---------------------------------------------------------------------------
# Deck pieces shared with deemph.py
# ---------------------------------------------------------------------------

def release_codes(path=PACKAGE_SV):
    """Groups 0 to 3 from RELEASE_RESET of the logic, two bits a group."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    found = re.search(r"RELEASE_RESET\s*=\s*8'([hbd])([0-9a-fA-F_]+)\s*;", text)
    if not found:
        raise MeasureError(f"{path}: no 8-bit RELEASE_RESET")
    base = {"h": 16, "b": 2, "d": 10}[found.group(1)]
    value = int(found.group(2).replace("_", ""), base)
    if value > 255:
        raise MeasureError(f"{path}: RELEASE_RESET {value} does not fit 8 bits")
    return tuple(value >> (2 * group) & 3 for group in range(4))


def side_instances():
    """Each tapsel, predrv and sst_leg line of drv_side.sp as its words,
    continuation lines joined, in file order."""
    joined = []
    for line in (ROOT / "spice" / "drv_side.sp").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+" and joined:
            joined[-1] += words[1:]
        else:
            joined.append(words)
    return [words for words in joined
            if words[0].lower().startswith("x") and ("sst_leg" in words or "predrv" in words
                                                     or "tapsel" in words)]


def leg_paths():
    """(tapsel, predrv, sst_leg) words of every leg, joined by their nets."""
    lines = side_instances()
    by_input = {}
    for words in lines:
        if "predrv" in words or "sst_leg" in words:
            by_input[words[1]] = words
    paths = []
    for words in lines:
        if "tapsel" not in words:
            continue
        predrv = by_input.get(words[5])
        leg = by_input.get(predrv[4]) if predrv else None
        if not predrv or "predrv" not in predrv or not leg or "sst_leg" not in leg:
            raise MeasureError(f"spice/drv_side.sp: {words[0]} reaches no pre-driver and leg")
        paths.append((words, predrv, leg))
    if not paths:
        raise MeasureError("spice/drv_side.sp: no tapsel found")
    return paths


def leg_parameter(words, name):
    for word in words:
        key, equals, value = word.partition("=")
        if equals and key.lower() == name:
            return float(value)
    raise MeasureError(f"spice/drv_side.sp: {words[0]} has no {name}")


def nodesets(levels, code, pcode, ncode, vdd, release=None):
    """Node voltages of the driver in a static data state, for .nodeset.
    release holds the groups' release codes where they are known.

    Without them every operating point falls into gmin stepping, because
    the release loads and trim slots that are switched off float."""
    paths = leg_paths()
    ports = {f"{DRIVER}.xsidep": {"main": levels["dm"], "post": levels["dpb"]},
             f"{DRIVER}.xsiden": {"main": levels["dmb"], "post": levels["dp"]}}
    lines, pads = [], {}
    for side, data in ports.items():
        # pad level from the legs' resistors as a divider
        taps = []
        for tapsel, _, leg in paths:
            select = tapsel[3]
            post = select.startswith("sel") and code >= int(select[3:])
            taps.append(data["post" if post else "main"])
        weights = [1 / leg_parameter(leg, "rleg") for _, _, leg in paths]
        pads[side] = vdd * sum(w * t for w, t in zip(weights, taps)) / sum(weights)
    side_p, side_n = ports
    current = (pads[side_p] - pads[side_n]) / (2 * Z_SIDE + LOAD)
    pad_level = {side_p: pads[side_p] - Z_SIDE * current,
                 side_n: pads[side_n] + Z_SIDE * current}
    lines.append(f".nodeset v(padp)={pad_level[side_p]:.4g} v(padn)={pad_level[side_n]:.4g}")

    for side, data in ports.items():
        pad = pad_level[side]
        for tapsel, predrv, leg in paths:
            select = tapsel[3]
            post = select.startswith("sel") and code >= int(select[3:])
            bit = data["post" if post else "main"]
            high, low = vdd * bit, vdd * (1 - bit)
            drv, name = f"{side}.{predrv[0].lower()}", f"{side}.{leg[0].lower()}"
            lines.append(f".nodeset v({side}.{tapsel[5]})={high:.4g} v({drv}.x1)={low:.4g} "
                         f"v({drv}.x2)={high:.4g} v({drv}.dummy)={high:.4g} "
                         f"v({side}.{predrv[4]})={low:.4g} "
                         + measure.park_nodesets(drv, f"{vdd:.4g}") + " "
                         + measure.release_nodesets(drv, f"{vdd:.4g}",
                                                    measure.release_code(predrv, release)))
            lines.append(measure.leg_nodesets(name, leg, bit, pad, pcode, ncode, vdd))
    return lines


def code_lines(pcode, ncode):
    return measure.fixed_code("pcodeb", pcode, True) + measure.fixed_code("ncode", ncode, False)


def driver_pads(sel, release):
    """The driver of driver.sp, every group active, and both pads."""
    return measure.driver_instance(sel, release) + ["Xpadp padp 0 pad", "Xpadn padn 0 pad"]


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff, {', '.join(missing)} unset")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"])


def arguments(argv, usage, cells=CELLS):
    """Header, netlist, folder and corner name, from signoff or --corner."""
    if not argv:
        header, netlist, folder, name = environment()
    elif len(argv) == 3 and argv[0] == "--corner":
        name, folder = argv[1], Path(argv[2]).resolve()
        header, netlist = measure.prepare(name, folder)
    else:
        raise SystemExit(usage)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    text = netlist.read_text().lower()
    for cell in cells:
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE):
            raise MeasureError(f"{netlist}: no {cell} subcircuit")
    folder.mkdir(parents=True, exist_ok=True)
    return header.resolve(), netlist.resolve(), folder.resolve(), name


def calibration(runner, paths, vdd):
    """The replica's balance codes at the corner, no mismatch."""
    replica = measure.measure_replica(runner, paths, vdd)
    return replica["rep_pd_pcode"], replica["rep_ncode"]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def data_levels(level, polarity):
    """dm, dmb, dp, dpb for one bit: dp is the previous bit."""
    bit = 1 if polarity == "high" else 0
    previous = bit if level == "steady" else 1 - bit
    return {"dm": bit, "dmb": 1 - bit, "dp": previous, "dpb": 1 - previous}


def deck(paths, vdd, pcode, ncode, release, code, level, polarity):
    lines = [f"rl code {code} {level} bit pad p {polarity}",
             f".include {paths['header']}",
             f".include {paths['netlist']}",
             f".include {ROOT}/spice/drv_side.sp",
             f".include {ROOT}/spice/driver.sp",
             "",
             "* ---- driver supply -------------------------------------------",
             "* The package and decoupling stay in, because their resonance near",
             "* 3 GHz sets the return loss of the transition states at tt and ff.",
             "Vsup     vsup 0    {vdd}",
             f"Lpkg     vsup vpkg {PACKAGE_L:g}",
             f"Rpkg     vpkg vddd {PACKAGE_R:g}",
             "Xdecap   vddd 0    decap",
             "",
             "* ---- static data through the bench source ---------------------"]
    for name, bit in data_levels(level, polarity).items():
        lines += [f"V{name:<7} s{name:<4} 0 {'{vdd}' if bit else '0'}",
                  f"R{name:<7} s{name:<4} {name:<4} {measure.DATA_SOURCE:g}"]
    lines += ["", "* ---- codes and driver ------------------------------------------"]
    lines += code_lines(pcode, ncode)
    lines += driver_pads(measure.ffe_nets(code), measure.release_nets(release))
    lines += ["", "* ---- operating point estimate ----------------------------------"]
    lines += nodesets(data_levels(level, polarity), code, pcode, ncode, vdd, release)
    lines += ["",
              "* ---- port -------------------------------------------------------",
              "* The load sets the DC state and is taken off the measured Z again.",
              f"Rload    padp padn {LOAD:g}",
              "Iacp     0 padp dc 0 ac 1",
              "Iacn     0 padn dc 0 ac 0",
              "",
              "* A release load whose switches are off floats in DC.",
              ".option rshunt=1e9",
              ".control",
              "set wr_singlescale",
              "op",
              "wrdata op.txt v(padp) v(padn) v(vddd)",
              f"ac dec {PER_DECADE} {F_START:g} {F_STOP:g}",
              "wrdata ac_p.txt v(padp) v(padn)",
              "alter iacp acmag = 0",
              "alter iacn acmag = 1",
              f"ac dec {PER_DECADE} {F_START:g} {F_STOP:g}",
              "wrdata ac_n.txt v(padp) v(padn)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def state_name(code, level, polarity):
    return f"code{code}_{level}_{polarity}"


def measure_state(runner, paths, vdd, codes, code, level, polarity):
    name = state_name(code, level, polarity)
    place = runner.run(name, deck(paths, vdd, *codes, code, level, polarity))
    padp, padn, _ = read_operating_point(place / "op.txt", vdd)
    if (padp > padn) != (polarity == "high"):
        raise MeasureError(f"{name}: pad p at {padp:.4f} V and pad n at {padn:.4f} V "
                           f"do not match the data")
    frequency, z_measured = impedance_matrix(place / "ac_p.txt", place / "ac_n.txt")
    loss = return_loss_db(sdd11(admittance(z_measured)))
    return frequency, loss


def bench(header, netlist, folder):
    params = measure.read_header(header)
    vdd = params["vdd"]
    paths = {"header": header, "netlist": netlist}
    runner = measure.Runner(folder)
    pcode, ncode = calibration(runner, paths, vdd)
    release = release_codes()

    results = {}
    for code in CODES:
        for level in LEVELS:
            for polarity in POLARITIES:
                results[(code, level, polarity)] = measure_state(
                    runner, paths, vdd, (pcode, ncode, release), code, level, polarity)

    state, loss, frequency = worst(results)
    figures = {"rl_db": loss, "rl_worst_ghz": frequency / 1e9}
    for code in CODES:
        for level in LEVELS:
            subset = {polarity: results[(code, level, polarity)] for polarity in POLARITIES}
            _, least, where = worst(subset)
            figures[f"rl_code{code}_{level}_db"] = least
            figures[f"rl_code{code}_{level}_ghz"] = where / 1e9
            for polarity, (_, values) in subset.items():
                figures[f"rl_code{code}_{level}_{polarity}_db"] = values.min()
    figures["rl_8ghz_db"] = min(values[-1] for _, values in results.values())
    figures.update({"pcode": pcode, "ncode": ncode, "wire_scale": params.get("wire_scale", 1.0),
                    "cpu_s": sum(runner.cpu.values())})
    for group, value in enumerate(release):
        figures[f"release{group}"] = value
    return figures, state_name(*state)


def main(argv):
    try:
        header, netlist, folder, name = arguments(argv, __doc__)
        figures, worst_state = bench(header, netlist, folder)
    except MeasureError as error:
        raise SystemExit(f"rl: {error}")
    print(f"rl: {name}, least return loss in state {worst_state}", file=sys.stderr)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
