"""Voltammogram after trim"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from potentiostat import simulate, trim
from potentiostat.measure import readout_error


def main():
    bench = simulate.environment()
    simulate.spiceinit(bench["SIGNOFF_DIR"])
    print(f"cv at {bench['SIGNOFF_CORNER']}, {bench['SIGNOFF_VDD']} V, {bench['SIGNOFF_TEMP']} C", flush=True)

    # Trim at 3.3 V and 27 C
    result, _ = simulate.trim_sample(bench)
    print(f"trimmed codes {result.code_p} {result.code_n}", flush=True)

    # Triangle at the corner, 250 mV/s, Cdl 1 uF
    supply = float(bench["SIGNOFF_VDD"])
    lines = simulate.triangle_deck(
        bench["SIGNOFF_HEADER"], bench["SIGNOFF_NETLIST"], result.code_p, result.code_n, supply,
    )
    simulate.run(bench["SIGNOFF_DIR"], "triangle", lines)
    time, out, vref, true_ua = simulate.read_triangle(Path(bench["SIGNOFF_DIR"], "triangle.txt"))
    error = readout_error(time, out, vref, true_ua)

    print(f"code_p = {result.code_p}")
    print(f"code_n = {result.code_n}")
    print(f"peak_source_ua = {true_ua.max():.3f}")
    print(f"peak_sink_ua = {true_ua.min():.3f}")
    print(f"error_ua = {error:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, trim.TrimError, ValueError) as error:
        print(f"cv failed: {error}", file=sys.stderr)
        sys.exit(1)
