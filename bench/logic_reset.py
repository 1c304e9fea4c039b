#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_reset.py : Icarus reset test of the logic
# ---------------------------------------------------------------------------
"""Builds rtl/tb/reset_tb.sv with the logic in Icarus, runs it in a folder of
its own and prints unknown_outputs and word_order_errors."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
FIGURES = ("unknown_outputs", "word_order_errors")


def sources(rtl=RTL):
    """The logic's files in compile order, taken from gert_logic.f."""
    rtl = Path(rtl)
    names = [line.strip() for line in (rtl / "gert_logic.f").read_text().splitlines()
             if line.strip() and not line.startswith("//")]
    files = [rtl / Path(name).name for name in names]
    missing = [str(path) for path in files if not path.is_file()]
    if not files or missing:
        raise RuntimeError(f"logic sources missing: {', '.join(missing) or 'empty list'}")
    return files


def run(command, folder, log_name, timeout):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except FileNotFoundError as error:
        raise RuntimeError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"{command[0]} ran over {timeout} s") from error
    (Path(folder) / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited {result.returncode}, see {folder}/{log_name}")
    return result.stdout


def parse(text):
    """The two figures of the testbench; a missing or repeated one is an error."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"reset test printed {len(found)} values of {name}")
        figures[name] = int(found[0])
    return figures


def reset_test(folder, rtl=RTL, timeout=300):
    """Compile and run the reset test in folder; returns its figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = Path(rtl) / "tb" / "reset_tb.sv"
    if not bench.is_file():
        raise RuntimeError(f"{bench} is missing")
    image = folder / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources(rtl)]
        + [str(bench)], folder, "compile.log", timeout)
    return parse(run(["vvp", "-n", str(image)], folder, "reset.log", timeout))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--rtl", default=str(RTL), help="logic source folder")
    args = parser.parse_args(argv)
    try:
        figures = reset_test(args.folder, args.rtl)
    except RuntimeError as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
