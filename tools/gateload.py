#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gateload.py : gate fins on chosen nets of a flattened subcircuit
# ---------------------------------------------------------------------------
"""usage: gateload.py TOP NET [NET ...] [--files FILE ...]

Flattens TOP from the subcircuits in spice/ (or the files given) and counts,
for each named net of TOP, the nmos and pmos fins (nfin times m) whose gate
sits on it. An unknown subcircuit, a pin count that does not match, a net
that TOP does not have, or an nfin that is not a whole number fails."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools.fincheck import ASSIGN, logical_lines, whole  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FINFET = re.compile(r"^([np])mos_\w+$", re.IGNORECASE)


class LoadError(ValueError):
    pass


def read(paths):
    """Subcircuits as name -> (pins, defaults, body lines)."""
    found = {}
    current = None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                pins = [w.lower() for w in words[2:] if "=" not in w]
                defaults = {k.lower(): v for k, v in ASSIGN.findall(line)}
                current = (pins, defaults, [])
                found[words[1].lower()] = current
            elif head == ".ends":
                current = None
            elif current is not None:
                current[2].append(line)
    return found


def fins(value, params, where):
    text = value.strip("{} ").lower() if value.startswith("{") else value
    number = whole(params.get(text, text))
    if number is None:
        raise LoadError(f"{where}: nfin or m of {value} is not a whole number")
    return number


def gate_fins(subckts, name, nets, params=None, where=""):
    """(nmos, pmos) fins by outer net, for one instance of subckt name whose
    pins are bound to nets; params are the instance's parameters."""
    if name not in subckts:
        raise LoadError(f"{where or 'top'}: no subcircuit {name}")
    pins, defaults, body = subckts[name]
    if len(nets) != len(pins):
        raise LoadError(f"{where or name}: {len(nets)} nets for {len(pins)} pins of {name}")
    bound = dict(zip(pins, nets))
    values = {**defaults, **(params or {})}
    path = f"{where}.{name}" if where else name
    counts = {}
    for line in body:
        words = line.split()
        head = words[0].lower()
        if head.startswith("x"):
            plain = [w.lower() for w in words[1:] if "=" not in w]
            given = {k.lower(): v for k, v in ASSIGN.findall(line)}
            given = {k: str(values.get(v.strip("{} ").lower(), v)) for k, v in given.items()}
            inner = [bound.get(net, f"{path}.{net}") for net in plain[:-1]]
            for net, (n, p) in gate_fins(subckts, plain[-1], inner, given,
                                         f"{path}.{words[0]}").items():
                counts.setdefault(net, [0, 0])
                counts[net][0] += n
                counts[net][1] += p
        elif head.startswith("n") and len(words) > 5:
            kind = FINFET.match(words[5])
            if not kind:
                continue
            given = {k.lower(): v for k, v in ASSIGN.findall(line)}
            if "nfin" not in given:
                raise LoadError(f"{path}.{words[0]}: no nfin")
            total = fins(given["nfin"], values, f"{path}.{words[0]}")
            total *= fins(given.get("m", "1"), values, f"{path}.{words[0]}")
            gate = bound.get(words[2].lower(), f"{path}.{words[2].lower()}")
            counts.setdefault(gate, [0, 0])
            counts[gate][0 if kind.group(1).lower() == "n" else 1] += total
    return {net: tuple(pair) for net, pair in counts.items()}


def loads(top, nets, paths=None):
    """(nmos, pmos) gate fins on each of TOP's nets, flattened."""
    subckts = read(paths or sorted(ROOT.glob("spice/*.sp")))
    if top not in subckts:
        raise LoadError(f"no subcircuit {top}")
    pins = subckts[top][0]
    counts = gate_fins(subckts, top, pins)
    result = {}
    for net in nets:
        net = net.lower()
        key = net if net in pins else f"{top}.{net}"
        if key not in counts and net not in pins:
            raise LoadError(f"{top} has no gate on a net {net}")
        result[net] = counts.get(key, (0, 0))
    return result


def main(argv):
    if "--files" in argv:
        cut = argv.index("--files")
        argv, paths = argv[:cut], argv[cut + 1:]
    else:
        paths = None
    if len(argv) < 2:
        raise SystemExit(__doc__)
    try:
        found = loads(argv[0].lower(), argv[1:], paths)
    except LoadError as error:
        raise SystemExit(f"gateload: {error}") from None
    print(f"{'net':8} {'nmos':>5} {'pmos':>5} {'total':>6}")
    for net, (n, p) in found.items():
        print(f"{net:8} {n:5d} {p:5d} {n + p:6d}")


if __name__ == "__main__":
    main(sys.argv[1:])
