"""Plot vin, v2 and out of a frame run: python3 doc/plot_frame.py FRAME.DAT OUT.PNG"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from post import probe  # noqa: E402
from readout.measure import read_wrdata  # noqa: E402


def main(source, target):
    time, vectors = read_wrdata(source)
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    for name, label in (("v(xcell.xpixel.vin)", "vin (A1 out)"), ("v(xcell.xpixel.v2)", "v2 (C1 top plate)"),
                        ("v(out)", "out (column line)")):
        axis.plot(1e6 * time, probe(vectors, name), label=label, linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("dark, dark, full-scale, dark, 10 nA, dark, 50 nA and dark frames at Tint 100 us\n"
                   "(extracted cell, tt)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_frame.py FRAME.DAT OUT.PNG")
    main(sys.argv[1], sys.argv[2])
