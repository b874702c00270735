Potentiostat macro datasheet
============================

The potentiostat macro holds a three-electrode electrochemical cell at a set
potential and reads the cell current in both directions, from 10 uA to
500 uA, as a voltage on OUT. A control amplifier compares the reference
electrode (RE) with the set voltage (VSET) and drives the counter electrode
(CE) through the output devices of two cascoded current mirrors, one
sourcing and one sinking. A 1:20 copy of each mirror feeds a summing node
that a transimpedance amplifier holds at VREF, so that::

    OUT = VREF - 2 kohm x I_cell

where I_cell is positive when CE sources current into the cell. Each copy
has a 5-bit trim that you set once at production test, after which the gain
lies within 2% of 2 kohm over supply, temperature and process. Every device
is sg13_hv of IHP SG13G2, on one supply of 3.0 V to 3.6 V, from 0 C to 85 C.

Block diagram
-------------

::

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

Every block is drawn and extracted. The sizes are the GDS outlines:

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
   * - pmos_mirror
     - 280.3 um x 325.8 um
     - 91,346 um²
   * - nmos_mirror
     - 281.8 um x 327.3 um
     - 92,233 um²
   * - bias_generator
     - 133.7 um x 177.7 um
     - 23,762 um²
   * - control_amp
     - 180.0 um x 476.0 um
     - 85,685 um²
   * - readout_amp
     - 650.5 um x 494.7 um
     - 321,822 um²
   * - Sum
     -
     - 614,848 um²

The blocks are not yet assembled into one cell, so the wiring between them
is an estimate.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Function
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V, 0 V
     - one supply for every block
   * - VSET
     - input
     - VREF - 0.8 V to VREF + 0.8 V
     - cell potential target for RE, a gate input
   * - VREF
     - input
     - VDD/2
     - readout reference, a gate input; the summing node is held at it
   * - RE
     - input
     - follows VSET
     - reference electrode sense, a gate input
   * - CE
     - output
     - VSS + 0.6 V to VDD - 0.6 V at 500 uA
     - counter electrode drive, up to 500 uA either way
   * - OUT
     - output
     - VREF - 1.05 V to VREF + 1.05 V
     - readout, 2 kohm x I_cell below VREF
   * - TRIM_P0 to TRIM_P4
     - input
     - static, VSS or VDD
     - code of the sourcing half, TRIM_P0 is the LSB
   * - TRIM_N0 to TRIM_N4
     - input
     - static, VSS or VDD
     - code of the sinking half, TRIM_N0 is the LSB

A sourced cell current moves OUT below VREF. The working electrode (WE) is
not a port: it returns outside the macro to a node at VREF's potential.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 3.0 V to 3.6 V
   * - Temperature
     - 0 C to 85 C
   * - Cell current
     - -500 uA to +500 uA, specified from 10 uA in either direction
   * - Cell potential, VSET - VREF
     - -0.8 V to +0.8 V
   * - Cell
     - the Randles dummy below, Cdl from 100 nF to 1 uF
   * - OUT load
     - 10 pF, no DC load
   * - Trim codes
     - set at 3.3 V and 27 C, then held

Every figure in this datasheet was simulated with a Randles cell dummy of
200 ohm from CE to RE, 300 ohm of solution from RE to the interface, and
1.3 kohm of charge-transfer resistance across the double-layer capacitance
Cdl, with 5 pF of pad and wiring on each electrode and a 10 ohm WE return.
VREF was driven from VDD/2 through 100 ohm, VSET through 1 kohm and each trim
pin through 1 kohm.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 12 8 7 13

   * - Parameter
     - Conditions
     - Min
     - tt
     - Max
     - Unit
     - Source
   * - Gain error after trim, sourced
     - slope from 10 uA to 500 uA, codes set at 3.3 V and 27 C, 10 samples a corner
     - -0.52
     - -0.52 to +0.34
     - +0.44
     - %
     - extracted, S
   * - Gain error after trim, sunk
     - as above
     - -0.58
     - -0.58 to +0.27
     - +0.56
     - %
     - extracted, S
   * - Reading error after trim
     - 250 mV/s triangle of +-0.8 V, Cdl 1 uF
     - 1.15
     - 2.18
     - 2.18
     - uA
     - extracted, S
   * - Reading error before trim
     - as above, codes 16 and 16
     -
     - 2.94
     -
     - uA
     - extracted, S
   * - Offset before trim
     - zero current, codes 16 and 16, mean -+ 3 sigma of 30 samples at tt
     - -0.76
     -
     - +0.81
     - uA
     - extracted, S
   * - Offset before trim, 3 sigma
     - as above, about the mean
     -
     - 0.79
     -
     - uA
     - extracted, S
   * - Largest trim step against 1:20
     - over the 32 codes, no mismatch
     - 0.990
     - 0.992
     - 0.995
     - %
     - extracted, S
   * - Largest trim step against 1:20, with mismatch
     - 30 samples at tt, pmos_mirror / nmos_mirror
     -
     - 1.023 / 1.059 mean
     - 1.116 / 1.263
     - %
     - extracted, C
   * - Trim range, code 0
     - against 1:20
     - -15.35
     - -15.35
     - -15.32
     - %
     - extracted, S
   * - Trim range, code 31
     - against 1:20
     - +15.31
     - +15.35
     - +15.39
     - %
     - extracted, S
   * - One code against the trimmed gain
     - at the trimmed codes, from the trim's records
     - 0.855
     - 0.968
     - 1.077
     - %
     - extracted, R
   * - RE error beyond its zero-current offset
     - VSET - VREF from -0.8 V to +0.8 V
     - 0.009
     - 0.009
     - 0.156
     - mV
     - extracted, S
   * - Supply transfer to the reading, worse rail
     - 1 kHz to 1 MHz, input-referred, VDD alone and VSS alone, vcell -0.8, 0, +0.8 V, 10 samples
     - 21.0
     - 22.4 to 27.6
     - 30.3
     - uA/V
     - extracted, S
   * - Supply transfer to the reading, VDD
     - as above, VDD alone
     - 0.86
     - 0.99 to 3.29
     - 5.60
     - uA/V
     - extracted, S
   * - Supply transfer to the reading, VSS
     - as above, VSS alone against VREF, VSET and the WE return
     - 21.0
     - 22.4 to 27.6
     - 30.3
     - uA/V
     - extracted, S
   * - Supply transfer to the true cell current
     - as above, VDD and VSS, largest at 500 uA
     -
     - 123 and 189
     - 132 and 226
     - uA/V
     - extracted, S
   * - Control loop phase margin
     - Cdl 100 nF and 1 uF, vcell -0.8, 0, +0.8 V
     - 58.8
     - 60.8 to 86.7
     - 87.2
     - deg
     - extracted, S
   * - Control loop phase margin at part current
     - Cdl 100 nF, vcell +-0.2, +-0.35, +-0.5 V
     - 58.9
     - 60.9 to 81.1
     - 84.4
     - deg
     - extracted, S
   * - Readout loop phase margin
     - vcell -0.8, 0, +0.8 V
     - 65.5
     - 68.3 to 71.1
     - 73.0
     - deg
     - extracted, S
   * - Bias current after a supply ramp, against its steady value
     - ramps from 0 V in 1 us and 1 ms
     - 1.00
     - 1.00
     - 1.00
     -
     - extracted, S
   * - Quiescent supply current
     - no cell current, 3.3 V, 27 C
     -
     - 261.5
     -
     - uA
     - extracted, S
   * - Input-referred noise, 1 Hz to 1 kHz
     - estimated from .noise, Cdl 100 nF and 1 uF, vcell -0.8, 0, +0.8 V
     - 2.21
     - 2.39 to 7.45
     - 7.57
     - nA rms
     - extracted, S
   * - Input-referred noise floor
     - zero current, Cdl 1 uF, fitted from .noise
     - 69.1
     - 70.5
     - 76.1
     - pA/rtHz
     - extracted, R
   * - Flicker corner of the input-referred noise
     - as above
     - 138
     - 141
     - 141
     - Hz
     - extracted, R
   * - Model against transistors
     - trimmed transfer curve, -500 uA to +500 uA
     - 0.0097
     - 0.0097
     - 0.1659
     - uA
     - model and extracted, S (tt) and R

The runs named in the Source column are:

- S: ``signoff run signoff/potentiostat.toml`` in the CI run of 2026-12-24 on
  a clean clone, ending in SIGNOFF PASS (rows 960 s, planted fault 158 s,
  on 8 cores, beside the blocks' own runs), with every block extracted from
  its layout.
- R: the runs of ``make records``, 2026-12-24, on the same circuit as S: the
  model and cv benches at tt, slow_cold and fast_hot, and scripts/records.py
  on their results.
- C: ``make carry``, run by ``make records`` on the same day, each mirror's
  copy-ratio bench on the extracted block alone with 30 mismatch samples at
  tt.

Sources: *extracted* means every block was simulated from its own
extraction (Magic's flat netlist with each group's parallel units merged,
resistor segments and MIM units as drawn, every wiring capacitor kept, and
each well's junction to the substrate added from its drawn area and edge),
with the wiring between blocks estimated,
and *model* means the behavioural model described below. The corners are tt (3.3 V, 27 C), slow_cold
(ss with the slow resistor and capacitor corners, 3.0 V, 0 C) and fast_hot (ff
with the fast resistor and capacitor corners, 3.6 V, 85 C). Rows marked with
samples ran that many fixed-seed mismatch samples at each corner, and the
minimum and maximum are taken over the samples. Rows with a cell condition
(Cdl, vcell) ran every combination, and vcell = VSET - VREF, so that
vcell = -0.8 V is 500 uA sunk.

Typical performance curves
--------------------------

.. image:: voltammograms_model.png

Voltammograms at tt after trim, from ``make records``: the model at 10 mV/s
with Cdl of 100 nF and 1 uF (the capacitive current is then 1 nA to 10 nA,
so the traces lie on each other), the model and the transistors (the cv
bench, every block extracted) at 250 mV/s with Cdl 1 uF, and each reading's
error against the true cell current. The error is the trimmed gain, 0.44%
low at tt.

.. image:: readout_error.png

Reading error against current after trim at the three corners, from the
model bench's transfer curve (points, transistors with every block extracted)
and the model (lines), ``make records``. At tt the error is the trim's aim, 0.1%
below 2 kohm, and the residual of the nearest code, 0.44% low in all. At
the other corners the error is that corner's own code residual together
with the small drift that the composite Rf leaves from 27 C. At fast_hot the transistors read about 0.15 uA more than the model
at 500 uA sunk, which is the leakage of the feedback capacitor's SUM-side
well (see the model's parameters below).

.. image:: supply_transfer.png

Supply transfer from VDD at zero cell current after trim, from the model
bench's AC run (every block extracted), ``make records``. The solid lines are
the readout's ripple referred to the input, which the supply-transfer row
bounds between 1 kHz and 1 MHz for each rail (black line, 40 uA/V). The
ground's transfer is in the next plot. The dashed lines are the true cell
current's own ripple, discussed under the integration notes.

.. image:: supply_rails.png

Readout ripple of each rail alone at zero cell current, referred to the cell
(``make supply-plot``: the psr bench at vcell 0 and the three corners, its
first mismatch sample, every block extracted). VSS is moved against VREF's
and VSET's sources and the WE return, which stay on the bench's ground. The
black line is the supply-transfer row's 40 uA/V. The same runs give:

.. list-table::
   :header-rows: 1

   * - Rail, corner
     - 1 kHz
     - 10 kHz
     - 100 kHz
     - 1 MHz
   * - VDD, tt
     - 0.02 uA/V
     - 0.05 uA/V
     - 0.42 uA/V
     - 1.03 uA/V
   * - VDD, slow_cold
     - 0.07 uA/V
     - 0.07 uA/V
     - 0.38 uA/V
     - 0.89 uA/V
   * - VDD, fast_hot
     - 0.02 uA/V
     - 0.11 uA/V
     - 0.56 uA/V
     - 1.21 uA/V
   * - VSS, tt
     - 1.68 uA/V
     - 12.6 uA/V
     - 19.1 uA/V
     - 27.4 uA/V
   * - VSS, slow_cold
     - 1.70 uA/V
     - 12.0 uA/V
     - 17.1 uA/V
     - 26.0 uA/V
   * - VSS, fast_hot
     - 1.67 uA/V
     - 13.1 uA/V
     - 21.4 uA/V
     - 30.1 uA/V

.. image:: noise_density.png

Input-referred noise density at zero cell current, Cdl 1 uF, from the model
bench's .noise run (every block extracted) and its fit, ``make records``. Above
about 3 kHz the readout's own pole filters the density, which the model
leaves out, since its band ends at 1 kHz.

.. image:: trim_steps.png

Largest trim step of each mirror over 30 mismatch samples at tt, extracted,
from ``make carry``. See the notes on margins.

.. image:: pmos_mirror_layout.png

.. image:: nmos_mirror_layout.png

The drawn mirrors, from ``make layout-plots``. Each is a 21 by 115 array of
1.5 um by 10 um units (2147 active units inside 268 dummies) with the output
device, the fixed copy and each trim bit placed point-symmetrically about bit
0 at the centre. The cascodes form an array of their own on the east side,
and the unit switches sit below.

.. image:: bias_generator_layout.png

.. image:: control_amp_layout.png

.. image:: readout_amp_layout.png

The bias generator, the control amplifier and the readout amplifier, from
``make layout-plots``. The readout's Cf array fills its south half under the
12 MIM units, with the Rf row, the input pair and the bias devices above it.
The design notes give each block's placement and matching.

Production trim
---------------

You trim each part once, at 3.3 V +-2% and 27 C, with a source of cell
current on the cell pins and a voltmeter on OUT and VREF. The procedure is
potentiostat/trim.py:

#. Set TRIM_P and TRIM_N to 12 and 12 and record OUT and VREF at +10 uA,
   +500 uA, -10 uA and -500 uA. Do not start from other codes: at codes 16
   and 16 a part whose rppd is 10% high reads inside the clip band at 500 uA,
   and the command line rejects a first record taken at any other codes.
#. Run ``python3 -m potentiostat.trim FIRST.csv``. It solves both codes
   together from the two slopes, aiming 0.1% below 2 kohm, and prints the
   proposed pair.
#. Record the same four points at the proposed pair and at each pair one
   code away in either half (up to five pairs, within 0 to 31).
#. Run ``python3 -m potentiostat.trim FIRST.csv NEIGHBOURS.csv``. It keeps the
   pair whose larger slope error is least, and accepts it only when both
   slopes lie within +-0.65% of the target. Burn that pair.

Records are CSV, one reading a line. Blank lines, lines starting with # and a
header line of the field names are skipped.

.. list-table::
   :header-rows: 1

   * - Field
     - Unit
     - Content
   * - code_p
     -
     - TRIM_P code applied, 0 to 31
   * - code_n
     -
     - TRIM_N code applied, 0 to 31
   * - current_ua
     - uA
     - true cell current, positive when CE sources
   * - out_v
     - V
     - OUT
   * - vref_v
     - V
     - VREF
   * - vdd_v
     - V
     - VDD

Each code pair needs one reading within half of its value of each of +10,
+500, -10 and -500 uA. The procedure rejects, with a message and exit status
1, a swapped direction, a missing or garbled record, a reading within 0.1 V
of the output's swing limit, a code out of range, a slope more than 30% from
2 kohm and a supply outside 3.3 V +-2%.

One code step adds or removes one unit against the 86 fixed units plus the
code, so its weight against the trimmed gain depends on where the part trims.
The model bench measured it from the trim's own neighbour records at each
process corner (``make records``, transistors with every block extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed codes
     - One TRIM_P code
     - One TRIM_N code
   * - tt
     - 15, 15
     - 0.968%
     - 0.968%
   * - slow_cold (ss, slow rppd)
     - 5, 5
     - 1.076%
     - 1.077%
   * - fast_hot (ff, fast rppd)
     - 28, 28
     - 0.855%
     - 0.855%

Each figure is the change of that half's slope between the two nearest pairs
one code apart, against the trimmed slope. It lies 2% to 2.5% below one
unit against the copy's units, because each slope carries a share of the
other half.

The nearest code can therefore leave a part up to half a step from the
target, 0.54% at the slow corner, where one code is worth 1.08% of the gain
although the trim-step row, against the nominal 1:20, reads under 1%.

Integration notes
-----------------

**VREF and the WE return.** VREF is a gate input of the readout amplifier,
and the summing node follows it, so OUT is referred to VREF and not to VSS.
Read OUT differentially against VREF, or give your ADC the same VREF. The
working electrode must return to a low-impedance node at VREF's potential
outside the macro. Every cell current flows through that return, so its
resistance adds to the solution resistance: the 10 ohm return of the
characterisation drops 5 mV at 500 uA, which shifts the cell potential but
not the reading.

**Supply decoupling.** The macro has no decoupling of its own. Decouple VDD
next to the macro so that ripple from 1 kHz to 1 MHz stays in the millivolt
range.

**What the supply-transfer figure means.** The supply_transfer row is the
ripple that VDD alone, and then VSS alone, puts on OUT - VREF, divided by
the transimpedance measured in the same run, and it takes the worse rail. It
is the error that ripple adds to your reading, referred to the cell current.
VSS is the worse rail: at most 30.3 uA/V, so 10 mV of ground ripple between
the macro's VSS and VREF adds at most 0.30 uA to the reading between 1 kHz
and 1 MHz. VDD alone gives at most 5.6 uA/V.

**What the cell current does under ripple.** Between 1 kHz and 1 MHz the
control loop has little gain, so supply ripple also moves the true cell
current, and the readout shows that through its 10 kHz pole only. At zero
cell current and tt the transfer from VDD stays below 0.2 uA/V up to 10 kHz and
reaches 2.9 uA/V at 100 kHz and 16 uA/V at 1 MHz (the dashed lines in the
supply plot, R), and at 500 uA the psr bench measured up to 132 uA/V
from VDD and 226 uA/V from VSS between 1 kHz and 1 MHz (S). 10 mV of ripple
there can therefore move the current in your cell by up to 2.3 uA while the
reading moves by at most 0.30 uA. If your electrochemistry is sensitive to
fast current ripple, keep the ripple on both rails well below 10 mV.

**Feedback network and MIM area.** Rf is four 2 um by 71.4 um rppd
segments in series with one 13 um by 28 um rhigh segment, 7.4% of the
40 kohm. rhigh's coefficient (-2300 ppm/K) cancels rppd's (+170 ppm/K), so
the transimpedance of the readout block moves by at most +0.08% at tt,
+0.14% at slow_cold and +0.26% at fast_hot between 27 C and either end of
the temperature range, against -0.42% and +1.10% with rppd alone (readout_rf
block bench). The share holds only for these segment lengths, because each
segment's end resistance has a coefficient of its own. The corners move
both materials together, and in the opposed case of rppd 10% high and rhigh
25% low, which no corner covers, the drift reaches +0.39% at 85 C and
-0.07% at 0 C (a resistor replica run at tt with those sheet resistances).
The trim therefore aims 0.1% low.

The specification names about 400 pF of cap_cmim for the readout's 10 kHz
pole. That is 264,600 um² of MIM, more than the kit's recommended
174,800 um² for a whole chip (rule MIM.gR), so the macro keeps its MIM
within half of that figure: 85,340 um² by the schematic's count (the
readout's Cf, compensation, balance and damping units and the control
amplifier's three bridge units, none above 5,625 um²). Cf is 12 units of 70 um by 70 um (88 pF) in
parallel with two groups of PMOS gate-to-well capacitors, one with its gate
on SUM and one on FB, each 71,000 um² of gate, with source and drain at VSS.
Their channel never inverts, so the pair moves only between depletion and
accumulation, 251 pF at OUT = VREF and 331 pF at +-1 V. The closed-loop
pole stays within 8.2 kHz to 13.7 kHz over OUT's swing at every corner and
crossing on the schematic, and within 7.76 kHz to 13.08 kHz over OUT =
VREF +-1.05 V on the drawn block (readout_pole block bench). Each group sits
in its own n-well, six islands of 631 um by 24 um (91,167 um² with 7,861 um
of edge), whose junction adds 5.8 pF from SUM and 5.8 pF from FB to the
substrate (5.0 pF to 7.4 pF over FB's swing). The readout's phase margin is
at least 65.5 degrees with them (S).

The group whose well is SUM has its source and drain at VSS, so its reversed
junctions draw current from the summing node at high temperature: 0.04 nA at
tt, 4.95 nA at fast_hot with OUT at VREF and 28.3 nA with OUT at
VREF + 1.05 V (readout_leakage block bench on the drawn block, with the
source and drain area as drawn). Referred to the cell that is 0.10 uA at
zero current at fast_hot, and it moves the sinking slope by about +0.09%
there. The same bench on the readout's schematic gives the same figures
within 1%. The trim at 27 C does not see
it, so it is part of the gain and offset after trim at 85 C. The well's own
junction to the substrate adds about 0.75 nA at 85 C by the kit's diode
figures, which the extraction does not simulate.

**Pick-up from VSS.** Ground ripple reaches the reading largely through
SUM's capacitance to VSS, which the readout turns into OUT ripple through
Cf above its pole. The extracted readout gives SUM 10.1 pF to VSS: 5.8 pF
of the SUM-side well's junction to the substrate, 2.2 pF of wiring and
about 2.1 pF of the Cf group's p+ junctions (2,911 um² drawn, by the kit's
junction figures at 1.65 V). The mirrors' copy outputs add under 0.1 pF.
That alone is about 15 uA/V from VSS at fast_hot, half of the row's figure
there. The readout's compensation returns OUT into its cascode rather than onto the output device's gate, so OUT does
not follow VSS above the loop's crossover, which had given 228 uA/V at
1 MHz. Each SUM island sits in a p+ ring that returns to the VSS port on its
own straps. Keep VSS at the macro quiet against VREF, and return VREF's
source and the WE return to the same ground as VSS.

**Start-up.** The bias generator has its own start-up circuit. The bias
starts on supply ramps of 1 us and 1 ms at every corner, with no external
enable.

**Trim pins.** The trim pins are static gate inputs. Tie them to VDD or VSS,
or drive them from fuses or a register that holds its value whenever VDD is
present.

**OUT.** The readout's output stage is class A, pulled up by a fixed 80 uA.
Load OUT with 10 pF and no DC current, for example a sampling ADC with its
own buffer.

Behavioural model
-----------------

potentiostat/model.py computes the reading from the cell current with::

    OUT - VREF = -R_T(I) x I + V_os,    R_T(I) = Rf x k(I)

where Rf is the readout's feedback resistance, V_os its offset, and k(I) the
copy ratio of the half that carries the current (sourcing for I >= 0, sinking
below) at its trimmed code::

    k(I) = k0 x (1 + change x (|I| / 500 uA)^order)

The supply transfer H(f, I), in uA of reading per volt on VDD, is the AC
runs' complex response at five cell currents (-500, -250, 0, +250 and
+500 uA), interpolated in log frequency and then linearly in current, since
it has a zero, a notch and a resonance near 3 MHz that no single pole
describes and it changes with the current and its direction. A current more
than 50 uA beyond the table is refused. The input-referred
noise density is S(f) = floor x sqrt(1 + fc / f), and the model draws it as a
seeded time series shaped from that density. The cell's current comes from
the Randles dummy's own elements, and ``model.replay`` plays a +-0.8 V
triangle at any scan rate through the cell and the readout, with the noise
and, if you give one, a sine on VDD at the cell current of each sample. A
replay is sampled at 2 kHz unless you ask for another rate, and carries
ripple only from the table's lowest frequency (10 Hz) up to below half its
sample rate, so a ripple at 100 kHz needs sample_hz above 200 kHz. It
refuses a ripple outside that band. For example::

    from potentiostat import model
    parameters = model.load("build/records/runs/spec/model/tt/model.json")
    time, cell_v, true_ua, out_v, read_ua = model.replay(parameters, 0.01, model.Cell(cdl_f=1e-7))

The model bench (``signoff sim signoff/potentiostat.toml model``) fits every
parameter at its own corner from block runs on the kit: each mirror's copy
ratio from 10 uA to 500 uA at the trimmed codes with CE where the cell dummy
puts it, the readout amplifier's transimpedance and offset with a current
into the summing node, and the whole macro's supply transfer from VDD (AC)
at the five currents and its noise (.noise) at zero cell current. It then runs the
whole macro's trimmed
transfer curve at 19 currents from -500 uA to +500 uA and prints the largest
difference between model and transistors as model.error_ua. Sign-off judges
it at tt against 1.5 uA. The fitted parameters at the three corners were
(``make records``, transistors with every block extracted):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - Trimmed codes
     - 15, 15
     - 5, 5
     - 28, 28
   * - Rf
     - 40.006 kohm
     - 44.498 kohm
     - 35.675 kohm
   * - V_os
     - -48.5 uV
     - -43.1 uV
     - +185.4 uV
   * - Largest residual of the readout's straight-line fit
     - 4.1 uV
     - 2.3 uV
     - 208.4 uV
   * - Sourcing k0, against 1:20
     - -0.494%
     - -10.345%
     - +12.315%
   * - Sourcing change at 500 uA, order
     - +0.038%, 6.30
     - +0.032%, 6.69
     - +0.051%, 6.13
   * - Sinking k0, against 1:20
     - -0.490%
     - -10.342%
     - +12.318%
   * - Sinking change at 500 uA, order
     - +0.086%, 2.92
     - +0.088%, 2.85
     - +0.094%, 3.29
   * - Largest H(f) from VDD, 1 kHz to 1 MHz, zero current
     - 1.04 uA/V
     - 0.99 uA/V
     - 1.13 uA/V
   * - Largest H(f) from VDD, 1 kHz to 1 MHz, over the five currents
     - 3.48 uA/V at -250 uA
     - 3.13 uA/V at -500 uA
     - 5.00 uA/V at +500 uA
   * - Noise floor, flicker corner
     - 70.5 pA/rtHz, 141 Hz
     - 69.1 pA/rtHz, 138 Hz
     - 76.1 pA/rtHz, 141 Hz
   * - Noise 1 Hz to 1 kHz, model and .noise
     - 3.13 and 3.31 nA
     - 3.05 and 3.23 nA
     - 3.38 and 3.58 nA
   * - model.error_ua
     - 0.0097 uA
     - 0.0101 uA
     - 0.1659 uA

The copies' change with current is small and mostly at the top of the range,
where each output cascode nears the edge of saturation as CE moves 0.9 V
from mid-supply. The sign-off run S found the same 0.0097 uA at tt.

At fast_hot the readout is not quite a straight line. Its slope is 0.06%
steeper with OUT above VREF (current sunk) than below, and the fit leaves
208 uV at the ends against under 5 uV at the other corners. That is the
size of the leakage of the feedback capacitor's SUM-side well at 85 C,
which grows from about 5 nA at OUT = VREF to about 20 nA at VREF + 0.9 V.
The model leaves it out, so at fast_hot it reads 0.17 uA apart from the
transistors at 500 uA sunk. Sign-off judges the model at tt only.

The fitted noise floor and corner integrate to within 6% of the .noise
spectrum itself from 1 Hz to 1 kHz (5% less at tt), because the density
rises near 1 kHz ahead of the readout's pole. On the cv bench's 250 mV/s
triangle (transistors, every block extracted), the model's readout of the
transistors' own cell current agreed with their OUT within 0.017 uA at tt
and slow_cold and 0.17 uA at fast_hot, and the model's cell current agreed
with the transistors' within 0.065 uA at tt and slow_cold and 0.17 uA at
fast_hot.

``make records`` replays the five scan rates of 10, 25, 50, 100 and
250 mV/s at Cdl 100 nF and 1 uF at the three corners, and writes
doc/model_records.csv and the plots above. Over those 30 replays the peak
currents were +-496.90 uA to +-497.06 uA, the largest reading error was
2.19 uA at tt, 1.16 uA at slow_cold and 1.43 uA at fast_hot, almost all of
it the trimmed gain, and the noise in the reading was 3.2 to 4.0 nA rms (it
grows at the slow rates, whose longer records reach further into the
flicker noise).

Margins, stretch rows and what was not run
------------------------------------------

Every row of the specification is met in the sign-off run S, and its
planted circuit fault, the four Rf segments typed as 66.4 um instead of
71.4 um in the readout's schematic and layout alike (Rf 6.5% low), was
caught by the untrimmed voltammogram row at 29.6 uA in S. The same CI run
signed off every block on its own, each with zero DRC errors and an LVS
match, and the readout's layout fault, two Rf segments bridged by a jumper,
was caught by its LVS.

Rows met with a thin margin:

- The largest trim step is 0.995% at fast_hot against at most 1%. The row is
  judged without mismatch. With mismatch, the 15 to 16 carry makes one step
  exceed 1% on most parts, 22 of 30 pmos_mirror samples and all 30
  nmos_mirror samples, up to 1.263% (C, see the trim-step plot). The gain after trim,
  which carries it, stays within +-0.58% over the 30 samples of S.
- The trim range reaches -15.32% and +15.31% at slow_cold against +-15%.
  With mismatch, either end can fall short on some samples: code 0 reached
  only -14.97% (pmos_mirror) and -14.85% (nmos_mirror), and code 31 only
  +14.66% and +14.41% (C).
  The gain rows after trim, with their own 10 samples a corner, held in
  every sample.

One stretch row is met in S and the other is missed. Neither gates
anything:

- Gain within +-1% after trim is met: the 60 slopes (30 samples, sourced
  and sunk) lie within -0.58% and +0.56%. The composite Rf holds the
  transimpedance within 0.3% of its 27 C value over temperature, which took
  the worst slope from +-1.16% to this.
- Supply transfer of at most 10 uA/V is missed: the worst of the 90 values
  is 30.3 uA/V (fast_hot, vcell 0), and every one of them is set by VSS.
  VDD alone gives at most 5.6 uA/V, since the readout's bias is filtered
  and the GP-to-GN bypass is replaced by a bridge that carries no supply
  ripple. SUM's 10.1 pF to VSS gives about 15 uA/V through Cf by itself, so
  the stretch row would need that capacitance, most of it the SUM-side
  well of Cf, to fall by more than two thirds.

The same held at the four crossings of the specification's ranges with 5
samples each (``make crossings``, 2026-12-24, recorded in the design notes),
with every block extracted: the gain after trim within -0.57% and +0.47%,
and the supply transfer at most 31.0 uA/V (ff, 3.0 V, 85 C with bcs
passives, zero current), all of it from VSS.

The readout's compensation was changed for the ground's supply transfer
(design notes, readout amplifier): the worst supply transfer went from
228 uA/V with VSS moved to 30.3 uA/V, the readout phase margin from 84.7
to 65.5 degrees at its worst, the offset's 3 sigma from 0.71 to 0.81 uA,
and the quiescent current from 262 to 261.5 uA. The control loop's margin
(58.8 degrees), the noise (7.57 nA against 7.58 nA) and the trim rows
stayed as they were, and the gain's worst slopes moved from -0.55% and
+0.59% to -0.58% and +0.56%.

What was not run:

- The blocks are extracted for capacitance only, and the wiring between
  them is an estimate until the macro is assembled. Magic extracts no well
  junction, so each well's junction to the substrate is a fixed capacitor
  from the kit's deep n-well figures at 1.65 V of reverse bias, without its
  leakage or its change over the well's swing. The translinear loop's
  ratio across blocks was estimated from the kit's mismatch coefficients
  (design notes), not simulated across two layouts.
- The opposed spread of rppd 10% high with rhigh 25% low, which no corner
  covers, was run only on a resistor replica at tt (+0.39% of drift at
  85 C).
- The mirrors' source wiring's IR
  drop was calculated by hand from the drawn straps (within 2.6 uV between
  groups at 500 uA), not extracted. At +-500 uA the output's drain wiring
  drops about 3 mV more than the copy's, by the same kind of calculation,
  which makes the reading about 0.05% high (0.06% at the high
  sheet-resistance corner) in proportion to the cell current. The trim at
  27 C absorbs it.
- The psr bench moves the macro's VSS with its substrate, which every
  extraction ties to VSS. Ripple between the substrate and the VSS pin was
  not simulated. The behavioural model's supply transfer is that of VDD
  alone, and the ground's transfer is not modelled.
- Noise is an estimate from .noise, since ngspice's devices are silent in a
  transient run. The model's replays carry that density as a time series.
- The voltammograms at 10 mV/s to 100 mV/s and the Cdl 100 nF replays come
  from the model alone. The transistors ran the 250 mV/s triangle with Cdl
  1 uF, which the model matches as stated above.
- Mismatch was sampled with fixed seeds: 10 samples a corner for gain and
  supply transfer, 30 at tt for offset and for each mirror's trim steps, and
  5 at each crossing of the specification's ranges (slow and hot at 3.0 V,
  fast and hot at 3.0 V, slow and cold with fast passives, fast and hot at
  3.6 V with slow passives), whose results are in the design notes.
- Ageing, ESD, latch-up beyond the kit's tap rule, supply ramps other than
  1 us and 1 ms, and cells other than the Randles dummy were not simulated.
- The second range for sub-microampere sensors is not part of this macro.
