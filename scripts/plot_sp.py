#!/usr/bin/env python3
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from lepstep.readers import read_touchstone
from lepstep.rf import db20


def main(argv):
    if len(argv) != 4:
        print("usage: plot_sp.py HIGH.s2p LOW.s2p OUT.png", file=sys.stderr)
        return 2
    high = read_touchstone(argv[1], 1e9, 60e9)
    low = read_touchstone(argv[2], 1e9, 60e9)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for network, mode, style in ((high, "high", "-"), (low, "low", "--")):
        frequency = network.f / 1e9
        axes.plot(frequency, db20(network.s[:, 1, 0]), "C0" + style, label=f"S21, {mode} range")
        axes.plot(frequency, db20(network.s[:, 0, 0]), "C3" + style, label=f"S11, {mode} range")
    axes.axvspan(26.5, 29.5, color="0.9")
    axes.set_xlim(1, 60)
    axes.set_ylim(-30, 25)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.grid(True, color="0.8")
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
