"""Voltammogram plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from potentiostat.measure import readout_error

NOMINAL_KOHM = 2.0


def load(path):
    """Time, VSET, VREF, OUT and true current in uA from the cv_typ record."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["time", "v(vset)", "v(vref)", "v(out)", "vtrue#branch"]:
        raise ValueError(f"{path}: not a cv_typ record")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != 5:
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4] * 1e6


def main(record, picture):
    time, vset, vref, out, true_ua = load(record)
    readout_ua = 1000.0 * (vref - out) / NOMINAL_KOHM
    error_ua = readout_error(time, out, vref, true_ua)
    print(f"voltammogram: {len(time)} points, largest readout error {error_ua:.3f} uA")

    # Draw the voltammogram and the readout error
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    left.plot(vset - vref, true_ua, label="true cell current")
    left.plot(vset - vref, readout_ua, "--", label="readout, OUT through 2 kohm")
    left.set_xlabel("VSET - VREF (V)")
    left.set_ylabel("current (uA)")
    left.legend(loc="upper left", fontsize=8)
    left.grid(True, alpha=0.3)
    right.plot(true_ua, readout_ua - true_ua)
    right.set_xlabel("true cell current (uA)")
    right.set_ylabel("readout - true (uA)")
    right.grid(True, alpha=0.3)
    figure.suptitle("cv_typ at tt, 250 mV/s, Cdl 1 uF, codes 16 and 16 (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    print(f"voltammogram: wrote {picture}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_voltammogram.py RECORD PICTURE", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (OSError, ValueError) as error:
        print(f"voltammogram failed: {error}", file=sys.stderr)
        sys.exit(1)
