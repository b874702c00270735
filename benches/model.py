"""Model against transistors"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from potentiostat import block_runs, model, simulate, trim
from potentiostat.model_fit import (agreement, band_rms_na, fit_copy_ratio, fit_noise, fit_readout,
                                    input_referred_supply, integrated_na, largest_in_band)


def main():
    bench = simulate.environment()
    folder, header, netlist = bench["SIGNOFF_DIR"], bench["SIGNOFF_HEADER"], bench["SIGNOFF_NETLIST"]
    simulate.spiceinit(folder)
    supply = float(bench["SIGNOFF_VDD"])
    print(f"model at {bench['SIGNOFF_CORNER']}, {supply} V, {bench['SIGNOFF_TEMP']} C", flush=True)

    # Trim at 3.3 V and 27 C
    result, _ = simulate.trim_sample(bench)
    codes = {"p": result.code_p, "n": result.code_n}
    step_source, step_sink = trim.code_steps(result)
    print(f"trimmed codes {result.code_p} {result.code_n}, one code moves the gain by "
          f"{step_source:.3f}% and {step_sink:.3f}%", flush=True)

    # Copy ratio of each mirror at its code
    ratios = {}
    for half, name in (("p", "source"), ("n", "sink")):
        log = simulate.run(folder, f"copy_{half}", block_runs.copy_ratio_deck(header, netlist, half, codes[half], supply))
        current, ratio = block_runs.parse_copy_ratio(log, half, codes[half])
        fitted = ratios[name] = fit_copy_ratio(current, ratio)
        print(f"{name} copy: {len(current)} points, k0 {fitted.at_zero:.6f}, change {fitted.change:+.5f}, "
              f"order {fitted.order:.2f}", flush=True)

    # Readout transimpedance and offset
    log = simulate.run(folder, "readout", block_runs.readout_deck(header, netlist, supply))
    copy_ua, readout_v, _ = block_runs.parse_readout(log)
    feedback_ohm, offset_v, readout_residual_v = fit_readout(copy_ua, readout_v)
    print(f"readout: Rf {feedback_ohm:.1f} ohm, offset {offset_v * 1e6:+.1f} uV", flush=True)

    # Supply transfer at each cell current
    real_rows, imag_rows, largest, frequency = [], [], {}, None
    for current in block_runs.SUPPLY_POINTS_UA:
        record = Path(folder, block_runs.supply_record(current))
        deck = block_runs.supply_deck(header, netlist, codes["p"], codes["n"], supply, current)
        supply_ohm = block_runs.parse_transimpedance(simulate.run(folder, record.stem, deck))
        data = block_runs.read_columns(record, 5)
        if frequency is not None and not np.array_equal(frequency, data[:, 0]):
            raise simulate.SimulationError(f"{record.name}: frequencies differ from the first supply run")
        frequency, real, imag = input_referred_supply(data[:, 0], data[:, 1], data[:, 2], supply_ohm)
        real_rows.append(tuple(real.tolist()))
        imag_rows.append(tuple(imag.tolist()))
        largest[current] = largest_in_band(frequency, np.hypot(real, imag))
        print(f"supply at {current:+.0f} uA: transimpedance {supply_ohm:.1f} ohm, "
              f"largest {largest[current]:.2f} uA/V from 1 kHz to 1 MHz", flush=True)

    # Noise density at zero cell current
    log = simulate.run(folder, "noise", block_runs.noise_deck(header, netlist, codes["p"], codes["n"], supply))
    noise_ohm = block_runs.parse_transimpedance(log)
    data = block_runs.read_columns(Path(folder, "noise.txt"), 2)
    floor_pa, corner_hz = fit_noise(data[:, 0], data[:, 1], noise_ohm)
    density = data[:, 1] / noise_ohm
    np.savetxt(Path(folder, "noise_input.csv"), np.column_stack([data[:, 0], density]), delimiter=",",
               header="frequency_hz, input-referred A/rtHz", fmt="%.9g")
    simulated_na = integrated_na(data[:, 0], density)
    print(f"noise: floor {floor_pa:.2f} pA/rtHz, flicker corner {corner_hz:.1f} Hz", flush=True)

    parameters = model.Parameters(
        corner=bench["SIGNOFF_CORNER"],
        feedback_ohm=feedback_ohm,
        offset_v=offset_v,
        source=ratios["source"],
        sink=ratios["sink"],
        supply_current_ua=block_runs.SUPPLY_POINTS_UA,
        supply_hz=tuple(frequency.tolist()),
        supply_real_ua_per_v=tuple(real_rows),
        supply_imag_ua_per_v=tuple(imag_rows),
        noise_floor_pa=floor_pa,
        flicker_corner_hz=corner_hz,
    )
    model.save(parameters, Path(folder, "model.json"))

    # Trimmed transfer curve of the macro against the model
    log = simulate.run(folder, "transfer", block_runs.transfer_deck(header, netlist, codes["p"], codes["n"], supply))
    current_ua, transistor_v, _ = block_runs.parse_transfer(log)
    model_v = model.readout(parameters, current_ua)
    np.savetxt(Path(folder, "transfer.csv"), np.column_stack([current_ua, transistor_v, model_v]), delimiter=",",
               header="current_ua, transistors_v, model_v (OUT - VREF)", fmt="%.9g")
    error_ua, at_ua = agreement(parameters, current_ua, transistor_v)
    print(f"transfer: {len(current_ua)} points, largest difference {error_ua:.4f} uA at {at_ua:+.1f} uA", flush=True)

    print(f"code_p = {result.code_p}")
    print(f"code_n = {result.code_n}")
    print(f"code_step_source_pct = {step_source:.4f}")
    print(f"code_step_sink_pct = {step_sink:.4f}")
    print(f"error_ua = {error_ua:.4f}")
    print(f"error_at_ua = {at_ua:.2f}")
    print(f"feedback_kohm = {feedback_ohm / 1e3:.5f}")
    print(f"offset_uv = {offset_v * 1e6:.2f}")
    print(f"readout_residual_uv = {readout_residual_v * 1e6:.2f}")
    for name in ("source", "sink"):
        fitted = ratios[name]
        print(f"{name}_ratio_pct = {(20.0 * fitted.at_zero - 1.0) * 100.0:.4f}")
        print(f"{name}_change_pct = {fitted.change * 100.0:.4f}")
        print(f"{name}_order = {fitted.order:.2f}")
    worst = max(largest, key=largest.get)
    print(f"supply_zero_ua_per_v = {largest[0.0]:.3f}")
    print(f"supply_max_ua_per_v = {largest[worst]:.3f}")
    print(f"supply_max_at_ua = {worst:.0f}")
    print(f"noise_floor_pa = {floor_pa:.3f}")
    print(f"flicker_corner_hz = {corner_hz:.2f}")
    print(f"noise_band_na = {band_rms_na(parameters):.3f}")
    print(f"noise_simulated_na = {simulated_na:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, trim.TrimError, model.ModelError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
