"""Model records and the datasheet's curves"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from carry_spread import read_runs  # noqa: E402
from potentiostat import model  # noqa: E402
from potentiostat.block_runs import read_columns  # noqa: E402
from potentiostat.model import Cell, ModelError  # noqa: E402
from potentiostat.simulate import read_triangle  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
RATES_MV_S = (10, 25, 50, 100, 250)
CDL_F = (100e-9, 1e-6)
SAMPLE_HZ = 2000.0
CARRY_SAMPLES = 30
DPI = 80


def corner_run(runs, bench, corner):
    folder = Path(runs, "spec", bench, corner)
    if not folder.is_dir():
        raise ModelError(f"{folder}: no {bench} run at {corner}")
    return folder


def replay_table(parameters_by_corner, rates_mv_s=RATES_MV_S):
    """Peak currents, largest reading error and rms noise of each replay."""
    rows = []
    for corner in CORNERS:
        parameters = parameters_by_corner[corner]
        for cdl in CDL_F:
            for rate in rates_mv_s:
                _, _, true_ua, _, read_ua = model.replay(parameters, rate / 1000.0, Cell(cdl_f=cdl), SAMPLE_HZ, seed=1)
                error = read_ua - true_ua
                noise = read_ua - model.reading(model.readout(parameters, true_ua))
                rows.append((corner, cdl * 1e9, rate, true_ua.max(), true_ua.min(), np.abs(error).max(), noise.std()))
                print(f"replay {corner:9s} Cdl {cdl * 1e9:5.0f} nF {rate:4d} mV/s: peaks {true_ua.max():+8.2f} "
                      f"{true_ua.min():+8.2f} uA, largest error {np.abs(error).max():.3f} uA, "
                      f"noise {noise.std() * 1e3:.2f} nA rms", flush=True)
    return rows


def triangle_against_model(runs, parameters_by_corner):
    """Model against the cv bench's 250 mV/s triangle: the readout on the same current, and the cell."""
    rows = []
    for corner in CORNERS:
        parameters = parameters_by_corner[corner]
        time, out, vref, true_ua = read_triangle(corner_run(runs, "cv", corner) / "triangle.txt")
        readout_ua = np.abs(model.reading(model.readout(parameters, true_ua)) - model.reading(out - vref)).max()

        # The cell model is driven with the set triangle, the transistors with their own loop.
        cell_v = model.triangle_voltage(time, 0.25)
        cell_ua = np.abs(Cell(cdl_f=1e-6).current(time, cell_v) - true_ua).max()
        rows.append((corner, readout_ua, cell_ua))
        print(f"triangle {corner}: readout model within {readout_ua:.4f} uA, cell model within {cell_ua:.4f} uA",
              flush=True)
    return rows


def write_table(rows, triangle_rows, path):
    lines = [
        "# written by scripts/records.py (make records): model replays of +-0.8 V triangles on the cell dummy",
        "corner,cdl_nf,rate_mv_s,peak_source_ua,peak_sink_ua,largest_error_ua,noise_rms_ua",
    ]
    lines += [f"{c},{cdl:.0f},{rate},{high:.3f},{low:.3f},{error:.4f},{noise:.5f}"
              for c, cdl, rate, high, low, error, noise in rows]
    lines += ["# model against the cv bench's 250 mV/s triangle, Cdl 1 uF (transistors, mirrors extracted)",
              "corner,readout_model_ua,cell_model_ua"]
    lines += [f"{c},{readout:.4f},{cell:.4f}" for c, readout, cell in triangle_rows]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"records: wrote {path}")


def plot_voltammograms(runs, parameters, path):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2))
    for cdl, style in zip(CDL_F, ("-", "--")):
        _, cell_v, _, _, read_ua = model.replay(parameters, 0.01, Cell(cdl_f=cdl), SAMPLE_HZ, seed=1)
        axes[0].plot(cell_v, read_ua, style, lw=0.8, label=f"model, Cdl {cdl * 1e9:.0f} nF")
    axes[0].set_title("10 mV/s, model", fontsize=9)

    time, out, vref, true_ua = read_triangle(corner_run(runs, "cv", "tt") / "triangle.txt")
    set_v = model.triangle_voltage(time, 0.25)
    _, cell_v, model_true, _, model_read = model.replay(parameters, 0.25, Cell(cdl_f=1e-6), SAMPLE_HZ, seed=1)
    transistor_read = model.reading(out - vref)
    axes[1].plot(cell_v, model_read, lw=0.8, label="model")
    axes[1].plot(set_v, transistor_read, "--", lw=0.8, label="transistors")
    axes[1].set_title("250 mV/s, Cdl 1 uF", fontsize=9)
    axes[2].plot(cell_v, model_read - model_true, lw=0.6, label="model")
    axes[2].plot(set_v, transistor_read - true_ua, lw=0.6, label="transistors")
    axes[2].set_title("250 mV/s, reading - true current", fontsize=9)
    for axis in axes:
        axis.set_xlabel("VSET - VREF (V)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("reading (uA)")
    axes[2].set_ylabel("uA")
    save(figure, path, "tt, trimmed; transistors: cv bench, mirrors extracted")


def plot_readout_error(runs, path):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        data = np.loadtxt(corner_run(runs, "model", corner) / "transfer.csv", delimiter=",", ndmin=2)
        current, transistor_v, model_v = data.T
        line, = axis.plot(current, model.reading(model_v) - current, lw=0.8, label=f"{corner}, model")
        axis.plot(current, model.reading(transistor_v) - current, "o", ms=3, color=line.get_color(),
                  label=f"{corner}, transistors")
    finish(axis, "true cell current (uA)", "reading - true (uA)")
    save(figure, path, "after trim at 3.3 V, 27 C; read through 2 kohm")


def plot_supply(runs, path):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        parameters = model.load(corner_run(runs, "model", corner) / "model.json")
        data = read_columns(corner_run(runs, "model", corner) / "supply_zero.txt", 5)
        frequency = data[:, 0]
        line, = axis.loglog(frequency, np.abs(model.supply_transfer(parameters, frequency)), lw=0.9,
                            label=f"{corner}, readout")
        axis.loglog(frequency, np.hypot(data[:, 3], data[:, 4]) * 1e6, "--", lw=0.8, color=line.get_color(),
                    label=f"{corner}, true cell current")
    axis.axhline(40.0, color="k", lw=0.6)
    finish(axis, "frequency (Hz)", "uA per V on VDD")
    save(figure, path, "zero cell current, Cdl 1 uF, trimmed")


def plot_noise(runs, path):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        folder = corner_run(runs, "model", corner)
        parameters = model.load(folder / "model.json")
        data = np.loadtxt(folder / "noise_input.csv", delimiter=",", ndmin=2)
        line, = axis.loglog(data[:, 0], data[:, 1] * 1e12, lw=0.9, label=f"{corner}, .noise")
        axis.loglog(data[:, 0], model.noise_density(parameters, data[:, 0]) * 1e12, "--", lw=0.8,
                    color=line.get_color(), label=f"{corner}, model")
    finish(axis, "frequency (Hz)", "input-referred pA/rtHz")
    save(figure, path, "zero cell current, Cdl 1 uF, trimmed")


def plot_trim_steps(carry, path):
    figure, axis = plt.subplots(figsize=(6, 3.0))
    bins = np.arange(0.96, 1.30, 0.01)
    for half in ("pmos", "nmos"):
        table = read_runs(Path(carry, half, "spec", "copy_ratio"), CARRY_SAMPLES)
        axis.hist(table[:, 0], bins=bins, alpha=0.6, label=f"{half}_mirror")
    axis.axvline(1.0, color="k", lw=0.6)
    finish(axis, "largest step over the 32 codes (% of 1:20)", "samples")
    save(figure, path, f"{CARRY_SAMPLES} mismatch samples at tt, extracted mirrors")


def finish(axis, xlabel, ylabel):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)


def save(figure, path, note):
    figure.suptitle(note, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"records: wrote {path}", flush=True)


def main(arguments):
    if len(arguments) != 3:
        print("usage: records.py RUNS_FOLDER CARRY_FOLDER DOC_FOLDER", file=sys.stderr)
        return 2
    runs, carry, doc = arguments
    try:
        parameters = {corner: model.load(corner_run(runs, "model", corner) / "model.json") for corner in CORNERS}
        rows = replay_table(parameters)
        triangle_rows = triangle_against_model(runs, parameters)
        write_table(rows, triangle_rows, Path(doc, "model_records.csv"))
        plot_voltammograms(runs, parameters["tt"], Path(doc, "voltammograms_model.png"))
        plot_readout_error(runs, Path(doc, "readout_error.png"))
        plot_supply(runs, Path(doc, "supply_transfer.png"))
        plot_noise(runs, Path(doc, "noise_density.png"))
        plot_trim_steps(carry, Path(doc, "trim_steps.png"))
    except (ModelError, ValueError, OSError) as error:
        print(f"records failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
