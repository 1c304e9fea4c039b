#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_eye.py : far-end eye of a lane run at one corner
# ---------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
USAGE = "usage: plot_eye.py [CORNER [RUN_FOLDER [RUN_NAME]]]"


def main(argv):
    if len(argv) > 4:
        sys.exit(USAGE)
    corner = argv[1] if len(argv) > 1 else "tt"
    runs = [Path(argv[2])] if len(argv) > 2 else [
        ROOT / f"build/signoff/gert.sim.lane/spec/lane/{corner}",
        ROOT / f"build/signoff/gert/spec/lane/{corner}"]
    name = argv[3] if len(argv) > 3 else "bench/lane.py"
    out = ROOT / f"doc/img/eye_{corner}.png"
    folder = next((run for run in runs if (run / "lane.json").exists()), None)
    if folder is None:
        sys.exit(f"plot_eye: no lane run at {corner}; run `make lane` first")
    summary = json.loads((folder / "lane.json").read_text())
    data = np.loadtxt(folder / "far.txt")
    time, far = data[:, 0], data[:, 1]

    ui = summary["ui"]
    first = int(np.ceil(summary["settle"] / ui - 1e-9))
    centre = summary["t_start"] + (first + summary["latency_ui"] + summary["phase_ui"]) * ui
    grid = np.linspace(-ui, ui, 161)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for bit in range(summary["compared"]):
        trace = np.interp(centre + bit * ui + grid, time, far)
        axes.plot(grid / ui, trace * 1e3, color="tab:blue", alpha=0.15, linewidth=0.7)
    axes.axvline(0, color="gray", linewidth=0.6)
    axes.set_xlabel("time from best sampling phase (UI)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(f"Far-end eye, {summary['compared']} bits at {summary['corner']}\n"
                   f"schematic, transistor lane ({name})", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"plot_eye: wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv)
