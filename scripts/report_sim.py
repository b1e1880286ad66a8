#!/usr/bin/env python3
import sys

from lepstep import MeasurementError
from lepstep.noise import noise_figure_db
from lepstep.readers import read_touchstone
from lepstep.rf import db20, rollett

CORNER_TEMPERATURES = {"typ": 27.0, "slow": -40.0, "fast": -40.0, "hot": 85.0}


def main(argv):
    if len(argv) != 4:
        print("usage: report_sim.py TOUCHSTONE NOISE_FILE CORNER_OR_TEMPERATURE", file=sys.stderr)
        return 2
    touchstone, noise_file, where = argv[1:]
    temperature = CORNER_TEMPERATURES[where] if where in CORNER_TEMPERATURES else float(where)

    network = read_touchstone(touchstone, 1e9, 60e9)
    k, delta = rollett(network)
    s = network.s
    print(f"{'f/GHz':>6} {'S11/dB':>8} {'S21/dB':>8} {'S12/dB':>8} {'S22/dB':>8} {'K':>9} {'|delta|':>8}")
    for row, frequency in enumerate(network.f):
        cells = [db20(s[row, 0, 0]), db20(s[row, 1, 0]), db20(s[row, 0, 1]), db20(s[row, 1, 1])]
        print(f"{frequency / 1e9:6.1f} " + " ".join(f"{value:8.2f}" for value in cells) + f" {k[row]:9.3g} {delta[row]:8.3f}")

    print(f"noise figure at 28 GHz: {noise_figure_db(noise_file, temperature):.2f} dB")
    print(f"Touchstone file: {touchstone}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasurementError as error:
        print(f"report_sim: {error}", file=sys.stderr)
        sys.exit(1)
