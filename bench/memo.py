#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# memo.py : one build or measurement shared by identical runs
# ---------------------------------------------------------------------------
"""The model and lane benches measure the same blocks and build the same
model at a corner. A result is stored under the hash of every input that
made it, and a lock lets the first run make it while the others wait, so an
input that differs in one byte makes its own result."""
import fcntl
import hashlib
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "memo"
DONE = ".done"


class MemoError(RuntimeError):
    pass


def tool_version(command):
    """A tool's version text, part of the key; a missing tool raises."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise MemoError(f"cannot run {command[0]}: {error}") from None
    text = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or not text:
        raise MemoError(f"{' '.join(command)} exited {result.returncode}")
    return text


def spice_text(path):
    """A SPICE file's text without its comment lines, which change no result."""
    path = Path(path)
    if not path.is_file():
        raise MemoError(f"memo input {path} is missing")
    return "\n".join(line for line in path.read_text().splitlines()
                     if not line.lstrip().startswith("*"))


def files_under(*folders, patterns=("*",)):
    """Every file below the folders, sorted, caches left out."""
    found = []
    for folder in folders:
        for pattern in patterns:
            found += [path for path in Path(folder).rglob(pattern)
                      if path.is_file() and "__pycache__" not in path.parts]
    return sorted(set(found))


def key(kind, texts=(), files=()):
    """sha256 over the kind, the texts and each file's name and bytes."""
    digest = hashlib.sha256(kind.encode())
    for text in texts:
        digest.update(b"\0text\0" + str(text).encode())
    for path in files:
        path = Path(path)
        if not path.is_file():
            raise MemoError(f"memo input {path} is missing")
        digest.update(b"\0file\0" + str(path).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:24]


def shared(kind, digest, produce, store=STORE):
    """The folder holding the result for digest, made by produce(folder) once.

    produce must raise on failure; a failed result is never marked done, so
    the next run makes it again."""
    base = Path(store) / kind
    base.mkdir(parents=True, exist_ok=True)
    target = base / digest
    with open(base / f"{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (target / DONE).is_file():
            return target
        if target.exists():
            shutil.rmtree(target)
        target.mkdir()
        produce(target)
        (target / DONE).write_text(digest + "\n")
    return target
