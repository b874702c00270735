"""Gain after trim"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from potentiostat import simulate, trim
from potentiostat.measure import gain_errors, slopes


def main():
    bench = simulate.environment()
    simulate.spiceinit(bench["SIGNOFF_DIR"])
    print(f"gain at {bench['SIGNOFF_CORNER']}, {bench['SIGNOFF_VDD']} V, {bench['SIGNOFF_TEMP']} C", flush=True)

    # Trim at 3.3 V and 27 C
    result, repeat_uv = simulate.trim_sample(bench)
    print(f"trimmed codes {result.code_p} {result.code_n}: sourced {result.source_error_pct:+.3f}%, "
          f"sunk {result.sink_error_pct:+.3f}% against {trim.TARGET_KOHM} kohm", flush=True)

    # Slopes at the corner with the codes held
    supply = float(bench["SIGNOFF_VDD"])
    readings, sums = simulate.measure(
        bench["SIGNOFF_DIR"], bench["SIGNOFF_HEADER"], bench["SIGNOFF_NETLIST"],
        [(result.code_p, result.code_n)], "corner", supply,
    )
    source_kohm, sink_kohm = slopes(readings, clip_margin_v=0.0)
    error_source, error_sink = gain_errors(readings, clip_margin_v=0.0)

    # SUM movement between 10 uA and 500 uA
    sum_mv = max(abs(sums[1] - sums[0]), abs(sums[3] - sums[2])) * 1e3

    print(f"code_p = {result.code_p}")
    print(f"code_n = {result.code_n}")
    print(f"trim_source_pct = {result.source_error_pct:.4f}")
    print(f"trim_sink_pct = {result.sink_error_pct:.4f}")
    print(f"repeat_uv = {repeat_uv:.4f}")
    print(f"source_kohm = {source_kohm:.5f}")
    print(f"sink_kohm = {sink_kohm:.5f}")
    print(f"sum_movement_mv = {sum_mv:.4f}")
    print(f"error_source_pct = {error_source:.4f}")
    print(f"error_sink_pct = {error_sink:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, trim.TrimError) as error:
        print(f"gain failed: {error}", file=sys.stderr)
        sys.exit(1)
