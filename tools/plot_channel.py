#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_channel.py : channel insertion loss plot from ngspice AC
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHANNEL = os.path.join(ROOT, "bench", "channel.sp")
RUN = os.path.join(ROOT, "build", "run", "channel", "plot")
IMAGE = os.path.join(ROOT, "doc", "img", "channel_loss.png")

DECK = f"""channel insertion loss
.include {CHANNEL}
Vs    src   0     dc 0 ac 1
Rs    src   in    50
Xch   in    out   channel
Rl    out   0     50

Vsp   srcp  0     dc 0 ac 1
Rsp   srcp  inp   50
Cnear inp   0     200f
Xchp  inp   outp  channel
Cfar  outp  0     200f
Rlp   outp  0     50

.control
ac dec 50 10e6 20e9
let ladder = 2*v(out)/v(src)
let padded = 2*v(outp)/v(srcp)
wrdata loss.txt ladder padded
.endc
.end
"""


# ---------------------------------------------------------------------------
# AC run
# ---------------------------------------------------------------------------

def simulate():
    os.makedirs(RUN, exist_ok=True)
    with open(os.path.join(RUN, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset numdgt=10\n")
    with open(os.path.join(RUN, "loss.sp"), "w") as handle:
        handle.write(DECK)
    result = subprocess.run(["ngspice", "-b", "loss.sp"], cwd=RUN, capture_output=True, text=True)
    if result.returncode != 0 or "error" in result.stdout.lower():
        sys.exit(f"plot_channel: ngspice failed, see {RUN}\n{result.stdout[-2000:]}")
    table = np.loadtxt(os.path.join(RUN, "loss.txt"), ndmin=2)
    if table.shape[1] != 6 or table.shape[0] < 100 or not np.all(np.isfinite(table)):
        sys.exit(f"plot_channel: garbled ngspice output, shape {table.shape}")
    freq = table[:, 0]
    ladder = 20 * np.log10(np.abs(table[:, 1] + 1j * table[:, 2]))
    padded = 20 * np.log10(np.abs(table[:, 4] + 1j * table[:, 5]))
    return freq, ladder, padded


# ---------------------------------------------------------------------------
# Figure
# ---------------------------------------------------------------------------

def main():
    freq, ladder, padded = simulate()
    ladder_8g = np.interp(np.log10(8e9), np.log10(freq), ladder)
    padded_8g = np.interp(np.log10(8e9), np.log10(freq), padded)
    print(f"ladder_loss_8g_db = {ladder_8g:.3f}")
    print(f"pad_to_pad_loss_8g_db = {padded_8g:.3f}")

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    axes.semilogx(freq / 1e9, ladder, label="ladder, 50 ohm ports")
    axes.semilogx(freq / 1e9, padded, label="pad to pad, 200 fF each end")
    axes.plot(8, ladder_8g, "o", color="C0")
    axes.annotate(f"{ladder_8g:.2f} dB at 8 GHz", (8, ladder_8g),
                  xytext=(0.6, ladder_8g - 3), arrowprops={"arrowstyle": "-"})
    axes.set_xlim(0.01, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(loc="lower left")
    axes.set_title("Channel insertion loss, one side (schematic, ngspice AC of bench/channel.sp)",
                   fontsize=9)
    figure.tight_layout()
    os.makedirs(os.path.dirname(IMAGE), exist_ok=True)
    figure.savefig(IMAGE)
    print(f"image_kb = {os.path.getsize(IMAGE) / 1024:.1f}")


if __name__ == "__main__":
    main()
