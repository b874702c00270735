# Potentiostat macro for IHP SG13G2

This is a current-mirror potentiostat hard macro for a wearable electrochemical patch chip. It holds a three-electrode cell with the reference electrode (RE) at a set voltage (VSET) and reads the cell current in both directions from 10 uA to 500 uA as a voltage, OUT = VREF - 2 kohm x I_cell. A control amplifier drives the counter electrode (CE) through the output devices of two cascoded mirrors, and 1:20 copies of both halves feed a transimpedance amplifier. Each copy has a 5-bit trim, set once at production test so that the gain lies within 2%. Every device is sg13_hv, on one supply of 3.0 V to 3.6 V, from 0 C to 85 C.

```
            +---------------+  GP  +---------------------+
 VSET ----->| control_amp   |----->| pmos_mirror         |--+-- CE ----> cell
 RE ------->| rail-to-rail  |      | output, copy, trim  |  |
            | input,        |  GN  +---------------------+  |
            | class-AB drive|----->| nmos_mirror         |--+
            +---------------+      | output, copy, trim  |
                   ^               +---------------------+
                   |                  copy out |  | copy out
 bias_generator ---+-- currents,               v  v
 (beta multiplier,     VCASP, VCASN          SUM node
  start-up)                  +-----------------------------------+
 VREF ---------------------->| readout_amp: folded cascode and   |----> OUT
                             | class-A output, Rf 40 kohm rppd,  |
                             | Cf 400 pF cap_cmim                |
                             +-----------------------------------+
```

## Results

Every figure below is from one run of `signoff run signoff/potentiostat.toml` on the schematic with estimated wire loads (2026-12-22, 5 min 5 s on 8 cores). No block is drawn yet, so no figure is from an extracted layout. The tt column gives the worst value at tt over the row's cell conditions and samples, and the worst column the worst value over the three corners.

| Row | Limit | tt | Worst | At | Status |
|---|---|---|---|---|---|
| cv_error_typ, readout error over the 250 mV/s triangle, codes 16 | at most 14 uA | 2.76 uA | 2.76 uA | tt | met |
| cv_error, the same after trim | at most 14 uA | 2.33 uA | 3.62 uA | slow_cold | met |
| gain_error_source, 10 samples | within +-2% | -0.72% | -1.24% | slow_cold | met |
| gain_error_sink, 10 samples | within +-2% | -0.83% | -1.25% | slow_cold | met |
| gain within +-1% (stretch) | within +-1% | -0.83% | -1.25% | slow_cold | missed, gates nothing |
| trim_step | at most 1% | 0.991% | 0.994% | fast_hot | met |
| trim_low | at most -15% | -15.34% | -15.32% | slow_cold | met |
| trim_high | at least 15% | 15.35% | 15.32% | slow_cold | met |
| offset, 3 sigma of 30 samples, before trim | within +-4 uA | 0.69 uA | 0.69 uA | tt | met |
| re_error | at most 3 mV | 0.014 mV | 0.24 mV | fast_hot | met |
| supply_transfer, 10 samples | at most 40 uA/V | 25.4 uA/V | 27.8 uA/V | slow_cold, 500 uA sunk | met |
| supply transfer at 10 uA/V (stretch) | at most 10 uA/V | 25.4 uA/V | 27.8 uA/V | slow_cold | missed, gates nothing |
| phase_margin, control loop | at least 45 deg | 53.6 deg | 53.6 deg | fast_hot, Cdl 100 nF, 500 uA sunk | met |
| readout_phase_margin | at least 45 deg | 98.8 deg | 93.2 deg | fast_hot | met |
| startup, ramps of 1 us and 1 ms | 0.9 to 1.1 | 1.00 | 1.00 | every corner | met |
| quiescent_current | at most 500 uA | 230 uA | | tt only | met |
| noise, 1 Hz to 1 kHz, from .noise | at most 10 nA | 9.17 nA | 9.65 nA | fast_hot, Cdl 1 uF, 500 uA sourced | met |
| model_agreement | at most 1.5 uA | | | | not measured, pending |

The behavioural model is not written yet. It stands in signoff/pending with the parts not built yet: the layout of the two mirrors, its extracted-core configuration, and the planted faults. The noise is an estimate from .noise, as the specification asks.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 V to 3.6 V, 0 V | one supply for everything |
| VSET | input | VREF +- 0.8 V | RE target, gate input |
| VREF | input | VDD/2 | mid-supply from outside; the summing node is held at it |
| RE | input | follows VSET | reference electrode sense, gate input |
| CE | output | VSS + 0.6 V to VDD - 0.6 V at 500 uA | counter electrode drive, +-500 uA |
| OUT | output | VREF +- 1.05 V | readout, OUT = VREF - 2 kohm x I_cell |
| TRIM_P0 to TRIM_P4 | input | static, VSS or VDD | code of the sourcing half, TRIM_P0 is the LSB |
| TRIM_N0 to TRIM_N4 | input | static, VSS or VDD | code of the sinking half |

I_cell is positive when CE sources current into the cell, and a sourced current moves OUT below VREF. The working electrode returns to VREF's potential outside the macro. Each half's copy is 86 fixed units plus 1, 2, 4, 8 and 16 switched units against a 2030-unit output device, so one code step is 0.985% and codes 0 and 31 give -15.3% and +15.3% of the nominal 1:20.

## Running it

You need the tools of the machine image (ngspice, the IHP SG13G2 kit under PDK_ROOT, and `signoff`), Python 3 with numpy and matplotlib, and pytest.

```
make          # typical voltammogram, plotted to doc/voltammogram.png
make test     # unit tests, then signoff run on every configuration in signoff/
```

`signoff` is the project's sign-off tool, and the project needs it: it runs every bench at every corner and judges each figure against the locked rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today's verdict is SIGNOFF OPEN, since the rows and parts listed in signoff/pending are not met or not built.

`make blocks` runs the design benches of each block at tt, and `make crossings` runs them, with the macro benches of design/crossings.toml, at the crossings of the specification's ranges. CI runs `bash .ci/run`, which installs the Python packages into build/venv and calls `make test`.

![Voltammogram at tt](doc/voltammogram.png)

The plot is from `make` (the cv_typ bench at tt, schematic): the true cell current and the readout over the triangle, and their difference against the true current.

## Production trim

The trim procedure is potentiostat/trim.py. It reads OUT at +-10 uA and +-500 uA at 3.3 V and 27 C, starting from codes 12 and 12 (at codes 16 and 16 a part whose rppd is 10% high reads inside the clip band at 500 uA). It solves both codes together, aiming 0.35% below 2 kohm, measures the chosen codes and their neighbours, keeps the nearest and accepts only when both slopes lie within +-0.65%. Swapped directions, missing or garbled records, clipped readings, codes out of range and a supply outside 3.3 V +-2% are rejected with a message.

```
python3 -m potentiostat.trim tests/cases/first.csv tests/cases/neighbours.csv
```

The record format is described in the module. The gain and cv benches drive the same procedure with simulated tester readings.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file; potentiostat.spice holds the instances and estimated wire loads |
| benches/ | sign-off decks and command benches, the cell dummy and the shared fixture |
| benches/blocks/ | design benches of single blocks |
| design/ | configurations for the block benches and the crossings, outside sign-off |
| potentiostat/ | trim procedure, measurements and the ngspice runner of the command benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and plots |
| tests/ | unit tests; tests/cases/ holds the records they read |

## CI time

The whole sign-off run takes 5 min 5 s on 8 cores (the run named under Results). A whole `.ci/run` on a clean clone, with an empty HOME, took 5 min 52 s on the same 8-core machine: the Python environment, 110 unit tests and the sign-off run, ending in SIGNOFF OPEN.
