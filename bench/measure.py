#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py : driver, replica and channel parameters for the model
# ---------------------------------------------------------------------------
"""usage: measure.py HEADER NETLIST FOLDER
       measure.py --corner CORNER FOLDER

HEADER and NETLIST are the corner's ngspice header and leaf cells as signoff
writes them. With --corner the script writes both into FOLDER itself from
bench/corner.py and spice/. The result is FOLDER/params.txt."""
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path.insert(0, str(BENCH))

import corner  # noqa: E402

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
UI            = 62.5e-12
LOAD          = 100.0                # ohm, differential
Z_TARGET      = 50.0                 # ohm
CODES         = 128
FFE_CODES     = 9                    # 0 to 8
GROUPS        = 4
RREF          = 600.0                # ohm before rref_scale
RMID          = 400.0                # ohm before res_scale

DATA_EDGE     = 15e-12               # bench source, 0 to 100 %
DATA_SOURCE   = 100.0                # ohm
DATA_RISE     = 200e-12              # source edges of the transient
DATA_FALL     = 500e-12
TRAN_STOP     = 0.7e-9
TRAN_STEP     = 1e-12
SETTLE_GUARD  = 5e-12                # level taken this long before an edge

LEVEL_SETTLED = 20e-12               # settling window at the end of a hold
LEVEL_DRIFT   = 0.1e-3               # V allowed across that window

STEP_Z        = (40.0, 50.0, 60.0)   # ohm, each side
STEP_DT       = UI / 32
STEP_SAMPLES  = 2048
STEP_START    = 20e-12
STEP_EDGE     = 1e-12
STEP_SWING    = 0.5                  # V on each side
STEP_MAX      = 1e-12                # largest time step of the step runs

# The sign-off counts one core a bench, so under it (SIGNOFF_DIR set) the
# ngspice runs go one at a time. Standalone, two run at once.
JOBS          = 1 if os.environ.get("SIGNOFF_DIR") else 2
LEAVES        = ("clkrx", "div2", "dff_ret", "mux2", "qmux", "tapsel", "predrv",
                 "sst_leg", "ibal", "pad", "decap", "replica", "sa_comp")
REQUIRED      = ("vdd", "res_scale", "cap_scale", "rref_scale")

LOG_FAULTS    = ("timestep too small", "aborted", "fatal", "could not be simulated",
                 "no convergence", "simulation interrupted")


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Parsers
# ---------------------------------------------------------------------------

def read_header(path):
    """The .param values and .temp of a corner header, names in lower case."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read header ({error.strerror})") from None
    params = {}
    for line in text.splitlines():
        words = line.strip()
        if words.lower().startswith(".param"):
            body = re.sub(r"\s*=\s*", "=", words[len(".param"):])
            for item in body.split():
                name, equals, value = item.partition("=")
                if not equals:
                    raise MeasureError(f"{path}: cannot read '{item}' in '{line.strip()}'")
                params[name.lower()] = value.strip("{}'\"")
        elif words.lower().startswith(".temp"):
            params["temp"] = words.split()[1] if len(words.split()) > 1 else ""
    values = {}
    for name in REQUIRED:
        if name not in params:
            raise MeasureError(f"{path}: no .param {name}")
    for name, text_value in params.items():
        try:
            values[name] = float(text_value)
        except ValueError:
            if name in REQUIRED:
                raise MeasureError(f"{path}: {name} = '{text_value}' is not a number") from None
    return values


def read_table(path, columns, rows=None):
    """A wrdata file of numbers only, as an array of rows by columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: ngspice wrote no output")
    table = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not numeric: {line.strip()[:60]!r}") from None
        if len(values) != columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        table.append(values)
    table = np.array(table, dtype=float).reshape(-1, columns)
    if not len(table):
        raise MeasureError(f"{path}: empty output")
    if rows is not None and len(table) != rows:
        raise MeasureError(f"{path}: {len(table)} rows, expected {rows}")
    if not np.isfinite(table).all():
        raise MeasureError(f"{path}: output holds nan or inf")
    return table


def check_log(text, name):
    """Raise on any ngspice error line or fault message in a run's log."""
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "error:" in lowered or any(
                fault in lowered for fault in LOG_FAULTS):
            raise MeasureError(f"{name}: ngspice reports '{line.strip()[:100]}'")


def check_rails(values, low, high, name):
    """Node voltages outside the rails mean a false operating point."""
    if values.min() < low or values.max() > high:
        raise MeasureError(f"{name}: node voltage {values.min():.4g} to {values.max():.4g} V "
                           f"lies outside {low:.3g} to {high:.3g} V")


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def nearest(values, target):
    """Index of the value nearest the target, the lower index on a tie."""
    values = np.asarray(values, dtype=float)
    if not len(values) or not np.isfinite(values).all():
        raise MeasureError("nearest: no finite values")
    return int(np.argmin(np.abs(values - target)))


def impedances(vddd, padp, padn, load=LOAD):
    """Large-signal z_pu and z_pd of the sides driving high and low."""
    current = (padp - padn) / load
    if np.any(current <= 0):
        raise MeasureError("impedance: pad p is not above pad n at every code")
    return (vddd - padp) / current, padn / current


def pu_balance(node, reference):
    """Last code whose PU node is at or below its reference (higher impedance tie)."""
    below = np.flatnonzero(np.asarray(node) <= np.asarray(reference))
    if not len(below):
        raise MeasureError("replica: the PU node is above 3 vdd/4 at every code")
    if below[-1] == len(node) - 1:
        raise MeasureError("replica: the PU node stays below 3 vdd/4 up to the last code")
    return int(below[-1])


def pd_balance(node, reference):
    """First code whose PD midpoint is at or below its reference (lower impedance tie)."""
    below = np.flatnonzero(np.asarray(node) <= np.asarray(reference))
    if not len(below):
        raise MeasureError("replica: the PD midpoint stays above vdd/2 at every code")
    if below[0] == 0:
        raise MeasureError("replica: the PD midpoint is below vdd/2 already at code 0")
    return int(below[0])


def crossing(time, wave, level, rising, after):
    """First time after `after` that the wave crosses level, linearly interpolated."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    above = wave > level
    change = above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1]
    found = np.flatnonzero(change & (time[1:] > after))
    if not len(found):
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:.4g} after {after:.4g} s")
    k = found[0]
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def value_at(time, wave, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} s lies outside the run")
    return float(np.interp(at, time, wave))


def edge_2080(time, wave, rise_start, fall_start, guard=SETTLE_GUARD):
    """Mean of the 20-80 % rise and fall times, levels settled before each edge."""
    low = value_at(time, wave, rise_start - guard)
    high = value_at(time, wave, fall_start - guard)
    if high <= low:
        raise MeasureError("edge: the wave is not higher after the rising edge")
    level20, level80 = low + 0.2 * (high - low), low + 0.8 * (high - low)
    rise = (crossing(time, wave, level80, True, rise_start)
            - crossing(time, wave, level20, True, rise_start))
    fall = (crossing(time, wave, level20, False, fall_start)
            - crossing(time, wave, level80, False, fall_start))
    return (rise + fall) / 2, rise, fall


def on_grid(time, wave, start, step, count):
    """The wave interpolated at start + m step for m = 0 .. count - 1."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if np.any(np.diff(time) < 0):
        raise MeasureError("grid: time is not increasing")
    grid = start + step * np.arange(count)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError(f"grid: {grid[0]:.4g} to {grid[-1]:.4g} s lies outside the run "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(grid, time, wave)


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------

def code_decoder(name, node, active_low):
    """B sources that split a swept code source into seven gate levels."""
    lines = []
    for bit in range(7):
        fraction = f"(floor(V({node})/{2 ** bit}) - 2*floor(V({node})/{2 ** (bit + 1)}))"
        level = f"(1 - {fraction})" if active_low else fraction
        lines.append(f"B{name}{bit} {name}{bit} 0 V = {{vdd}}*{level}")
    return lines


def fixed_code(name, code, active_low):
    lines = []
    for bit in range(7):
        high = bool(code >> bit & 1) != active_low
        lines.append(f"V{name}{bit} {name}{bit} 0 {'{vdd}' if high else '0'}")
    return lines


def peak_to_peak(time, wave, start, stop):
    """Peak to peak of a wave between two times, in volts, the ends interpolated."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise MeasureError("peak to peak: time and wave differ in length or are empty")
    if not np.isfinite(time).all() or not np.isfinite(wave).all() or np.any(np.diff(time) < 0):
        raise MeasureError("peak to peak: values not finite or time not increasing")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"peak to peak: window {start:.4g} to {stop:.4g} s lies outside "
                           f"the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside],
                             [np.interp(stop, time, wave)]))
    return float(values.max() - values.min())


def pwl(points):
    return "PWL(" + " ".join(f"{time:.4e} {level}" for time, level in points) + ")"


def ffe_nets(code):
    sel = ["vddd" if k <= code else "0" for k in range(1, 9)]
    selb = ["0" if k <= code else "vddd" for k in range(1, 9)]
    return " ".join(sel + selb)


def release_nets(codes):
    return " ".join("vddd" if code >> bit & 1 else "0" for code in codes for bit in range(2))


MISSION_ACTIVE = "vddd vddd vddd vddd"     # group_active, every group driving


def park_nodesets(predrv, vdd):
    """The pre-driver's parking stage at its mission levels, for .nodeset."""
    return f"v({predrv}.n1)=0 v({predrv}.p1)={vdd} v({predrv}.up)=0"


def driver_instance(sel, release, active=MISSION_ACTIVE):
    """The driver, every group active unless active names other nets."""
    return [f"Xdrv dm dmb dp dpb {sel}",
            "+ pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6",
            "+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6",
            f"+ {release} {active} padp padn vddd 0 driver"]


def instances(cell):
    """Words of every drv_side.sp instance of a cell."""
    found = []
    for line in (ROOT / "spice" / "drv_side.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and cell in words:
            found.append(words)
    if not found:
        raise MeasureError(f"spice/drv_side.sp: no {cell} instance found")
    return found


def release_nodesets(predrv, vdd, code=None):
    """The release loads' channel nodes at their rails (NMOS loads at vss,
    PMOS loads at vddd) and, with the pre-driver's release code, the
    complements of its bits, for .nodeset. Without the channel nodes an
    operating point with the PMOS loads switched on falls into gmin stepping,
    and without the complements it takes three times the iterations."""
    levels = (f"v({predrv}.c0)=0 v({predrv}.c1)=0 "
              f"v({predrv}.d0)={vdd} v({predrv}.d1)={vdd}")
    if code is not None:
        for bit in range(2):
            levels += f" v({predrv}.rel{bit}b)={0 if code >> bit & 1 else vdd}"
    return levels


def release_code(words, codes):
    """The release code of one predrv instance, from the group of its rel0 net."""
    if codes is None:
        return None
    found = re.fullmatch(r"g(\d)rel0", words[2])
    if not found or int(found.group(1)) >= len(codes):
        raise MeasureError(f"spice/drv_side.sp: {words[0]} takes rel0 from {words[2]}, "
                           "not a group's release net")
    return codes[int(found.group(1))]


def driver_nodesets(release=None):
    """Pre-driver inputs and outputs of both sides at their levels for dm high,
    and the parking stage's and release loads' inner nodes at their mission
    levels. release holds the groups' release codes where they are known."""
    lines = []
    for side, level_in, level_out in (("xsidep", "{vdd}", "0"), ("xsiden", "0", "{vdd}")):
        for words in instances("predrv"):
            inner = f"xdrv.{side}.{words[0].lower()}"
            lines.append(f".nodeset v(xdrv.{side}.{words[1]})={level_in} "
                         f"v(xdrv.{side}.{words[4]})={level_out} "
                         + park_nodesets(inner, "{vdd}") + " "
                         + release_nodesets(inner, "{vdd}", release_code(words, release)))
    return lines


def leg_nodesets(leg, words, bit, pad, pcode, ncode, vdd):
    """One sst_leg's inner nodes at their static levels, for .nodeset. leg is
    the instance's flattened name, words its drv_side.sp line, bit 1 when
    its input is low (pull-up on) and pad the pad level in volts.

    The leg and slot nodes sit at the pad. A slot's middle node follows its
    data FET's rail when that FET is on or the slot is off, and the pad
    through the enable when the data FET is off and the slot is on."""
    levels = [f"v({leg}.leg)={pad:.4g}"]
    levels += [f"v({leg}.slot{slot})={pad:.4g}" for slot in range(4)]
    for slot, net in enumerate(words[2:6]):
        enabled = pcode >> int(net[len("pcodeb"):]) & 1
        level = pad if enabled and not bit else vdd
        levels.append(f"v({leg}.ps{slot})={level:.4g}")
    for slot, net in enumerate(words[6:10]):
        enabled = ncode >> int(net[len("ncode"):]) & 1
        level = pad if enabled and bit else 0.0
        levels.append(f"v({leg}.ns{slot})={level:.4g}")
    return ".nodeset " + " ".join(levels)


def slot_shunts():
    """1 Gohm from every trim slot node of the driver to its enable's rail,
    which is the enable's bulk terminal (the rail of its side)."""
    slots = []
    for line in (ROOT / "spice" / "sst_leg.sp").read_text().splitlines():
        words = line.split()
        if (len(words) > 4 and words[0].lower().startswith("n")
                and re.fullmatch(r"[pn]t\d", words[2])):
            slots.append((words[1], "vddd" if words[4] == "vddd" else "0"))
    if not slots:
        raise MeasureError("spice/sst_leg.sp: no trim slot found")
    # A top-level element reaches a node inside a subcircuit by its
    # flattened name, so the shunts need no change to the driver.
    lines = []
    for side in ("xsidep", "xsiden"):
        for words in instances("sst_leg"):
            leg = words[0].lower()
            for node, rail in slots:
                lines.append(f"Rshunt_{side}_{leg}_{node} xdrv.{side}.{leg}.{node} {rail} 1e9")
    return lines


DATABUF = ["* Two inverters of about the qmux output strength give the data real",
           "* edges and a real source impedance.",
           ".subckt databuf a y vdd vss",
           "Nn1 m a vss vss nmos_rvt l=21n nfin=2",
           "Np1 m a vdd vdd pmos_rvt l=21n nfin=2",
           "Nn2 y m vss vss nmos_rvt l=21n nfin=4",
           "Np2 y m vdd vdd pmos_rvt l=21n nfin=4",
           ".ends databuf",
           ""]


FROM_REST = ("* The run starts from rest and settles before the first change, because\n"
             "* the operating point of the driver with its pre-drivers failed at tt.")


def head(title, paths, driver=False, channel=False):
    lines = [title, f".include {paths['header']}", f".include {paths['netlist']}"]
    if driver:
        lines += [f".include {ROOT}/spice/drv_side.sp", f".include {ROOT}/spice/driver.sp"]
    if channel:
        lines.append(f".include {ROOT}/bench/channel.sp")
    return lines + [""]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def deck_replica(paths, side, pcode=None):
    """PU sweep with sel low, or PD sweep with sel high and the PU copy at pcode."""
    lines = head(f"measure replica {side}", paths)
    lines += ["Vvdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Rref rref 0 {600*rref_scale}"]
    if side == "pu":
        lines += ["Vsel sel 0 0", "Vselb selb 0 {vdd}", "Vpcode pcode 0 0.5", "Vncode ncode 0 0.5"]
        lines += code_decoder("pcodeb", "pcode", True) + fixed_code("ncode", 0, False)
        sweep = "vpcode"
    else:
        lines += ["Vsel sel 0 {vdd}", "Vselb selb 0 0", "Vncode ncode 0 0.5"]
        lines += fixed_code("pcodeb", pcode, True) + code_decoder("ncode", "ncode", False)
        sweep = "vncode"
    lines += ["Xrep pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6",
              "+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6",
              "+ sel selb en rref cmp_in cmp_ref vdd 0 replica",
              ".option reltol=1e-4",
              ".control", "set wr_singlescale",
              f"dc {sweep} 0.5 127.5 1",
              f"wrdata rep_{side}.txt v(cmp_in) v(cmp_ref)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_impedance(paths, pcode_fixed, ncode_fixed):
    """pcode sweep at a fixed ncode, then ncode sweep at a fixed pcode."""
    lines = head("measure impedance", paths, driver=True)
    lines += ["Vvddd vddd 0 {vdd}",
              "Vdm dm 0 {vdd}", "Vdmb dmb 0 0", "Vdp dp 0 0", "Vdpb dpb 0 {vdd}",
              f"Vpcode pcode 0 {pcode_fixed + 0.5}",
              f"Vncode ncode 0 {ncode_fixed + 0.5}"]
    lines += code_decoder("pcodeb", "pcode", True) + code_decoder("ncode", "ncode", False)
    # Every release switch is on, so that no load node floats in the DC solution.
    lines += driver_instance(ffe_nets(0), release_nets((3, 3, 3, 3)))
    lines += ["Rload padp padn 100", ""]
    # A slot whose enable and data devices are both off floats in DC, and
    # the sweep failed on it at ss_cold and ff_cold. The shunts hold those
    # nodes, the nodesets start the pre-drivers at their logic levels, and
    # 10 uV of settling is a 5e-5 error in z.
    lines += slot_shunts() + driver_nodesets((3, 3, 3, 3))
    lines += [".option vntol=1e-5 abstol=1e-10",
              ".control", "set wr_singlescale",
              "dc vpcode 0.5 127.5 1",
              "wrdata z_pu.txt v(vddd) v(padp) v(padn)",
              f"alter vpcode dc = {pcode_fixed + 0.5}",
              "dc vncode 0.5 127.5 1",
              "wrdata z_pd.txt v(vddd) v(padp) v(padn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_transient(paths, pcode, ncode):
    """Square wave through the data buffers, FFE code 0, release codes 0 to 3."""
    lines = head("measure transient", paths, driver=True)
    up, down = DATA_RISE, DATA_FALL
    later_up, later_down = DATA_RISE + UI, DATA_FALL + UI

    def wave(start, stop, rising_first):
        low, high = ("0", "{vdd}") if rising_first else ("{vdd}", "0")
        return pwl([(0.0, low), (start, low), (start + DATA_EDGE, high),
                    (stop, high), (stop + DATA_EDGE, low)])

    lines += DATABUF + [
              "Vvddd vddd 0 {vdd}",
              f"Vsm srcm 0 {wave(up, down, True)}",
              f"Vsmb srcmb 0 {wave(up, down, False)}",
              f"Vsp srcp 0 {wave(later_up, later_down, True)}",
              f"Vspb srcpb 0 {wave(later_up, later_down, False)}"]
    for name in ("m", "mb", "p", "pb"):
        lines += [f"Rs{name} src{name} in{name} {DATA_SOURCE:g}",
                  f"Xb{name} in{name} d{name} vddd 0 databuf"]
    lines += fixed_code("pcodeb", pcode, True) + fixed_code("ncode", ncode, False)
    lines += driver_instance(ffe_nets(0), release_nets((0, 1, 2, 3)))
    gates = " ".join(f"v(xdrv.xsidep.g{g}main_gate)" for g in range(GROUPS))
    lines += ["Rload padp padn 100",
              "* A 1 Gohm shunt holds the release-load nodes whose switches are off.",
              ".option rshunt=1e9", FROM_REST,
              ".control", "set wr_singlescale",
              f"tran {TRAN_STEP:.1e} {TRAN_STOP:.4e} 0 {TRAN_STEP:.1e} uic",
              f"wrdata transient.txt v(padp)-v(padn) {gates}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_step(paths, impedance, vdd):
    """Differential step through impedance, both pads and the channel."""
    middle = vdd / 2
    top, bottom = middle + STEP_SWING, middle - STEP_SWING
    start, end = STEP_START, STEP_START + STEP_EDGE
    stop = STEP_START + STEP_EDGE / 2 + STEP_DT * STEP_SAMPLES + 10e-12
    lines = head(f"measure step {impedance:g} ohm", paths, channel=True)
    lines += [f"Vsp srcp 0 PWL(0 {middle:.6g} {start:.4e} {middle:.6g} {end:.4e} {top:.6g})",
              f"Vsn srcn 0 PWL(0 {middle:.6g} {start:.4e} {middle:.6g} {end:.4e} {bottom:.6g})",
              f"Rsp srcp padp {impedance:g}",
              f"Rsn srcn padn {impedance:g}",
              "Xpadp padp 0 pad",
              "Xpadn padn 0 pad",
              "Xchp padp farp channel",
              "Xchn padn farn channel",
              "Xfar farp farn farend",
              ".control", "set wr_singlescale",
              f"tran {STEP_MAX:.1e} {stop:.4e} 0 {STEP_MAX:.1e}",
              "wrdata step.txt v(farp)-v(farn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def release_reset(path=ROOT / "rtl" / "gert_pkg.sv"):
    """Release codes of groups 0 to 3 from the logic's RELEASE_RESET."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    found = re.search(r"RELEASE_RESET\s*=\s*8'h([0-9a-fA-F]{2})\s*;", text)
    if not found:
        raise MeasureError(f"{path}: no RELEASE_RESET = 8'hXX")
    value = int(found.group(1), 16)
    return tuple(value >> (2 * group) & 3 for group in range(GROUPS))


def cards(path):
    """Element cards of a SPICE file, continuation lines joined, comments dropped."""
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+" and found:
            found[-1] += words[1:]
        else:
            found.append(words)
    return found


def subckt_ports(path, name):
    """Port names of a .subckt in a netlist, parameters left out."""
    for words in cards(path):
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise MeasureError(f"{path}: no .subckt {name}")


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

class Runner:
    """Runs decks in their own subfolders, at most JOBS at once."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.slots = threading.BoundedSemaphore(JOBS)
        self.spiceinit = corner.spiceinit()
        self.cpu = {}

    def run(self, name, text):
        place = self.folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / ".spiceinit").write_text(self.spiceinit)
        (place / f"{name}.sp").write_text(text)
        with self.slots:
            with open(place / f"{name}.log", "w") as log:
                process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=place,
                                           stdout=log, stderr=subprocess.STDOUT)
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        if process.returncode != 0:
            raise MeasureError(f"{name}: ngspice exited {process.returncode}, "
                               f"see {place}/{name}.log")
        check_log((place / f"{name}.log").read_text(), f"{place}/{name}.log")
        return place


# ---------------------------------------------------------------------------
# Measurement steps
# ---------------------------------------------------------------------------

def measure_replica(runner, paths, vdd):
    place = runner.run("replica_pu", deck_replica(paths, "pu"))
    pu = read_table(place / "rep_pu.txt", 3, CODES)
    check_rails(pu[:, 1:], 0.0, vdd, "replica_pu")
    pcode = pu_balance(pu[:, 1], pu[:, 2])
    place = runner.run("replica_pd", deck_replica(paths, "pd", pcode))
    pd = read_table(place / "rep_pd.txt", 3, CODES)
    check_rails(pd[:, 1:], 0.0, vdd, "replica_pd")
    ncode = pd_balance(pd[:, 1], pd[:, 2])
    return {"rep_pu": pu[:, 1], "rep_pu_ref": float(pu[:, 2].mean()),
            "rep_pd": pd[:, 1], "rep_pd_ref": float(pd[:, 2].mean()),
            "rep_pd_pcode": pcode, "rep_ncode": ncode}


def measure_impedance(runner, paths, vdd, pcode, ncode):
    place = runner.run("impedance", deck_impedance(paths, pcode, ncode))
    result = {}
    for side, column in (("pu", 0), ("pd", 1)):
        table = read_table(place / f"z_{side}.txt", 4, CODES)
        check_rails(table[:, 2:], 0.0, vdd, "impedance")
        result[f"z_{side}"] = impedances(table[:, 1], table[:, 2], table[:, 3])[column]
    result["meas_pcode"] = nearest(result["z_pu"], Z_TARGET)
    result["meas_ncode"] = nearest(result["z_pd"], Z_TARGET)
    return result


def deck_level(paths, vdd, pcode, ncode, code, level, data, nodesets):
    """Operating point of the whole driver (driver.sp) in one static data state."""
    lines = head(f"measure level, FFE code {code}, {level} bit", paths, driver=True)
    lines += ["Vvddd vddd 0 {vdd}"]
    lines += [f"V{name} {name} 0 {'{vdd}' if bit else '0'}" for name, bit in data.items()]
    lines += fixed_code("pcodeb", pcode, True) + fixed_code("ncode", ncode, False)
    # Every release switch is on, so that no load node floats in the DC solution.
    lines += driver_instance(ffe_nets(code), release_nets((3, 3, 3, 3)))
    lines += ["Rload padp padn 100", ""]
    lines += nodesets
    lines += ["* A release load whose switches are off floats in DC.",
              ".option rshunt=1e9",
              ".control", "set wr_singlescale", "op",
              "wrdata pads.txt v(padp) v(padn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_level(path, vdd):
    """Pad p less pad n of one operating point, pad p high."""
    table = read_table(path, 3, rows=1)
    padp, padn = table[0, 1:]
    check_rails(table[0, 1:], 0.0, vdd, str(path))
    if padp <= padn:
        raise MeasureError(f"{path}: pad p at {padp:.4f} V is not above pad n at {padn:.4f} V")
    return float(padp - padn)


def measure_levels(runner, paths, vdd, pcode, ncode):
    """Settled pad levels of every FFE code, dm high, as operating points of
    the driver as wired in driver.sp.

    rl.nodesets starts each point; rl imports this module, so it is imported
    here. Run as a script, this module is __main__ and rl holds a second
    copy of it with its own MeasureError."""
    import rl
    trans, steady = [], []
    try:
        for code in range(FFE_CODES):
            for level, values in (("trans", trans), ("steady", steady)):
                data = rl.data_levels(level, "high")
                nodesets = rl.nodesets(data, code, pcode, ncode, vdd, (3, 3, 3, 3))
                place = runner.run(f"levels_code{code}_{level}",
                                   deck_level(paths, vdd, pcode, ncode, code, level, data,
                                              nodesets))
                values.append(read_level(place / "pads.txt", vdd))
    except rl.MeasureError as error:
        raise MeasureError(f"levels: {error}") from None
    result = {"v_trans": np.array(trans), "v_steady": np.array(steady)}
    if np.any(result["v_trans"] <= 0) or np.any(result["v_steady"] <= 0):
        raise MeasureError("levels: pad p is not above pad n at every FFE code")
    return result


def measure_transient(runner, paths, vdd, pcode, ncode):
    place = runner.run("transient", deck_transient(paths, pcode, ncode))
    table = read_table(place / "transient.txt", 2 + GROUPS)
    time, pad, gates = table[:, 0], table[:, 1], table[:, 2:]
    check_rails(gates, -0.1 * vdd, 1.1 * vdd, "transient")
    for start in (DATA_RISE, DATA_FALL):
        end = start - SETTLE_GUARD
        drift = abs(value_at(time, pad, end) - value_at(time, pad, end - LEVEL_SETTLED))
        if drift > LEVEL_DRIFT:
            raise MeasureError(f"transient: pad moves {drift * 1e3:.3f} mV in the "
                               f"{LEVEL_SETTLED * 1e12:.0f} ps before {end:.4g} s")
    edge, rise, fall = edge_2080(time, pad, DATA_RISE, DATA_FALL)
    half = vdd / 2
    falls = [crossing(time, gates[:, g], half, False, DATA_RISE) for g in range(GROUPS)]
    rises = [crossing(time, gates[:, g], half, True, DATA_FALL) for g in range(GROUPS)]
    delays = np.array([(falls[g] - falls[0] + rises[g] - rises[0]) / 2 for g in range(GROUPS)])
    return {"edge_2080": edge, "edge_rise": rise, "edge_fall": fall, "group_delay": delays,
            "group_delay_fall": np.array(falls) - falls[0],
            "group_delay_rise": np.array(rises) - rises[0]}


def measure_step(runner, paths, vdd, index):
    impedance = STEP_Z[index]
    place = runner.run(f"step{index}", deck_step(paths, impedance, vdd))
    table = read_table(place / "step.txt", 2)
    start = STEP_START + STEP_EDGE / 2
    return on_grid(table[:, 0], table[:, 1], start, STEP_DT, STEP_SAMPLES)


def need_comparator(netlist):
    """A netlist without sa_comp cannot give the comparator's parameters, and
    the model has no stand-in for them, so it fails."""
    try:
        subckt_ports(netlist, "sa_comp")
    except MeasureError:
        raise MeasureError(f"{netlist}: no .subckt sa_comp, so the comparator's offsets and "
                           "decision time cannot be measured") from None


def measure_comparator(header, netlist, folder):
    """sa_comp's systematic offsets at both common modes and its decision time,
    from bench/comp.py; a netlist without sa_comp fails."""
    need_comparator(netlist)
    # Imported here, because comp imports this module. Run as a script, this
    # module is __main__ and comp holds a second copy with its own MeasureError.
    import comp
    try:
        result = comp.comp_params(header, netlist, folder, nominal=True)
    except comp.MeasureError as error:
        raise MeasureError(f"comparator: {error}") from None
    return {"offset_pu": result["offset_pu_v"], "offset_pd": result["offset_pd_v"],
            "decision": result["decision_s"], "cpu": result["cpu_s"]}


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def format_params(comments, entries):
    """Comment lines, then one 'name index value' line for every value."""
    lines = [f"# {comment}" for comment in comments]
    for name, values in entries:
        for index, value in enumerate(np.atleast_1d(np.asarray(values, dtype=float))):
            if not np.isfinite(value):
                raise MeasureError(f"params: {name} {index} is not finite")
            lines.append(f"{name} {index} {value:.9g}")
    return "\n".join(lines) + "\n"


def measure(header, netlist, folder, corner_name=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = read_header(header)
    vdd = params["vdd"]
    paths = {"header": Path(header).resolve(), "netlist": Path(netlist).resolve()}
    if not paths["netlist"].is_file():
        raise MeasureError(f"{netlist}: no such netlist")
    need_comparator(paths["netlist"])      # before any run
    runner = Runner(folder)

    with ThreadPoolExecutor(max_workers=2 + len(STEP_Z)) as pool:
        steps = [pool.submit(measure_step, runner, paths, vdd, i) for i in range(len(STEP_Z))]
        replica = measure_replica(runner, paths, vdd)
        balance = (replica["rep_pd_pcode"], replica["rep_ncode"])
        driver = measure_impedance(runner, paths, vdd, *balance)
        codes = (driver["meas_pcode"], driver["meas_ncode"])
        levels = pool.submit(measure_levels, runner, paths, vdd, *codes)
        transient = pool.submit(measure_transient, runner, paths, vdd, *codes)
        levels, transient = levels.result(), transient.result()
        steps = [step.result() for step in steps]

    # comp_params runs its own decks, so it waits for the two slots to clear
    comparator = measure_comparator(paths["header"], paths["netlist"], folder / "comparator")
    cpu = sum(runner.cpu.values()) + comparator["cpu"]

    name = corner_name or os.environ.get("SIGNOFF_CORNER") or f"the corner of {header}"
    place = os.path.relpath(folder, ROOT) if folder.is_relative_to(ROOT) else str(folder)
    comments = [f"generated by bench/measure.py at {name}; regenerate from the project root with "
                f"python3 bench/measure.py --corner {name} {place} "
                f"and copy {place}/params.txt",
                f"vdd {vdd:g} V, res_scale {params['res_scale']:g}, "
                f"rref_scale {params['rref_scale']:g}, temp {params.get('temp', float('nan')):g} C",
                f"z_pu at ncode {balance[1]} and z_pd at pcode {balance[0]}, "
                "the replica's balance codes",
                "supply currents and the vddd tank are not measured here (bench/supply.py)",
                "comparator offsets and decision time from bench/comp.py",
                f"ngspice CPU {cpu:.1f} s"]
    entries = [("vddd", vdd), ("ui", UI),
               ("z_pu", driver["z_pu"]), ("z_pd", driver["z_pd"]),
               ("meas_pcode", driver["meas_pcode"]), ("meas_ncode", driver["meas_ncode"]),
               ("v_trans", levels["v_trans"]), ("v_steady", levels["v_steady"]),
               ("edge_2080", transient["edge_2080"]), ("group_delay", transient["group_delay"]),
               ("rep_rref", RREF * params["rref_scale"]), ("rep_rmid", RMID * params["res_scale"]),
               ("rep_pu", replica["rep_pu"]), ("rep_pu_ref", replica["rep_pu_ref"]),
               ("rep_pd", replica["rep_pd"]), ("rep_pd_ref", replica["rep_pd_ref"]),
               ("rep_pd_pcode", replica["rep_pd_pcode"]),
               ("step_z", STEP_Z), ("step_dt", STEP_DT)]
    entries += [(f"step{i}", step) for i, step in enumerate(steps)]
    entries += [("cmp_offset_pu", comparator["offset_pu"]),
                ("cmp_offset_pd", comparator["offset_pd"]),
                ("cmp_decision", comparator["decision"])]
    (folder / "params.txt").write_text(format_params(comments, entries))

    summary = {"rep_pcode": replica["rep_pd_pcode"], "rep_ncode": replica["rep_ncode"],
               "meas_pcode": driver["meas_pcode"], "meas_ncode": driver["meas_ncode"],
               "z_pu_meas_ohm": driver["z_pu"][driver["meas_pcode"]],
               "z_pd_meas_ohm": driver["z_pd"][driver["meas_ncode"]],
               "z_pu_rep_ohm": driver["z_pu"][replica["rep_pd_pcode"]],
               "z_pd_rep_ohm": driver["z_pd"][replica["rep_ncode"]],
               "v_trans0_v": levels["v_trans"][0], "v_trans8_v": levels["v_trans"][8],
               "v_steady0_v": levels["v_steady"][0], "v_steady8_v": levels["v_steady"][8],
               "edge_2080_ps": transient["edge_2080"] * 1e12,
               "edge_rise_ps": transient["edge_rise"] * 1e12,
               "edge_fall_ps": transient["edge_fall"] * 1e12}
    for g in range(GROUPS):
        summary[f"group_delay{g}_ps"] = transient["group_delay"][g] * 1e12
        summary[f"group_delay{g}_fall_ps"] = transient["group_delay_fall"][g] * 1e12
        summary[f"group_delay{g}_rise_ps"] = transient["group_delay_rise"][g] * 1e12
    for i, step in enumerate(steps):
        summary[f"step{i}_final_v"] = step[-1]
    summary["cmp_offset_pu_mv"] = comparator["offset_pu"] * 1e3
    summary["cmp_offset_pd_mv"] = comparator["offset_pd"] * 1e3
    summary["cmp_decision_ps"] = comparator["decision"] * 1e12
    summary["cpu_comparator_s"] = comparator["cpu"]
    for run, seconds in runner.cpu.items():
        summary[f"cpu_{run}_s"] = seconds
    summary["cpu_s"] = cpu
    return summary


def prepare(name, folder, cells=LEAVES):
    """Header and leaf netlist of one corner, as signoff would hand them over."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "netlist.spice"
    header.write_text(corner.header(name))
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells))
    return header, netlist


def main(argv):
    try:
        if len(argv) == 3 and argv[0] == "--corner":
            header, netlist = prepare(argv[1], argv[2])
            summary = measure(header, netlist, argv[2], argv[1])
        elif len(argv) == 3:
            summary = measure(*argv)
        else:
            raise SystemExit(__doc__)
    except MeasureError as error:
        raise SystemExit(f"measure: {error}")
    for name, value in summary.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
