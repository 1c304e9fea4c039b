#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossed.py : crossed corners beyond the locked table
# ---------------------------------------------------------------------------
"""usage: crossed.py CROSSING                  print the ngspice header
       crossed.py --list                    names of the crossings
       crossed.py run CROSSING BENCH [...]  run benches, one ngspice at a time

BENCH is a deck in bench/ (clocks_tb), `measure`, `supply`, or a command
bench of signoff/gert.toml (comp, cal, rl, deemph, release, bounce, ibal).
`supply` runs bench/supply.py on the parameter file of the crossing's measure
run, so measure goes first. Each run lands in build/run/crossed/CROSSING/BENCH
and prints its figures as `name = number`."""
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path.insert(0, str(BENCH))

import corner   # noqa: E402
import measure  # noqa: E402

RUN_ROOT = ROOT / "build" / "run" / "crossed"
CONFIG   = ROOT / "signoff" / "gert.toml"

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
# rref_scale is taken against res_scale: 0.99 where the passives are slow,
# 1.01 where they are fast. The last two crossings are the slow and fast
# locked corners with only the reference flipped, which moves the codes
# toward the ends of their range.
PASSIVES = {
    "slow":    {"res_scale": 1.2, "cap_scale": 1.2, "wire_scale": 1.0, "rref_scale": 0.99},
    "nominal": {"res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0, "rref_scale": 1.0},
    "fast":    {"res_scale": 0.8, "cap_scale": 0.8, "wire_scale": 1.0, "rref_scale": 1.01},
}

#  name                   process  temp  vdd     passives
CROSSINGS = {
    "ss_cold_vhigh":       ("ss",  0,    0.735,  "slow"),
    "ss_cold_rcfast":      ("ss",  0,    0.665,  "fast"),
    "ff_hot_vlow_rcslow":  ("ff",  105,  0.665,  "slow"),
    "ff_cold_vlow_rcslow": ("ff",  0,    0.665,  "slow"),
    "tt_cold_vlow":        ("tt",  0,    0.665,  "nominal"),
    "tt_hot_vlow":         ("tt",  105,  0.665,  "nominal"),
    "ss_hot_rreflow":      ("ss",  105,  0.665,  "slow"),
    "ff_cold_rrefhigh":    ("ff",  0,    0.735,  "fast"),
}

LOG_FAULTS = re.compile(r"^error( |:|$)|fatal|aborted|timestep too small|"
                        r"could not be simulated|no convergence", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$",
                    re.IGNORECASE | re.MULTILINE)


def crossing(name):
    if name not in CROSSINGS:
        raise SystemExit(f"crossed.py: no crossing named {name}")
    process, temp, vdd, passives = CROSSINGS[name]
    return {"name": name, "process": process, "temp": temp, "vdd": vdd,
            "params": dict(PASSIVES[passives])}


def header(name):
    entry = crossing(name)
    model = f"{corner.PDK_ROOT}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm"
    lines = [f"* {name}", f".include {model}", f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def command_benches():
    with open(CONFIG, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table.get("bench", [])}


def folder_for(name, bench):
    place = RUN_ROOT / name / bench
    if place.exists():
        shutil.rmtree(place)
    place.mkdir(parents=True)
    (place / "header.spice").write_text(header(name))
    (place / ".spiceinit").write_text(corner.spiceinit())
    return place


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(name, bench, place):
    """A bench/*_tb.sp deck, as bench/run_deck.sh runs it."""
    (place / "spice").symlink_to(ROOT / "spice")
    with open(place / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", str(BENCH / f"{bench}.sp")], cwd=place,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = (place / "run.log").read_text(errors="replace")
    faults = LOG_FAULTS.findall(text)
    return status, text, faults


def run_leaves(name, place, script, arguments):
    """A python step on the crossing's header and a netlist of measure.LEAVES,
    with measure.JOBS at 1 and SIGNOFF_CORNER naming the crossing."""
    netlist = place / "netlist.spice"
    # measure.py's own leaf list, so that a cell it gains (sa_comp) is not missed
    netlist.write_text("".join((ROOT / "spice" / f"{leaf}.sp").read_text()
                               for leaf in measure.LEAVES))
    # measure.py runs two ngspice at once by default, and JOBS = 1 keeps it to one
    prefix = "import sys; sys.path.insert(0, sys.argv[1]); import measure; measure.JOBS = 1; "
    environment = dict(os.environ, SIGNOFF_CORNER=name)
    with open(place / "run.log", "w") as log:
        status = subprocess.run([sys.executable, "-c", prefix + script, str(BENCH),
                                 str(place / "header.spice"), str(netlist), str(place)]
                                + arguments,
                                cwd=ROOT, env=environment,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = (place / "run.log").read_text(errors="replace")
    return status, text, []


def run_measure(name, place):
    """measure.py on the crossing's header, its ngspice runs one at a time."""
    return run_leaves(name, place, "measure.main(sys.argv[2:])", [])


def run_supply(name, place):
    """supply.py on the crossing's header, merged with the crossing's measure
    parameters so that the model's vddd bounce is printed as well."""
    measured = RUN_ROOT / name / "measure" / "params.txt"
    if not measured.is_file():
        text = f"crossed.py: {measured} missing, run measure at {name} first\n"
        (place / "run.log").write_text(text)
        return 1, text, []
    return run_leaves(name, place, "import supply; supply.main(sys.argv[2:])",
                      ["--params", str(measured)])


def run_command(name, bench, entry, place):
    """A command bench with the environment that signoff hands over."""
    netlist = place / "netlist.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text()
                               for cell in entry.get("cell", [])))
    values = crossing(name)
    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(place / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(place),
                       SIGNOFF_CORNER=name,
                       SIGNOFF_VDD=str(values["vdd"]),
                       SIGNOFF_TEMP=str(values["temp"]))
    words = entry["command"].split()
    # The benches take their parallel runs from measure.JOBS, so it is set
    # to 1 before the script imports measure.
    script = ("import runpy, sys; sys.path.insert(0, sys.argv[1]); import measure; "
              "measure.JOBS = 1; sys.argv = sys.argv[2:]; "
              "runpy.run_path(sys.argv[0], run_name='__main__')")
    with open(place / "run.log", "w") as log:
        status = subprocess.run([sys.executable, "-c", script, str(BENCH)] + words[1:],
                                cwd=ROOT, env=environment,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = (place / "run.log").read_text(errors="replace")
    return status, text, []


def run(name, bench):
    crossing(name)
    commands = command_benches()
    deck = BENCH / f"{bench}.sp"
    command = bench in commands and (ROOT / commands[bench]["command"].split()[1]).is_file()
    if bench not in ("measure", "supply") and not deck.is_file() and not command:
        raise SystemExit(f"crossed.py: no bench {bench}")

    place = folder_for(name, bench)
    start = child_cpu()
    if bench == "measure":
        status, text, faults = run_measure(name, place)
    elif bench == "supply":
        status, text, faults = run_supply(name, place)
    elif deck.is_file():
        status, text, faults = run_deck(name, bench, place)
    else:
        status, text, faults = run_command(name, bench, commands[bench], place)
    cpu = child_cpu() - start

    figures = FIGURE.findall(text)
    lines = [f"{key} = {value}" for key, value in figures]
    verdict = "ok"
    if status != 0:
        verdict = f"exit {status}"
    elif faults:
        verdict = f"log fault: {faults[0]}"
    elif not figures:
        verdict = "no figures"
    lines += [f"cpu_s = {cpu:.1f}", f"# {name} {bench}: {verdict}"]
    (place / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    return verdict == "ok"


def main(argv):
    if argv[:1] == ["--list"]:
        print("\n".join(CROSSINGS))
    elif argv[:1] == ["run"] and len(argv) >= 3:
        failed = [bench for bench in argv[2:] if not run(argv[1], bench)]
        if failed:
            raise SystemExit(f"crossed.py: {argv[1]}: {' '.join(failed)} failed")
    elif len(argv) == 1:
        sys.stdout.write(header(argv[0]))
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
