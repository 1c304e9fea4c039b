#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fincheck.py : whole-fin check of every FinFET in SPICE files
# ---------------------------------------------------------------------------
"""BSIM-CMG accepts a fractional nfin without a word, so every FinFET
instance is read here: nfin must be a whole number of at least one, given
as a literal or as a subcircuit parameter whose default and every value
passed to it are whole numbers.  m, where given, must be a whole number too."""
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^\s*n\w*\s", re.IGNORECASE)
FINFET = re.compile(r"\b[np]mos_\w+\b", re.IGNORECASE)
ASSIGN = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


def logical_lines(text):
    """Join '+' continuations and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]\s|\s[$;]$", raw)[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def whole(text):
    """A whole number of at least one, or None when it is not one."""
    try:
        value = float(text)
    except ValueError:
        return None
    return int(value) if value >= 1 and value == int(value) else None


def check(paths):
    """Return a list of findings; an empty list means every fin is whole."""
    findings = []
    defaults = {}
    uses = []
    passed = []
    for path in paths:
        subckt = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                subckt = words[1].lower()
                defaults[subckt] = {k.lower(): v for k, v in ASSIGN.findall(line)}
            elif head == ".ends":
                subckt = None
            elif head.startswith("x"):
                target = [w for w in words[1:] if "=" not in w][-1].lower()
                passed.append((path, target, {k.lower(): v for k, v in ASSIGN.findall(line)}))
            elif DEVICE.match(line) and FINFET.search(line):
                values = {k.lower(): v for k, v in ASSIGN.findall(line)}
                if "nfin" not in values:
                    findings.append(f"{path}: {words[0]} has no nfin")
                    continue
                for key in ("nfin", "m"):
                    if key not in values:
                        continue
                    value = values[key]
                    if value.startswith("{"):
                        name = value.strip("{} ").lower()
                        if not re.fullmatch(r"\w+", name):
                            findings.append(f"{path}: {words[0]} {key}={value} is an expression")
                        else:
                            uses.append((path, words[0], subckt, key, name))
                    elif whole(value) is None:
                        findings.append(f"{path}: {words[0]} {key}={value} is not a whole number")
    for path, device, subckt, key, name in uses:
        default = defaults.get(subckt, {}).get(name)
        if default is None or whole(default) is None:
            findings.append(f"{path}: {device} {key}={{{name}}} has default {default}")
    for path, target, values in passed:
        for name, value in values.items():
            if any(u[2] == target and u[4] == name for u in uses) and whole(value) is None:
                findings.append(f"{path}: instance of {target} passes {name}={value}")
    return findings


def main(argv):
    paths = argv or sorted(str(p) for p in Path("spice").glob("*.sp"))
    if not paths:
        print("fincheck: no SPICE files", file=sys.stderr)
        return 2
    findings = check(paths)
    for finding in findings:
        print(finding)
    print(f"fincheck: {len(paths)} files, {len(findings)} findings")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
