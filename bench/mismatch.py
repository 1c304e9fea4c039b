#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mismatch.py : threshold mismatch on every FinFET of a netlist
# ---------------------------------------------------------------------------
"""usage: mismatch.py NETLIST OUT

Writes a copy of NETLIST in which every FinFET instance carries
delvtrand = agauss(0, AVT / sqrt(nfin), 1). ngspice draws one value for each
expanded instance, so every copy of a subcircuit gets its own offsets. The
draw repeats for a given `.option seed`, which the deck must set (seed_line).
ngspice keeps the first seed option that it reads, and signoff's corner header
carries one of its own, so the seed line goes ahead of the header's include."""
import re
import sys
from pathlib import Path

AVT_FIN  = 0.031                     # V, sigma of one fin's threshold
DEVICE   = re.compile(r"^\s*n\w*\s", re.IGNORECASE)
FINFET   = re.compile(r"\b[np]mos_\w+\b", re.IGNORECASE)
NFIN     = re.compile(r"\bnfin\s*=\s*(\{[^}]*\}|[^\s{}]+)", re.IGNORECASE)
COMMENT  = re.compile(r"\s[$;](\s|$)")


class MismatchError(Exception):
    pass


def sigma_expression(nfin, avt=AVT_FIN):
    """The agauss expression for one device of nfin fins (a number or a {parameter})."""
    size = nfin[1:-1].strip() if nfin.startswith("{") else nfin
    if not size:
        raise MismatchError("empty nfin")
    return f"delvtrand={{agauss(0, {avt:g}/sqrt({size}), 1)}}"


def apply(text, avt=AVT_FIN):
    """Netlist text with a delvtrand term on every FinFET; raises on a FinFET
    without nfin or one that already states its own delvtrand."""
    out = []
    lines = text.splitlines()
    count = 0
    for index, raw in enumerate(lines):
        if not (DEVICE.match(raw) and FINFET.search(raw)):
            out.append(raw)
            continue
        cut = COMMENT.search(raw)
        body, tail = (raw[:cut.start()], raw[cut.start():]) if cut else (raw, "")
        follows = index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+")
        if follows:
            raise MismatchError(f"line {index + 1}: a FinFET continued on the next line is not read")
        if "delvtrand" in body.lower():
            raise MismatchError(f"line {index + 1}: already carries delvtrand")
        match = NFIN.search(body)
        if not match:
            raise MismatchError(f"line {index + 1}: FinFET without nfin: {raw.strip()[:60]}")
        out.append(f"{body.rstrip()} {sigma_expression(match.group(1), avt)}{tail}")
        count += 1
    if count == 0:
        raise MismatchError("no FinFET found")
    return "\n".join(out) + "\n"


def seed_line(seed):
    """The option line that fixes the draw; seeds are whole and positive.
    It must come before any other seed option in the deck."""
    if int(seed) != seed or seed < 1:
        raise MismatchError(f"seed {seed!r} is not a whole number of at least 1")
    return f".option seed={int(seed)}\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    try:
        Path(sys.argv[2]).write_text(apply(Path(sys.argv[1]).read_text()))
    except (OSError, MismatchError) as error:
        raise SystemExit(f"mismatch.py: {error}")
