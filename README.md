# Potentiostat macro for IHP SG13G2

This is a current-mirror potentiostat hard macro for a wearable electrochemical patch chip. It holds a three-electrode cell with the reference electrode (RE) at a set voltage (VSET) and reads the cell current in both directions from 10 uA to 500 uA as a voltage, OUT = VREF - 2 kohm x I_cell. A control amplifier drives the counter electrode (CE) through the output devices of two cascoded mirrors, and 1:20 copies of both halves feed a transimpedance amplifier. Its 40 kohm feedback resistor is rppd with a 7.4% share of rhigh, whose opposite temperature coefficient holds the gain within 0.3% from 0 C to 85 C, and its 10 kHz pole is set by 88 pF of MIM in parallel with PMOS gate capacitors, so that the macro keeps within half of the kit's MIM area per chip. Each copy has a 5-bit trim, set once at production test so that the gain lies within 2%. Every device is sg13_hv, on one supply of 3.0 V to 3.6 V, from 0 C to 85 C.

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
 VREF ---------------------->| readout_amp: folded cascode,      |----> OUT
                             | cascode-compensated class-A out,  |
                             | Rf 40 kohm rppd + rhigh, Cf MIM   |
                             | and PMOS pairs                    |
                             +-----------------------------------+
```

## Results

The figures below are from the `signoff run signoff/potentiostat.toml` of the CI run of 2026-12-24 on a clean clone (ending in SIGNOFF PASS, its rows in 960 s and its planted fault in 158 s on 8 cores, beside the blocks' own runs; an earlier clean-clone run and a local run of the same circuit that day gave the same rows) with every block of the core extracted from its layout: both mirrors, the bias generator, the control amplifier and the readout amplifier. Only the wiring between the blocks is still an estimate. The tt column gives the worst value at tt over the row's cell conditions and samples, and the worst column the worst value over the three corners. A negative vcell sinks current, so vcell = -0.8 V is 500 uA sunk.

| Row | Limit | tt | Worst | At | Status |
|---|---|---|---|---|---|
| cv_error_typ, readout error over the 250 mV/s triangle, codes 16 | at most 14 uA | 2.94 uA | 2.94 uA | tt | met |
| cv_error, the same after trim | at most 14 uA | 2.18 uA | 2.18 uA | tt | met |
| gain_error_source, 10 samples | within +-2% | -0.52% | -0.52% | tt | met |
| gain_error_sink, 10 samples | within +-2% | -0.58% | -0.58% | tt | met |
| gain within +-1% (stretch), both directions | within +-1% | -0.58% | -0.58% | tt | met, gates nothing |
| trim_step | at most 1% | 0.992% | 0.995% | fast_hot | met |
| trim_low | at most -15% | -15.35% | -15.32% | slow_cold | met |
| trim_high | at least 15% | 15.35% | 15.31% | slow_cold | met |
| offset, 3 sigma of 30 samples, before trim | within +-4 uA | 0.81 uA | 0.81 uA | tt | met |
| re_error | at most 3 mV | 0.009 mV | 0.16 mV | fast_hot | met |
| supply_transfer, VDD alone and VSS alone, 10 samples | at most 40 uA/V | 27.6 uA/V | 30.3 uA/V | fast_hot, vcell 0 V, VSS | met |
| supply transfer at 10 uA/V (stretch) | at most 10 uA/V | 27.6 uA/V | 30.3 uA/V | fast_hot, vcell 0 V, VSS | missed, gates nothing |
| phase_margin, control loop | at least 45 deg | 60.8 deg | 58.8 deg | fast_hot, Cdl 100 nF, vcell -0.8 V | met |
| phase_margin_part_current, Cdl 100 nF | at least 45 deg | 60.9 deg | 58.9 deg | fast_hot, vcell -0.5 V | met |
| readout_phase_margin | at least 45 deg | 68.3 deg | 65.5 deg | fast_hot, vcell -0.8 V | met |
| startup, ramps of 1 us and 1 ms | 0.9 to 1.1 | 1.00 | 1.00 | every corner | met |
| quiescent_current | at most 500 uA | 261.5 uA | | tt only | met |
| noise, 1 Hz to 1 kHz, from .noise | at most 10 nA | 7.45 nA | 7.57 nA | slow_cold, Cdl 1 uF, vcell -0.8 V | met |
| model_agreement, model against transistors on the trimmed transfer curve | at most 1.5 uA | 0.0097 uA | | tt only | met |

The macro holds 85,340 um² of MIM by the schematics' count (`python3 scripts/mim_area.py`, also run by the unit tests), within half of the kit's recommended MIM area for a whole chip (rule MIM.gR). The specification's 400 pF of cap_cmim for the readout's feedback capacitor would take more than that alone, so the datasheet's feedback-network notes describe the MIM and PMOS capacitor that replaces it.

Every drawn block is also signed off on its own configuration in the same CI run, each ending in SIGNOFF PASS: zero DRC errors in the kit's KLayout decks, an LVS match against its schematic, and one bench on the extracted block alone, loaded by its real neighbours.

| Block | Row on the block alone | Limit | Worst | Planted fault, caught by |
|---|---|---|---|---|
| pmos_mirror | copy_step, largest step over the 32 codes | at most 1% | 0.9853% (tt) | copy_step (bit 3 two units short) |
| nmos_mirror | copy_step | at most 1% | 0.9854% (slow_cold) | LVS (fixed copy on the output drain) |
| bias_generator | startup, outputs loaded by the blocks they feed | 0.9 to 1.1 | 1.00 | |
| control_amp | phase_margin, driving both mirrors into the cell dummy | at least 45 deg | 59.8 deg (fast_hot, Cdl 100 nF, vcell -0.8 V) | |
| readout_amp | readout_phase_margin, SUM fed by both mirrors' copies | at least 45 deg | 65.6 deg (fast_hot) | LVS (two Rf segments bridged by a jumper) |

The supply-transfer row moves VDD alone and then VSS alone against the bench's references (VREF's and VSET's sources and the WE return stay on the bench ground), and takes the worse rail. Its figure is the readout's ripple over the DC transimpedance measured in the same run, so it refers the readout's own ripple to the input. VSS is the worse rail at every corner and current, and VDD alone gives at most 5.6 uA/V. The readout amplifier's compensation returns OUT into its cascode, so that OUT no longer follows VSS above the loop's crossover as it did with a Miller capacitor on the output device's gate (228 uA/V at 1 MHz, doc/design_notes.rst), and SUM's 10.1 pF to VSS, seen through Cf, gives about half of what is left. Supply ripple also moves the true cell current, because the control loop has little gain at 1 kHz to 1 MHz, and the readout shows that current only through its 10 kHz pole. The psr bench prints that transfer beside the row's figure for each rail (cell_vdd_ua_per_v and cell_vss_ua_per_v), which gates nothing: in the same run it reached 123 uA/V from VDD and 189 uA/V from VSS at tt, and at most 132 uA/V from VDD (fast_hot) and 226 uA/V from VSS (slow_cold), at 500 uA.

The same run planted its circuit fault, the Rf segments typed as 66.4 um instead of 71.4 um in the readout's schematic and layout alike (Rf 6.5% low), and the untrimmed voltammogram row caught it at 29.6 uA. The noise is an estimate from .noise, as the specification asks. The crossings ran outside sign-off on the same circuit with every block extracted (`make crossings`, 2026-12-24, 5 samples at each of four crossings), where every row held, the gain after trim stayed within -0.57% and +0.47% and the supply transfer at most 31.0 uA/V, from VSS. They and the trim-step spread over mismatch (`make carry`) are recorded in doc/design_notes.rst, and the datasheet's model parameters, curves and doc/model_records.csv come from `make records` on the same day, the plot of each rail's supply transfer from `make supply-plot`. The datasheet, doc/datasheet.rst, gives every figure with its minimum, tt and maximum, the rows met with a thin margin, and what was not run.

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

You need the tools of the machine image (ngspice, Magic, the IHP SG13G2 kit under PDK_ROOT, and `signoff`) and Python 3 with its venv module. The first `make` or `make test` creates build/venv with the packages of requirements.txt (numpy, matplotlib, pytest and klayout), and every Python step of the Makefile runs in it, the command benches under `signoff` too.

```
make          # draw and extract the five blocks, then the typical voltammogram, plotted to doc/voltammogram.png
make test     # unit tests, then signoff run on every configuration in signoff/
```

`signoff` is the project's sign-off tool, and the project needs it: it runs every bench at every corner, checks every drawn block's DRC and LVS, and judges each figure against the locked rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today all six configurations end in SIGNOFF PASS. signoff/pending, which CI prints at the end, lists what is not built yet (the level shifter of the logic interface, whose limits are locked, the power-down rows and the macro as one cell) and the supply-transfer stretch row, which is missed.

| Target | What it does |
|---|---|
| `make layout` | draws the five blocks with the scripts in layout/ into build/gds/, checks that every active lies within 20 um of a tie of its own kind, and adds the resistor marks that Magic leaves out |
| `make extracted` | Magic's flat extraction of each block with parallel units merged and the wells' junctions added, into build/extracted/ |
| `make layout-plots` | the layout pictures in doc/ |
| `make blocks` | the design benches of each block at tt, on the drawn blocks except the control amplifier |
| `make crossings` | the block benches, and the macro benches of design/crossings.toml on the extracted core with 5 mismatch samples, at the crossings of the specification's ranges |
| `make carry` | each extracted mirror's copy-ratio bench with 30 mismatch samples at tt, and the spread of the largest trim step |
| `make records` | the model and cv benches at tt, slow_cold and fast_hot, then the model's replays of five scan rates and the datasheet's plots and doc/model_records.csv |
| `make supply-plot` | the psr bench at vcell 0 and the three corners, and the datasheet's plot of each rail's supply transfer, doc/supply_rails.png |

CI runs `bash .ci/run`, which checks the machine's tools and calls `make test`. The crossings, the trim-step spread and the model records take longer than CI allows, so they are make targets whose results are recorded in doc/design_notes.rst and the datasheet.

![Voltammogram at tt](doc/voltammogram.png)

The plot is from `make` (the cv_typ bench at tt, every block extracted): the true cell current and the readout over the triangle, and their difference against the true current.

## Layout

Every block is drawn by a short Magic script in layout/ from the kit's generator devices, and signed off on its own configuration in signoff/ (DRC with the kit's KLayout decks, LVS against its schematic in spice/, and one bench on the block alone, loaded by its real neighbours). The sizes are the GDS outlines and the areas signoff's figures, from the layouts of the CI run named under Results.

| Block | Script | Size | Area |
|---|---|---|---|
| pmos_mirror | layout/mirror.tcl pmos | 280.3 um x 325.8 um | 91,346 um² |
| nmos_mirror | layout/mirror.tcl nmos | 281.8 um x 327.3 um | 92,233 um² |
| bias_generator | layout/bias_generator.tcl | 133.7 um x 177.7 um | 23,762 um² |
| control_amp | layout/control_amp.tcl | 180.0 um x 476.0 um | 85,685 um² |
| readout_amp | layout/readout_amp.tcl | 650.5 um x 494.7 um | 321,822 um² |
| Sum | | | 614,848 um² |

Each layout script runs scripts/tie_check.py on the GDS it has just written and stops if any part of an NMOS active lies more than 20 um from a p+ substrate tie, or any part of a PMOS active more than 20 um from an n+ tie in its own well (the kit's rules LU.b and LU.a, whose distance the kit's deck does not measure). The largest distances are 16.35 um in readout_amp and at most 15.90 um in the other blocks.

The blocks are not yet assembled into one macro cell, so the wiring between them is still the estimate in spice/potentiostat.spice.

Both mirrors are drawn by one Magic script, layout/mirror.tcl, from the kit's generator devices. Each is a 21 by 115 array of 1.5 um by 10 um units, 2147 active units inside a ring of 268 dummies, with the output device, the fixed copy and each trim bit placed point-symmetrically about bit 0 at the centre. The cascodes form an array of their own on the east side and the unit switches sit below. The cells measure 279.8 um by 325.3 um (PMOS) and 281.8 um by 327.3 um (NMOS), with the array's own tie ring strapped on every side and an outer ring of the other tie (substrate to VSS around the PMOS array, an n-well ring to VDD around the NMOS array), because the output drains leave the chip at CE. The source rail is strapped on every row and column from metal2 to metal5 and fed from a metal5 spine, which keeps the groups' mean source potentials within 3 uV of each other at 500 uA. The output's drain wiring drops about 3 mV more than the copy's at 500 uA, which reads about 0.05% high and which the trim absorbs (both hand calculations are in doc/design_notes.rst). Only the mirror devices are in common centroid: the cascode array holds the bit cascodes, the fixed copy's and the output's in rows of their own, and the drain strap gives the units of different groups unequal gate-to-drain capacitance, both of which the trim at 27 C absorbs.

![pmos_mirror](doc/pmos_mirror_layout.png) ![nmos_mirror](doc/nmos_mirror_layout.png)

The bias generator's beta multiplier is an 8 by 8 array with the four diode units on the diagonals of its inner 4 by 4 and the start-up sense units in its dummy ring. The control amplifier's input pairs, switch halves, top mirror and bottom sources are cross-quads about one axis, and its translinear loop uses the mirrors' own output unit, so that its ratio to the output devices holds across blocks. The readout amplifier's Cf is 24 rows of PMOS units in two-row n-well islands, interleaved ABBA between the SUM-side and FB-side groups under the 12 MIM units, every SUM-side island inside a p+ ring strapped on metal2 and returned to the VSS port from both ends. Rf is one row of its four rppd segments with the rhigh segment in the middle and a dummy at each end, and the input pair shares one centroid with its tail, each 30 um finger with a p+ tap row above its gate as well as below. The compensation and balance capacitors are the four MIM units over the upper row, and the gate's damping capacitor a small MIM unit over the lower row's east end. doc/design_notes.rst lists the placement of every block and each drawing failure, and doc/design_review.rst the matching choices to check (D1 to D8).

![bias_generator](doc/bias_generator_layout.png) ![control_amp](doc/control_amp_layout.png) ![readout_amp](doc/readout_amp_layout.png)

Sign-off simulates the project's own extraction of each block (scripts/extract_merged.py): Magic's flat netlist, with the parallel units of each group merged into one instance, the resistor segments and MIM units as drawn, the capacitance between each pair of nets summed, and the junction of every labelled well to the substrate, which Magic does not extract, added from the well's drawn area and edge with the kit's figures. signoff's finger-by-finger netlist of 4,587 devices a mirror would take days of CPU time in the macro's benches.

## Production trim

The trim procedure is potentiostat/trim.py. It reads OUT at +-10 uA and +-500 uA at 3.3 V and 27 C, starting from codes 12 and 12 (at codes 16 and 16 a part whose rppd is 10% high reads inside the clip band at 500 uA). It solves both codes together, aiming 0.1% below 2 kohm, measures the chosen codes and their neighbours, keeps the nearest and accepts only when both slopes lie within +-0.65%. Swapped directions, missing or garbled records, clipped readings, codes out of range and a supply outside 3.3 V +-2% are rejected with a message.

```
python3 -m potentiostat.trim tests/cases/first.csv tests/cases/neighbours.csv
```

The record format is described in the module. The first records must be taken at codes 12 and 12, and the command line rejects any other start. The gain and cv benches drive the same procedure, from the same start, with simulated tester readings.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file; potentiostat.spice holds the instances and the estimated wire loads between blocks, which stay until the macro is assembled |
| layout/ | the Magic scripts that draw the mirrors (one script for both halves) and the other three blocks |
| benches/ | sign-off decks and command benches, the cell dummy and the shared fixture |
| benches/mirrors/ | the mirrors' copy-ratio benches on the block alone |
| benches/blocks/ | design benches of single blocks |
| design/ | configurations for the block benches and the crossings, outside sign-off |
| potentiostat/ | trim procedure, behavioural model and its fits, measurements, the merged extraction and the ngspice runs of the command benches |
| scripts/ | plots, the extraction driver, the trim-step spread and the model records |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots and the model records |
| tests/ | unit tests; tests/cases/ holds the records they read, tests/faults/ the planted faults |

## CI time

A whole `.ci/run` on a clean clone, with an empty HOME, took 20 min 1 s on the 8-core machine (2026-12-24): the Python environment, the five layouts and their merged extractions, 313 unit tests, and signoff run on all six configurations, each ending in SIGNOFF PASS (the run named under Results). `make test` starts the macro's run in the background and runs the five blocks' configurations beside it, one after another and at a lower priority. The macro's rows took 960 s and its planted fault 158 s. An earlier clean-clone run of the same circuit, whose later commits changed only documentation and signoff/pending, took 19 min 6 s (rows 923 s, fault 139 s), so the run time varies by about a minute and sits at the 20 minutes that CI should stay under. Plain `make` in a fresh clone with an empty HOME took 3 min 12 s.

The run before this change took 20 min 57 s. Three changes shortened it, and one lengthened it:

- The five blocks are drawn and extracted side by side (`make layout` and `make extracted` run one job a block), in 42 s against 137 s.
- The macro's planted fault redraws and re-extracts the readout amplifier alone, whose schematic and layout it patches.
- The blocks' sign-off runs at a lower priority, so that the macro's rows, the longest part, keep the cores that they can use.
- The psr bench runs two AC sweeps a point, one a rail, and its 90 runs took 998 CPU-seconds, about twice as many as before.

The gain bench, 30 runs of about 100 s each, is still the longest part of the macro's rows. Each of its operating points goes through gmin stepping.
