"""Plot the transfer curve and its deviation from the best-fit line: python3 doc/plot_transfer.py TRANSFER.DAT OUT.PNG"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from post import FULL_SCALE, read_frames  # noqa: E402
from readout.measure import vector  # noqa: E402

# the transfer deck steps the detector by 0.5 nA a frame from 0 nA
STEP_NA = 0.5


def main(source, target):
    _, vectors, reads = read_frames(os.path.dirname(os.path.abspath(source)), "transfer", 11)
    current = STEP_NA * np.arange(len(reads))
    net = np.asarray(reads) - float(vector(vectors, "v(vl)").mean())
    slope, intercept = np.polyfit(current, net, 1)
    deviation = 100 * (net - (slope * current + intercept)) / FULL_SCALE

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    upper.plot(current, net, "o", markersize=4, label="transistors")
    upper.plot(current, slope * current + intercept, linewidth=1, label=f"best fit, {1e3 * slope:.1f} mV/nA")
    upper.set_ylabel("out - vl (V)")
    upper.grid(alpha=0.3)
    upper.legend(fontsize=8)
    upper.set_title("transfer at Tint 100 us (extracted cell, tt)")
    lower.plot(current, deviation, "o-", markersize=4, linewidth=1)
    lower.set_xlabel("detector current (nA)")
    lower.set_ylabel("deviation (% of 0.5 V)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_transfer.py TRANSFER.DAT OUT.PNG")
    main(sys.argv[1], sys.argv[2])
