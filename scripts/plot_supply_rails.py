"""Supply-to-readout plot of each rail"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from potentiostat.block_runs import read_columns
from potentiostat.simulate import SimulationError

RAILS = ("vdd", "vss")
TABLE_HZ = (1e3, 1e4, 1e5, 1e6)
LIMIT_UA_PER_V = 40.0


def run_folder(runs, corner):
    """The psr run at a corner, vcell 0, first mismatch sample."""
    return Path(runs, "spec", "psr", f"{corner}_vcell_0.0_sample_1")


def rail_curve(runs, corner, rail):
    """Frequency and the readout's transfer in uA/V of one rail's psr record."""
    data = read_columns(run_folder(runs, corner) / f"psr_{rail}.txt", 3)
    frequency, transfer = data[:, 0], data[:, 1] * 1e6
    if frequency[0] > TABLE_HZ[0] * 1.001 or frequency[-1] < TABLE_HZ[-1] * 0.999:
        raise SimulationError(f"{corner} {rail}: the record spans {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz")
    return frequency, transfer


def band_table(frequency, transfer):
    """Transfer at the table's frequencies, by log interpolation, and the largest in the band."""
    values = np.interp(np.log10(TABLE_HZ), np.log10(frequency), transfer)
    band = (frequency >= TABLE_HZ[0] * 0.999) & (frequency <= TABLE_HZ[-1] * 1.001)
    return list(values), float(transfer[band].max())


def main(arguments):
    if len(arguments) < 3:
        print("usage: plot_supply_rails.py RUNS PICTURE CORNER [CORNER ...]", file=sys.stderr)
        return 2
    runs, picture, corners = arguments[0], arguments[1], arguments[2:]
    figure, axis = plt.subplots(figsize=(6, 3.2))
    print("corner     rail     " + "  ".join(f"{hz:7.0e}" for hz in TABLE_HZ) + "  (uA/V)", flush=True)
    try:
        for corner in corners:
            for rail, style in zip(RAILS, ("-", "--")):
                frequency, transfer = rail_curve(runs, corner, rail)
                values, largest = band_table(frequency, transfer)
                cells = "  ".join(f"{value:7.2f}" for value in values)
                print(f"{corner:10s} {rail.upper()}: {cells}  largest {largest:.2f} uA/V", flush=True)
                axis.loglog(frequency, transfer, style, lw=0.9, label=f"{corner}, {rail.upper()}")
    except (SimulationError, ValueError) as error:
        print(f"supply plot failed: {error}", file=sys.stderr)
        return 1
    axis.axhline(LIMIT_UA_PER_V, color="k", lw=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("uA per V, referred to the cell")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.suptitle("readout ripple of each rail alone, zero cell current, extracted core", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)
    print(f"supply plot: wrote {picture}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
