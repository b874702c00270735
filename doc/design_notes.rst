Design notes
============

Each entry is a failure met while the macro was designed and drawn, with its
cause and the fix now in the circuit, layout or bench. Figures are from the
named bench at the named corner, on the schematic unless an entry names the
extracted blocks. The crossing runs close the file.

Control amplifier and mirrors
-----------------------------

**Quiescent current rose when the class-AB devices were widened.** Widening
the floating class-AB pair from 6u to 10u took the output's idle current from
34 uA to 70 uA. The translinear loop holds the sum of the output device's VSG
and the class-AB device's VSG, so a wider class-AB device, with less VSG,
leaves more for the output. The class-AB devices are now narrower and longer,
and the output idles at 22 uA at tt (core bench with ideal bias).

**The idle half fell to 0.6 uA at the top of the input range.** Near VSET =
VREF + 0.8 V the PMOS input pair turns off, its tail current stops reaching the
bottom folding nodes, and the current through the class-AB pair rises by half.
The class-AB pair then drove the idle NMOS down to 0.6 uA. Two PMOS switch
halves now take the tail current into the same folding nodes when the pair
turns off, so the class-AB current holds over the whole input range.

**The idle half made the trim step larger than 1%.** With the plan's 2010
output units and 85 fixed units, trim_sweep measured a step of 1.013% at
250 uA. A sourced reading is I_P k_P - I_N k_N against a true current of
I_P - I_N, so one code step moves the ratio by (1 + I_N/I_cell) times the
design step, and I_N was still 4.5 uA. The output is now 2030 units with 86
fixed units (design step 0.985%, range +-15.27%), and the class-AB devices run
in strong inversion so that the idle half falls to about 2.4 uA at 250 uA.
trim_sweep now gives 0.992% at tt.

**Flicker noise of the control amplifier dominated the readout noise.** The
first cut read 36 nA rms at tt (noise bench, Cdl 1 uF, vcell 0), almost all of
it real cell current from 33 uV rms of noise at RE. The bottom current sources
(49%), the top mirror (32%), the NMOS input pair (12%) and the tail switch
(7%) made it. In strong inversion a current source's flicker referred to the
input grows as I/L², so the sources and the mirror now have L = 10 um, the
input pairs are 80u/8u (NMOS) and 80u/6u (PMOS), and the tail switch was
meant to stay off at mid-supply (it did not, see the entry on its bias
below). The noise at zero current fell to 4 nA to 8 nA.

**Copy flicker noise at full current.** After that fix the row was still
missed at +-500 uA, with 15.5 nA at slow_cold. The copy devices' flicker,
which the readout sees 20 times over, made 60% to 85% of it. Referred to the
cell it goes as I/L² of the unit, so both units went from 3 um (PMOS) and
6 um (NMOS) to 10 um, the kit's longest. The worst case was then 9.7 nA at
fast_hot, 500 uA sourced, where the tail switch is on and adds its own noise.

**Phase margin fell to 45 degrees at 500 uA sunk.** When the NMOS output sinks
the full current, the PMOS output is nearly off, and the half of the signal
that the summing circuit puts on GP reaches GN only through the class-AB PMOS.
That device's gm and the capacitance on GP make a pole near the crossover
(loop bench, tt, Cdl 100 nF). Doubling the class-AB current raised the margin
but added noise at zero current. A 10 pF capacitor from GP to GN carries the
signal across instead, for 53.6 degrees at tt and fast_hot (since raised by
the tail switch fix below). With 22 pF the
supply transfer at 500 uA sunk rose from 19 uA/V to 29 uA/V, because GN
then follows the ripple on GP.

**Resistors to split the tail switch current broke the gain.** A single
switch device with two 20 kohm rppd resistors into the folding nodes was
tried, to take the switch's flicker noise out. The resistors joined the two
folding nodes through 40 kohm, which shunted the cascodes' source impedance,
so the first stage lost most of its gain and the class-AB bias noise reached
the cell (15.7 nA at fast_hot). The two switch halves are back.

**The tail switch was on over most of the input range.** Its gate sat two
diode drops, about 2.8 V, below VDD, so the switch conducted whenever the
PMOS pair's tail rose above about VDD - 1.9 V. At tt and mid-supply the PMOS
pair kept only 0.41 uA of its 7.5 uA, and at slow_cold it was off above
VSET = 1.4 V. The switch's noise went straight into the folding nodes (22% of
the noise at fast_hot, 500 uA sourced), and while sinking most of the signal
reached GN only through GP and the class-AB PMOS (49.5 degrees at slow_cold,
Cdl 100 nF, vcell -0.35 V). The switch gate now sits 0.6 V below a replica
of the tail's gate, the halves are 200u/10u with 20 kohm of rppd in each
source and share the PMOS pair's well, bulk at the tail. In a VSET sweep at
every corner and crossing the tail current holds within 0.5%. This alone
took the noise at fast_hot, Cdl 1 uF, +0.8 V from 9.65 nA to 8.41 nA, and
the margin at slow_cold, -0.35 V, from 49.5 to 56.3 degrees. The switch
still conducted at mid-supply, as a later entry records.

**Noise at the top of the input range came from the NMOS pair alone.** With
the switch mended, slow_hot_low (ss, 3.0 V, 85 C, wcs), Cdl 1 uF, +0.8 V still
read 9.06 nA: bottom sources 27%, NMOS pair 23%, top mirror 12%, copy devices
31%. The NMOS pair works alone there, so its tail went from 15 uA to 25 uA,
the pair from 80u to 160u (L = 8 um) and the top mirror from 100u to 150u.
The worst case was then 7.59 nA at the corners and 7.86 nA at the crossings,
on the schematic.
78% of the noise power at that point is the NMOS mirror's own (output, fixed
copy and bit 4), a floor of about 6.7 nA that only the mirrors could lower.

**The larger NMOS tail cost phase margin while sinking.** While sinking, the
NMOS pair's whole signal and half the PMOS pair's arrive at GP and reach GN
only through the class-AB PMOS, whose gm against about 100 pF on GP puts a
pole-zero pair near the crossover. The 25 uA NMOS tail made it worse
(49.7 degrees at fast_hot, -0.8 V). The PMOS tail went from 15 uA to 30 uA,
the pair to 160u/6u and the bottom sources to 70u (20 uA), so more of the
signal reaches GN directly. The lowest margin of both rows is now 59.5
degrees. A 15 pF or 22 pF bypass gave 54.9 or 60.7 degrees but 31.3 or
36.6 uA/V of supply transfer at 500 uA sunk, a doubled class-AB current gave
46.8 degrees, and no bypass 45.9 degrees.

**Indirect Miller compensation lowered the margins.** A cap_cmim from CE into
the sources of the cascodes that drive GP and GN (the folded cascode's
low-impedance nodes) was built at 2, 5 and 10 pF a side on the final
circuit. It lowered the phase margin at every point (at tt, Cdl 100 nF,
-0.8 V: 60.8, 59.4, 57.7 and 55.7 degrees for none, 2, 5 and 10 pF) and the
crossover by 4% to 15%, moved the supply transfer by -1.8 to +1.2 uA/V
(fast_hot: 19.4 to 17.7 uA/V at -0.8 V, 17.7 to 18.9 uA/V at +0.8 V), raised
the cell current's own ripple at +0.8 V from 188-262 to 323-444 uA/V at
10 pF, and left noise and RE tracking unchanged to three digits. The stage
from the gates to CE drives a 510 ohm to 1.8 kohm cell, so its gain is only
about 0.3 to 5: the capacitor is multiplied little and mostly adds to the
gate load, there is no output pole to split (CE's pole lies above 10 MHz),
and the lag at the crossover comes from the GP-to-GN path, which the
capacitor does not touch. It is not fitted. The crossover is now 42 kHz to
223 kHz, up from 18 kHz to 133 kHz, and the plan's 1 MHz is out of reach
with about 100 pF on each gate.

**Start-up transient stopped with a 30 uA NMOS tail.** With that tail the
startup bench at tt with the 1 ms ramp stopped with 'timestep too small' at
0.52 ms (VDD near 1.72 V), where the top mirror turns on from a starved
state. The NMOS tail is 25 uA, which passes every point of the row. The bench
stays sensitive: in a sweep of VDD from 3.0 V to 3.6 V with 1 ms ramps, 2 of
15 runs stopped the same way (slow_cold at 3.15 V and 3.6 V) while the core
was still starting, against 1 of 15 for the earlier circuit.

**The bypass from GP to GN carried supply ripple.** At 500 uA sunk, GP follows
VDD while the PMOS output is nearly off, and the 10 pF from GP to GN passed
that ripple to GN and on into the sunk current. With the readout
amplifier's bias made quiet for the test (40 pF of cap_cmim from its IB to
VDD, not kept), psr at tt and -0.8 V read 18.8 uA/V with 10 pF, 7.7 uA/V with
2 pF and 4.2 uA/V with none, while the loop bench at Cdl 100 nF gave 60.3,
51.2 and 48.3 degrees. These and the attempts below are nominal runs of the
loop and psr decks on the extracted mirrors, the other blocks schematic,
Cdl 100 nF, with no bypass unless named:

* Twice the class-AB current (bottom sources at 25 uA, class-AB and floating
  devices twice as wide): 44.4 degrees at -0.8 V. The crossover rose from
  189 kHz to 243 kHz and met the next pole.
* Class-AB and floating devices twice as wide at the same current: 56.0
  degrees, but the output idled at 63 uA instead of 16 uA, and the idle half
  kept 24 uA at 219 uA sunk. trim_step allows the idle half only about
  3.5 uA at 250 uA, so the idle half's current cannot move this pole.
* The bottom sources as a mirror of sink_1, which sends each input pair's
  signal to its own gate: the output stage then copies the top mirror's
  VSG and idled at 283 uA.
* A signal bridge: two 5 pF cap_cmim from GP into the source of a common-gate
  PMOS (xbridge, gate at cas_p, 2.4 uA), whose drain fed fold_n2. Its source
  follows VDD, so GP's ripple meets no voltage across the capacitors, while
  GP's signal does. It gave 58.2 degrees at tt and 57.9 at fast_hot, and
  3.0 and 4.3 uA/V. With 5 pF in the bridge the margin fell to 54.9 degrees,
  and 15 pF gained only 0.6 degrees.
* The bridge's 2.4 uA in fold_n2 needed 2.4 uA more in xbot2, and the noise
  at slow_cold, Cdl 1 uF, -0.8 V rose from 7.59 nA to 7.67 nA. A resistor as
  the bridge's source gave 7.67 nA as well, a degenerated source 7.79 nA and
  1.2 uA in the bridge 7.62 nA, so the extra current in the bottom source
  made it.

The bridge's drain now returns its DC current through 250 kohm of rppd to
VSS and reaches fold_n2 through a third 5 pF unit, so the bottom sources keep
their 20 uA and the bridge's noise stays above the 1 kHz band. The noise
is back at 7.59 nA and the lowest margin of both rows is 59.0 degrees
(fast_hot, -0.5 V). The three units take 9,988 um² of MIM.

**The tail switch conducted at mid-supply.** The switch was meant to take the
PMOS pair's tail current only as the tail neared saturation. The
control_switch block bench (bias generator and amplifier alone, RE tied to
VSET, 100 pF on each gate) showed at slow_cold that it took 1% of the tail at
VSET = 0.93 V with 1.16 V still across the tail, and 16.5 uA against the
pair's 10.9 uA at mid-supply. Its gate sat 0.6 V below the replica and each
half dropped 0.3 V across its 20 kohm, which spread the hand-over over 0.7 V
of tail voltage. With the switch disabled the tail lost 1% of its current at
about 0.4 V across it. The gate now sits at the replica of the tail's gate
and the source resistors are gone. At slow_cold the switch takes 1% with
0.64 V across the tail and half with 0.43 V, carries 0.88 uA at mid-supply
(0.02 uA at tt), and the tail loses 2.5% by VSET = VDD - 0.3 V. The
weak-inversion slope of the wide switch sets the 0.2 V between those points.
A gate 0.15 V below the replica started the switch with 0.77 V across the
tail, and a replica diode four times as wide took half with only 0.19 V
across it and lost 38% of the tail current.

**The switch gate brought VDD ripple into the tail.** With the replica diode
on the switch gates directly, psr at fast_hot, -0.8 V rose from 4.3 uA/V to
8.4 uA/V with the first bridge, and read 9.4 uA/V with the present one
(nominal, quiet readout bias as above). The replica follows VDD,
and the 17 pF of switch gate coupled that ripple into tail_p, from where it
reached both folding nodes and moved GP and GN together. 106 kohm of rppd
between the replica and the gates, which carries no DC current, gives
6.0 uA/V at -0.8 V and 5.9 uA/V at +0.8 V. 300 kohm gave 3.1 and 6.6 uA/V
and 1 Mohm 2.0 and 7.8 uA/V, because once the switch conducts its gate must
follow VDD as the tail's does.

**Control amplifier figures after the bridge and the switch fix.** The
control_switch bench gives the tail switch's hand-over:

.. list-table::
   :header-rows: 1

   * - Corner
     - Switch at 1% of tail (VSET, across tail)
     - Half (VSET, across tail)
     - Pair and switch at mid-supply
     - Tail lost at VDD - 0.3 V
   * - tt
     - 1.76 V, 0.69 V
     - 2.07 V, 0.46 V
     - 30.0 uA, 0.02 uA
     - 2.6%
   * - slow_cold
     - 1.45 V, 0.64 V
     - 1.73 V, 0.43 V
     - 26.5 uA, 0.88 uA
     - 2.5%
   * - fast_hot
     - 2.04 V, 0.81 V
     - 2.39 V, 0.54 V
     - 33.8 uA, 0.003 uA
     - 2.5%
   * - ss, 3.0 V, 85 C, wcs
     - 1.37 V, 0.80 V
     - 1.72 V, 0.52 V
     - 26.5 uA, 2.55 uA
     - 2.2%
   * - ff, 3.0 V, 85 C, bcs
     - 1.44 V, 0.81 V
     - 1.80 V, 0.53 V
     - 32.6 uA, 0.97 uA
     - 2.5%
   * - ss, 3.0 V, 0 C, bcs
     - 1.37 V, 0.70 V
     - 1.67 V, 0.47 V
     - 29.9 uA, 4.11 uA
     - 2.5%
   * - ff, 3.6 V, 85 C, wcs
     - 2.13 V, 0.75 V
     - 2.47 V, 0.49 V
     - 27.0 uA, 0.0003 uA
     - 2.5%

The four crossings come from ``make crossings`` on the extracted bias
generator (2026-12-23). At ss, 3.0 V, 0 C with bcs passives the switch
starts at VSET = 1.37 V, which is vcell = -0.13 V, and carries 4.1 uA of
the tail at mid-supply, so it hands over earlier there than at any corner.
The loop rows at that crossing keep at least 59.6 degrees of margin.

Before the fix the same bench gave, at slow_cold, 1% at 0.93 V (1.16 V
across) and 16.5 uA in the switch at mid-supply, and at tt 1% at 1.24 V
(1.21 V across) and 11.1 uA at mid-supply.

The macro benches, with the mirrors extracted and the other blocks on their
schematics, gave the figures below. Each is the worst over the row's points
(phase margin over Cdl 100 nF and 1 uF, noise at Cdl 1 uF), without mismatch
unless samples are named. The supply transfer was measured with the readout
amplifier's bias made quiet by 10 pF of cap_cmim from its IB to VDD, a test
edit that is not kept, and 10 samples. Without it the row reads 19.8 uA/V to
21.8 uA/V at -0.8 V, from the readout's bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Phase margin, phase_margin points
     - 61.0 deg
     - 62.4 deg
     - 59.1 deg
   * - Phase margin, part current points
     - 61.0 deg
     - 62.4 deg
     - 59.0 deg
   * - Supply transfer at -0.8 V, 0 V, +0.8 V
     - 7.62, 6.45, 7.55 uA/V
     - 7.12, 5.53, 6.40 uA/V
     - 8.76, 7.59, 9.02 uA/V
   * - Noise
     - 7.45 nA
     - 7.59 nA
     - 7.54 nA
   * - RE error
     - 0.009 mV
     - 0.009 mV
     - 0.155 mV
   * - Trim step
     - 0.991%
     - 0.990%
     - 0.995%
   * - Start-up, 1 us and 1 ms ramps
     - 1.00
     - 1.00
     - 1.00

The quiescent current is 262 uA at tt, of which the control amplifier draws
about 95 uA. The supply transfer at vcell 0 is the readout's own and sets
the floor. With 40 pF on the readout's IB instead, the worst samples at
-0.8 V and +0.8 V are 3.95 and 4.35 uA/V at tt, 3.56 and 3.33 uA/V at
slow_cold, and 6.19 and 8.13 uA/V at fast_hot. The 8 uA/V aim is therefore
missed at fast_hot by one sample at +0.8 V, where the ripple comes through
the sourcing PMOS, not the bridge, and by every sample once the readout's
own floor of 7.2 to 7.6 uA/V is added.

With 5 mismatch samples at slow_cold the lowest phase margin is 61.4 degrees
(Cdl 100 nF, -0.35 V), the highest noise 7.60 nA (Cdl 1 uF, -0.8 V) and the
largest RE error 0.35 mV. The crossings, with 5 samples, the loop at Cdl
100 nF over both rows' points and the noise at Cdl 1 uF, gave:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin
     - Noise
     - RE error
   * - ss, 3.0 V, 85 C, wcs
     - 60.2 deg
     - 7.87 nA
     - 0.31 mV
   * - ff, 3.0 V, 85 C, bcs
     - 57.8 deg
     - 7.61 nA
     - 0.36 mV
   * - ss, 3.0 V, 0 C, bcs
     - 59.6 deg
     - 7.72 nA
     - 0.33 mV
   * - ff, 3.6 V, 85 C, wcs
     - 59.3 deg
     - 7.51 nA
     - 0.24 mV

Bias generator
--------------

**Cascode margin too dependent on temperature.** With a plain PTAT beta
multiplier the replica drop that sets VCASP and VCASN went from 0.249 V at
slow_cold to 0.348 V at fast_hot, because both the current and the replica
drop scale with absolute temperature. An 830 kohm resistor from the wide
device's drain to VSS adds a VGS/R share that falls as the PTAT part rises.
The margins now lie from 0.242 V to 0.264 V and the output currents move by
-10% to +14% over corners and crossings (bias_op bench).

**Supply sensitivity of 0.54%/V.** The wide device's drain moved 6.5 mV per
volt of VDD through the short cascode above it, and the VGS/R share followed.
Both core NMOS cascodes are now 4 um long, for 0.15%/V to 0.32%/V.

**No headroom at slow_cold with bcs resistors.** With bulks at VDD, body
effect raised the PMOS cascode diode's VSG to 1.33 V and pushed an NMOS
cascode into triode at 3.0 V. The PMOS cascodes now have their bulks at their
sources, in wells of their own, and twice the W/L.

**Start-up transient stopped with 'timestep too small'.** At slow_cold with the
1 ms ramp the core snaps on near 1.3 V, and a maximum step of a fiftieth of
the ramp could not follow it. The block's start-up bench uses a maximum step
of a two-thousandth of the run. The macro's startup bench, with every block
as the generator's load, stopped the same way at tt until its maximum step
was a twenty-thousandth of the run.

**A latched start-up broke the macro's operating points.** A second version of
the generator, with a latched pull-up as its start-up, passed its own benches
but made the whole macro's operating points fail at slow_cold, where they fell
back to a transient operating point (noise bench at 500 uA sunk, 328 nA). The
generator without a latch is kept.

**Start-up pull-up much stronger than expected.** A single 0.3u/10u PMOS with
its gate at VSS drew about 3 uA at 3.3 V, and ten in series with the gate on a
core node still drew 87 nA after start-up. The chain's gate now follows the
output mirror's cascode node, for 60 nA at tt and 120 nA at fast_hot.

**Operating point needed source stepping.** With node sets on two core nodes
only, both gmin stepping methods failed before source stepping recovered. The
bench now sets all four core nodes and the start-up gate.

Readout amplifier
-----------------

**Noise over budget in the first cut.** With a PMOS pair and plain NMOS sinks
of L = 10 um the readout amplifier's input noise was 8.7 uV rms from 1 Hz to
1 kHz against 6 uV. The folding sources now have rppd degeneration and the
pair is larger, for 3.3 uV at tt.

**Cascode compensation rang.** Compensation into the cascode with a PMOS
output stage rang at 16 MHz with 0.05 dB of gain margin, because the 5 uA
cascode put the folding node's pole near 0.6 MHz. The amplifier now has an
NMOS pair and an NMOS output stage with a Miller capacitor and a zero
resistor, whose gate is referred to VSS.

**Phase margin of 22 degrees with the first Miller sizing.** The 60 uA output
stage put its pole near 4 MHz, below the gain-bandwidth. The output stage now
carries 80 uA, with 25 pF and 3.9 kohm, for 78 to 122 degrees at every corner
and bias.

**Cascode bias collapsed at high bias current.** A diode-connected cascode
bias let the folding nodes fall to 1.0 V at +45% bias. The bias is now a
wide-swing replica.

**False operating points with rppd chains.** Nodes between rppd segments left
the matrix singular, and some operating points converged to voltages of
hundreds of volts. Every configuration now sets rshunt=1e12.

**Supply transfer at high bias.** At slow_hot_low with +45% bias the output
stage's pull-up was nearly in triode, for 0.024 V/V. Wider bias mirrors
lowered its VDSAT, for 0.0064 V/V.

**The trimmed gain drifted 1.5% from 0 C to 85 C.** With Rf as four rppd
segments of 2 um by 77.1 um, the readout block's transimpedance at tt read
-0.42% at 0 C and +1.10% at 85 C against 27 C (readout_dc with the
temperature set), and Rf alone drifted by -0.42% and +1.10%, so all of it was
Rf. Rf is now four rppd segments of 2 um by 71.4 um (37 squares) and one
rhigh segment of 13 um by 28 um in series, 40.01 kohm at tt with a 7.40%
rhigh share. The share depends on the segment lengths, because each end has
its own coefficient, so the layout must draw exactly these segments. The
readout_rf bench shows both coefficients acting (rppd -0.42% and +1.10%,
rhigh +6.36% and -12.63% at 0 C and 85 C) and the transimpedance now moving
+0.08% at both ends at tt, +0.14% and -0.05% at slow_cold (rhigh share 8.8%)
and 0.00% and +0.26% at fast_hot (share 5.4%). Both materials make their
thermal noise (24.79 and 7.01 nV/rtHz against 24.78 and 7.00 from 4kTR) and
flicker noise (498 and 135 nV/rtHz at 1 Hz and 25 uA). The rhigh segment is
13 um wide, so its flicker adds about 0.2 nA to the input-referred noise. The
trim now aims 0.1% low (1.998 kohm), because the residual drift leans high.
No corner covers rppd 10% high with rhigh 25% low: that Rf reads 42.96 kohm
and drifts -0.07% at 0 C and +0.39% at 85 C, and the reverse case +0.26% and
-0.28% (resistor replica with the sheet resistances set by hand, tt).

**Anti-parallel PMOS pairs moved the pole out of its window.** With
110 pF of MIM and 108,000 um2 of pairs with source and drain on the well,
readout_pole at tt read 7.74 kHz at OUT = VREF +-1 V and 13.07 kHz at VREF.
The pair is 1.8 fF/um2 at zero bias and 3.75 fF/um2 at 1 V, and with the
+-11% spread of Rf and +-10% of MIM that left slow_cold near 7.0 kHz and
fast_hot near 15.0 kHz. With source and drain at VSS the junctions stay
reversed and the channel never inverts, so each device only moves between
depletion and accumulation, 1.77 fF/um2 at zero bias and 2.33 fF/um2 at 1 V.
Cf is now 12 MIM units of 70 um by 70 um (58,800 um2, 88 pF) and two groups of
71 PMOS devices of 100 um by 10 um (142,000 um2 of gate), gate to one end and
well to the other. readout_pole gives 9.49 kHz to 11.75 kHz at tt, 8.51 kHz
to 10.39 kHz at slow_cold and 10.59 kHz to 13.30 kHz at fast_hot. The PMOS
array is about twice the MIM's footprint, so it does not fit under the MIM
alone.

**The kit's varactor cannot serve above 52 C.** An anti-parallel pair of
sg13_hv_svaricap is flat within 13% over +-1 V (3.6 to 4.1 fF/um2 of gate in a
C-V sweep at tt), but its model returns NaN at 60 C and 85 C. The substrate
diode in the kit's wrapper has vj = 0.1 V and no temperature level, so its
junction potential crosses zero near 52 C. The varactor is not used.

**A PMOS Miller capacitor raised the supply transfer.** A 14,000 um2 PMOS
from the zero-resistor node to OUT, with 2 pF of MIM, freed MIM for Cf, but at
OUT = VREF + 1 V the PMOS is inverted, the capacitance grew to about 60 pF
and the crossover fell to 600 kHz. readout_psr at tt rose from 0.036 V/V to
0.048 V/V. The Miller capacitor is MIM again, four units of 63 um by 63 um
(15,876 um2, 24 pF), and Cf lost three MIM units to make room. The
readout's MIM is 74,676 um2 in all.

**The bias filter did nothing at first.** The two PMOS capacitors of the IB
filter were written drain first, so their gates sat at VDD, and readout_psr
(with IB from the bias generator) still read 0.038 V/V at tt. With the gates
on IB and on the load's gate the filter works: 8 pF from IB to VDD takes the
generator's ripple current, and 200 kohm with 8 pF (100 kHz) filters the 16
load devices' gate. readout_psr now reads 0.0030 V/V at tt and 0.0027 V/V at
fast_hot (1.5 and 1.3 uA/V through 2 kohm), against 0.036 V/V and 0.036 V/V
on the same bench before the change. The macro's psr bench at tt, vcell 0,
reads 1.20 to 1.68 uA/V over 10 samples (14.66 uA/V before).

**The PMOS pairs' junctions cost 13 degrees of readout phase margin.** The
block's readout_loop fell from 87.1 to 74.4 degrees at fast_hot. About 6
degrees came from the source and drain junctions of the pairs, which load SUM
and FB, and about 4.5 from the wells' junctions to the substrate. Each Cf
well is about 75,000 um2 with about 1,100 um of edge, 2.9 pF to 4.1 pF at
0.035 to 0.05 fF/um2 and 0.3 fF/um over OUT's swing, and the schematic
carries it as 3.5 pF from SUM and 3.5 pF from FB to VSS. Rz went from
3.9 kohm to 5.2 kohm, for 84.5 degrees at fast_hot, 93.9 at tt and 100.2 at
slow_cold (block bench), but the macro's readout_loop still read 90.1
degrees at worst in a CI run (fast_hot, vcell -0.8 V), below the 93.1
degrees before the change. Rz is now 6.2 kohm: 91.4, 99.8 and 103.3 degrees
on the block bench and 96.8 degrees at worst on the macro (fast_hot, vcell
-0.8 V). 7.3 kohm gave 100.2 degrees on the macro at fast_hot, with the
crossover at 3.5 MHz, and was not kept. The pole over OUT's swing did not
move.

With these changes the macro benches (mirrors extracted) give a worst noise
of 7.58 nA (slow_cold, Cdl 1 uF, vcell -0.8 V), a quiescent current of
260 uA, cv_error_typ of 2.93 uA, and model_agreement of 0.010 uA at tt. The
gain bench with 10 samples gives -0.56% to +0.37% at tt (codes 15 and 16),
-0.45% to +0.58% at slow_cold (codes 5 and 6) and -0.23% to +0.60% at
fast_hot (codes 27 and 28), against -1.17% and +1.16% with Rf of rppd alone.
At slow_cold the readings at the start codes (12, 12) lie 20 mV inside the
clip limits. The pole also holds at the crossings: 8.44 kHz to 10.25 kHz at
ss, 3.0 V, 85 C, wcs, 10.59 kHz to 13.30 kHz at ff, 3.0 V, 85 C, bcs,
11.11 kHz to 13.70 kHz at ss, 3.0 V, 0 C, bcs, and 8.16 kHz to 10.14 kHz at
ff, 3.6 V, 85 C, wcs.

**The planted feedback fault edited the old Rf.** Its segment of 57.1 um
instead of 77.1 um no longer exists. The fault now shortens one rppd segment
to 51.4 um instead of 71.4 um. Rf falls to 37.42 kohm (-6.5%), the model
bench at tt still fits with codes 22 and 22, and cv_error_typ at tt reads
29.5 uA against its 14 uA limit (patched copy, signoff sim).

**A schematic-only fault stopped reaching the simulation.** Once the readout
amplifier was drawn, the planted feedback fault still edited only the
schematic, and sign-off refused the run because the drawn block's extraction
no longer matched it. The fault now types the segment length as 66.4 um in
both the schematic and the layout script, so all four rppd segments shrink
together. Rf falls by 6.5% as before, and cv_error_typ at tt reads 29.54 uA
(``signoff run signoff/potentiostat.toml --only faults``). A second planted
fault, a metal2 jumper that bridges two Rf segments in the layout alone, is
caught by the readout amplifier's LVS, which finds 142.8 um of rppd in the
layout against 285.6 um in the schematic.

**The Cf array leaks into SUM at 85 C.** The group whose well is SUM has
its source and drain at VSS, so its p+ junctions sit reversed between SUM and
VSS and leak into the summing node: 0.2 nA at tt, 5.0 nA at fast_hot with OUT
at VREF and 28 nA at fast_hot with OUT at VREF + 1.05 V (the fourth review's
run on the schematic, design review R29). The readout_leakage block bench,
which holds SUM at VREF, sets FB by hand and takes an Rf replica's current
from SUM's, gives 0.04 nA at tt and 4.95 nA and 28.3 nA at fast_hot on the
drawn block with its source and drain area as drawn, and the same within 1%
on the schematic. The well's own junction to the
substrate adds about 0.75 nA at 85 C by the kit's diode figures, which the
extraction does not carry, since it holds the well as a capacitor. The trim
at 27 C sees almost none of it, so it stays in both budgets below, and the
gain rows at fast_hot simulate the source and drain part.

.. list-table::
   :header-rows: 1

   * - Gain after trim (limit +-2%)
     - Share
   * - Trim residual, nearest code with unit mismatch at the carries
     - +-0.65%
   * - Rf drift from 27 C to 0 C and 85 C after the rhigh share, trim aimed 0.1% low
     - -0.07% to +0.39%
   * - Copy ratio drift with temperature and supply
     - +-0.3%
   * - Drift of the 10 to 500 uA slope nonlinearity
     - +-0.1%
   * - SUM movement
     - +-0.05%
   * - Cf leakage, sinking slope at fast_hot
     - +0.09%
   * - Linear sum
     - -1.17% to +1.58%

.. list-table::
   :header-rows: 1

   * - Offset at zero current (limit +-4 uA, 3 sigma at tt)
     - Share
   * - Readout offset, 3 mV at 3 sigma
     - 1.5 uA
   * - Copy ratio mismatch at idle
     - 1.7 uA
   * - Cf leakage, 5 nA at fast_hot, referred to the cell
     - 0.10 uA (0.004 uA at tt)
   * - Root sum
     - 2.3 uA

**Ground ripple reached the readout through the Miller capacitor.** With
the macro's VSS moved against the bench's references (VREF's and VSET's
sources and the WE return stay on the bench ground) and every block
extracted, the readout referred to the cell read 228 uA/V at 1 MHz at tt and
vcell 0, against 1.3 uA/V for VDD. The ground_path bench
(``signoff sim design/blocks.toml ground_path --corner tt``, control
amplifier on its schematic) moves one block's VSS at a time and prints the
largest transfer from 1 kHz to 1 MHz:

.. list-table::
   :header-rows: 1

   * - VSS moved
     - As found, before the diffusion fix of the extraction
     - Now
   * - readout_amp
     - 228 uA/V (at 1 MHz)
     - 27.5 uA/V (at 1 MHz)
   * - nmos_mirror
     - 16.8 uA/V (near 10 kHz)
     - 16.8 uA/V
   * - control_amp
     - 14.8 uA/V (near 10 kHz)
     - 14.8 uA/V
   * - bias_generator
     - 1.9 uA/V
     - 1.9 uA/V
   * - pmos_mirror
     - 0.04 uA/V
     - 0.02 uA/V
   * - the macro's whole VSS
     - 228 uA/V
     - 27.3 uA/V

The mirror's and the control amplifier's figures are real cell current,
which the readout shows through its pole. The path was the readout amplifier itself.
Its Miller capacitor ran from the NMOS driver's gate to OUT. Above the
loop's crossover (3 MHz) the capacitor makes xm11 a diode, so OUT follows
VSS, divided only by the loop gain, which is 1.8 at 1 MHz. SUM's capacitance
to VSS adds C_SUM/Cf above the readout's pole, about 13 uA/V on the
readout's schematic. The psr bench now drives VDD alone and then VSS alone
and the row takes the worse rail.

The compensation now returns OUT into xm5's source (cascode compensation),
so the driver's gate is no longer tied to OUT. The attempts below ran on the
readout's schematic with the other blocks extracted, at tt and vcell 0,
unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Supply transfer at 1 MHz, VSS and VDD
     - Outcome
   * - Miller on the gate, 23.8 pF and 6.2 kohm (as found)
     - 206 and 0.6 uA/V
     - OUT follows VSS above the crossover.
   * - The same capacitor and resistor into fold1
     - not measured
     - The inner loop through Cc, xm5 and xm11 rang, with +14 dB of loop
       gain at 10 MHz. The cascode's 1/gm (14 kohm at 10.7 uA) in series
       with 23.8 pF puts a zero at 480 kHz, and above it the inner loop has
       two integrators.
   * - Pair degenerated by 30 kohm a side, 2 pF into fold1, 2 pF gate to VSS
     - 100 and 175 uA/V
     - Stable (60 degrees), but fold1 followed VDD through the cascode's
       VDD-referred bias, and Cc turned that into a differential current.
   * - Cascode gates from a follower on VREF
     - 75 and 12 uA/V
     - The follower's body effect moves both folding nodes by 0.2 of any
       VSS ripple, and only fold1 carries Cc.
   * - A balance capacitor of the same size from fold2 to VREF
     - 33 and 7 uA/V
     - Degeneration raised the input-referred flicker of the folding
       sources: noise 9.5 nA at fast_hot against the 8 nA aim.
   * - No degeneration, 11.9 pF into fold1 and onto fold2, gate damped by
       59 kohm and 1 pF to VSS
     - 13 and 0.6 uA/V
     - Readout phase margin 73 to 75 degrees at the three corners, noise
       7.58 nA, every block's row kept. At the 3.0 V crossings it failed
       (below).
   * - Follower 40 um by 2 um in weak inversion, NMOS mirror 20 um by 10 um
     - 11 and 0.6 uA/V (at most 15 and 1.3 uA/V over the corners and
       crossings)
     - Readout phase margin 70 to 76 degrees, noise 7.57 nA.

**The cascode collapsed at 3.0 V.** With a 4 um by 2 um follower, the
cascode gates sat 0.98 V below VREF at ss, 3.0 V, 85 C, and the folding
nodes only 0.05 V above the 10 um by 10 um NMOS mirror's diode, so xm6 was
in triode. ``make crossings`` read up to 85 uA/V from VSS there, with a
sigma of 5 uA/V over the samples, 66 uA/V at ff, 3.0 V, 85 C and at ss,
3.0 V, 0 C with bcs passives, while the sign-off corners stayed under
33 uA/V. The follower is now 40 um by 2 um in weak inversion and the mirror
20 um by 10 um, twice the area at the same noise, which leaves the folding
nodes 0.35 V to 0.40 V above the diode at the 3.0 V corners.

The RC on the gate makes the gate node resistive above the cascode's gm/Cc,
where the inner loop would otherwise have two integrators, and it holds the
gate to VSS at high frequency. xm5 and xm6 are 80 um by 0.5 um in weak
inversion, for a cascode gm about four times that of 20 um by 2 um. On the
extracted core the row reads at most 30.3 uA/V, all of it from VSS (fast_hot,
vcell 0, 10 samples), with VDD alone at most 5.6 uA/V (``signoff run
signoff/potentiostat.toml``).

**The supply-transfer benches dropped their own 1 MHz point.** ngspice's
largest-value measure over 1 kHz to 1 MHz, on a sweep that ended at 1 MHz,
left out the last point. readout_psr with VSS moved gave 17.7 uA/V as its
largest where its 1 MHz point read 19.2 uA/V (tt, readout schematic), and
the psr bench used the same measure. Both now take the largest of a sweep
that spans the band exactly, and readout_psr runs its VSS case to 1 MHz.

Benches and trim
----------------

**The new benches printed nothing, the wrong name or the wrong sign at
first.** The psr bench with both rails lost its VDD figures, because the
measures of the first AC run are vectors of that run's plot and the second
run starts a new one (ngspice: RHS invalid). Each rail's figures are now
kept with ``set`` before the next run. The ground_path bench printed
``$source_ua_per_v``, because ngspice does not expand ``${source}`` in
echo, so the source name now ends each figure's name. The readout_leakage
bench first took the replica's current from SUM's the wrong way round and
printed -4.95 nA at fast_hot. It now prints the current that the array
draws from SUM as positive. The linear stand-in of the deck tests had its
readout referred to VSS, so moving VSS moved OUT one for one (545 uA/V).
The stand-in's readout is now referred to the bench ground, with a known
coupling for each rail.

**The production trim rejected every wcs part.** At 3.3 V the 500 uA reading
at codes 16 and 16 reads 0.545 V when rppd is 10% high, inside the 0.1 V band
above the 0.45 V swing limit, so the trim rejected it as clipped. The gain
and cv benches start the trim at codes 12 and 12, where such a part reads
0.59 V.

**The trim module still started at codes 16 and 16.** After that fix the
benches started at (12, 12), but the module's default and the instructions
to the tester still named (16, 16), so a tester following them would reject
high-rppd parts. The module now holds the one start pair (12, 12) that the
benches also take, and the command line rejects first records taken at any
other codes. A test trims a part whose rppd is 10% high from the documented
start, and shows the same part clipping from (16, 16).

**Operating points failed at slow_cold.** Some operating points of the whole
macro at ss, 0 C and 3.0 V converged only through ngspice's transient
fallback, to wrong states (a trim_sweep step of 94%, a gain run that read
51 uA at 10 uA). Newton could not meet the default absolute current tolerance
of 1 pA. Every run now sets abstol=1e-11, and the command benches stop on any
fallback.

**The start-up bench stopped at slow_cold on the extracted mirrors.** With
the mirrors' extracted capacitance the 1 ms ramp at slow_cold stopped with
'timestep too small' at 0.86 ms (VDD near 2.58 V), just before the core
starts, and the row had no value. A largest step of a hundred-thousandth of
the run, instead of a twenty-thousandth, follows the snap: the run takes
about 4 minutes instead of 40 s. With it the 1 ms ramp started at tt,
slow_cold and fast_hot at 3.0 V, 3.15 V, 3.45 V and 3.6 V alike
(started_ratio 1.00 in all 12 runs, extracted mirrors).

**The cv bench's triangle run found no supply level.** Its save list left out
the supply node, so the trim pins could not be set from it and the run
stopped. The node is now saved.

**ngspice vectors do not outlive their plot.** A value kept with let before a
second operating point is not found after it. The decks keep such values in
control-language variables (set NAME = "$&vector"), and trim_sweep writes its
ratios into the first operating point's plot by name.

**The noise bench measured nothing.** The input source had no AC value, and a
save list kept the noise vectors from being written. The bench now sets the
AC value with alter, saves nothing, and reads the integrated plot that the
noise analysis leaves current.

**The start-up bench took a quarter of CI's simulation time.** In the clean
CI run of the stretch-row circuit the macro's rows took 4,511 CPU-seconds, of
which the six start-up runs took 1,171, about 195 s each, and the gain
bench's 30 runs 1,696. The start-up deck ran to five ramps plus 200 us with
a largest step of a hundred-thousandth of that, which the first run on the
extracted mirrors had needed at slow_cold, so every run took 100,000 steps,
and those of the 1 us ramps spent them on the 200 us of settling. The gain
bench took the same time (116 s for two samples at tt) on the circuit before
the stretch-row changes, so it was not the change. The run now stops 20 us
after the ramp, which the core had settled by 4 us after a 1 us ramp at
slow_cold, with steps of at most a 200th of the ramp or 50 ns, and its first
step is 1 ns (a first step of 50 ns stopped with "timestep too small" at
fast_hot with every block extracted). The six runs take 14 s (1 us ramps)
and about 45 s (1 ms ramps) each, with the same started_ratio of 1 at every
corner. Each of the gain bench's operating points still goes through gmin
stepping; more Newton iterations (itl1 = 400) did not avoid it.

Behavioural model
-----------------

**The model bench's noise run wrote no spectrum.** The deck asked for the plot
noise1 after the noise analysis, but ngspice numbers plots of every analysis
in one sequence, so after the operating points the spectrum was noise4 and
the run stopped. The deck now takes the plot before the integrated one
(setplot previous).

**The copy-ratio run found no gate voltage at fast_hot.** At ff and 85 C
the NMOS mirror carries 10 uA with less than 0.5 V on its gate, below the
first search range, so the measurement failed and the model bench stopped
at that corner. The search now starts 0.2 V from each rail.

**Readings quantised to 5 nA.** Echoing OUT and VREF separately printed each
to six significant digits, so their difference moved in steps of 10 uV, 5 nA
of cell current, against an aim of 0.5 uA for the model's agreement. The
decks now form OUT - VREF inside ngspice and print the difference.

**The first planted readout fault hid the model's figure.** A feedback
segment of 7.71 um instead of 77.1 um lowers Rf by about 22%, beyond the
trim's range of +-15%, where the trim rejects the part, so the model bench
could not reach its fit. The untrimmed voltammogram row caught it at 109 uA. The planted
segment is now 57.1 um: Rf falls 6.5%, the trim moves to codes 22 and 22,
the fitted Rf reads 37.41 kohm, and the row catches it at 29.7 uA. With the composite Rf the fault shortens one
71.4 um rppd segment to 51.4 um, as the readout section records.

**A single pole does not describe the supply transfer.** At tt and zero cell
current the readout's ripple rises from 0.003 uA/V below 300 Hz to 1 uA/V at
30 kHz, dips near 100 kHz and peaks at 39 uA/V near 3 MHz, because VDD
reaches the readout through both loops. The model keeps the AC run's
complex response as a table, interpolated in log frequency, instead of a
fitted pole.

**The supply coupling was fitted at zero current only.** It gave 15.2 uA/V
at tt, while the psr row's worst was 21.5 uA/V at 500 uA sunk. The model
bench now runs the AC supply transfer at -500, -250, 0, +250 and +500 uA,
each with the transimpedance at its own working point, and the model
interpolates between the five tables in current. With the earlier readout bias
and control amplifier, the run at tt gave 17.9, 15.6, 15.2, 16.2 and 16.9 uA/V at those
currents. A replay sampled at 2 kHz cannot carry ripple above 1 kHz, so
replay() refuses a ripple frequency at or above half its sample rate.

**The noise density is not a pure flicker-plus-white shape.** The fitted
floor and corner (75 pA/rtHz and 129 Hz at tt) give 3.27 nA rms from 1 Hz to
1 kHz, against 3.48 nA from the .noise spectrum itself, because the density
rises by about 20% near 1 kHz ahead of the readout's pole. The model bench
prints both figures.

**The model missed the transistors by 0.17 uA at fast_hot.** With the MIM
and PMOS feedback capacitor, the records run of the model bench gave
model.error_ua of 0.0098 uA at tt and 0.0114 uA at slow_cold but 0.167 uA
at fast_hot, at 500 uA sunk. With every block extracted, ``make records`` gave 0.0097,
0.0101 and 0.166 uA. The readout fit left 208 uV at fast_hot
against under 5 uV elsewhere, and the readout's slope was 0.06% steeper with
OUT above VREF. That matches the SUM-side well's leakage at 85 C, which
grows with OUT. The model keeps a straight-line readout, since the row is
judged at tt and the figure stays far inside 1.5 uA, and the datasheet
states the difference.

Drawn mirrors
-------------

Both mirrors are drawn by layout/mirror.tcl from the kit's generator devices:
a 21 by 115 array of 1.5 um by 10 um units on an 11 um by 2.3 um pitch, 2147
active units inside a ring of 268 dummies, with the cascodes in an array of
their own beside it and the five unit switches below. The mirror devices of
every group are placed in common centroid, and the script prints each group's
centroid, at the array's centre, as it runs. The cascodes are not: the
cascode array holds the bit cascodes in rows 0 to 4, the fixed copy's in rows
5 to 9 and the output's in rows 10 to 111. A tap row every 13 unit rows keeps
every device within about 17 um of a tie.

pmos_mirror measures 279.8 um by 325.3 um and nmos_mirror 281.8 um by
327.3 um. Signoff's LVS gives 91,346 um² and 92,233 um², against 88,056 um²
for both before the guard rings were strapped.

**Drain straps.** Each unit's drain reaches its group's metal2 track through
a metal1 strap over the channel. The output's track is the nearest, so its
strap covers about 0.65 um of gate, against 4.25 um in a bit-4 unit. In
nmos_mirror's merged extraction a unit of the output has 0.26 fF of
gate-to-drain capacitance and a unit of bit 4 has 16 fF, most of it from bit
4's drain track, which runs beside the gate track. The trim at 27 C absorbs
both this difference and the cascodes' placement outside the common
centroid.

**Guard rings.** The output devices' drains reach CE, which leaves the chip
for an electrode, so both arrays sit inside a double ring:

.. list-table::
   :header-rows: 1

   * - Mirror
     - Inner ring, 2 um
     - Outer ring, 3 um
   * - pmos_mirror
     - n+ ties in the array's nwell, to VDD
     - p+ substrate ties, to VSS
   * - nmos_mirror
     - p+ substrate ties, to VSS
     - n+ ties in an nwell ring, to VDD

The inner ring is the frame of the array's own ties. Its south and north
sides are the end tap rows widened to 2.2 um of metal1, joined to the rail
track of every column through a via1 array. Its west and east sides are
strapped from metal1 to metal5. The west side lies under the metal5 spine,
and the east side ends the metal5 bands, which now run on over the cascode
array. The outer ring encloses the arrays, the buses and the switches, with
3 um of metal1 and metal2 joined by via1 along its whole length. It carries
the VSS pin (pmos_mirror) or the VDD pin (nmos_mirror) at the middle of
every side, and the switches' own supply track drops onto it.

Ring resistances were calculated by hand from the drawn widths, with the
kit's Magic extraction values: metal1 110 mohm/square and metal2 to metal5
88 mohm/square typical (135 and 103 at the high corner), 9 ohm a via cut
(20 ohm).

* Inner ring, south and north sides: 2.06 um of metal1 between via1 arrays
  of 16 cuts, 8.9 um apart. The point midway between two columns sits
  0.40 ohm from the rail track (0.77 ohm at the high corner).
* Inner ring, west and east sides: a 2 um strap on metal1 to metal5 with
  five cuts a micrometre on each via level. Taking only metal1 along the
  side and the vias up, a point on these sides sits 0.31 ohm from metal5
  (0.52 ohm).
* From the rail tracks, the spine and the bands to the rail's pin, the
  source mesh adds under 0.1 ohm (see the source drop below). Every point of
  the inner ring is therefore within 0.5 ohm of its rail (0.9 ohm).
* Outer ring: metal1 and metal2 in parallel give 0.049 ohm/square, or
  16.3 mohm/um on 3 um (19.5 mohm/um at the high corner). The centre line is
  276.8 um by 322.3 um, 1198 um round. With the pin joined on every side, the
  worst point is a corner, 138.4 um and 161.2 um from the two nearest pins:
  1.21 ohm (1.45 ohm). If the macro's supply joins only one side, the far
  side sits 4.9 ohm away (5.8 ohm).

The single ring that these replace was 0.26 um of metal1 and reached VSS in pmos_mirror
through one 0.2 um metal2 drop, which left its north side about 145 ohm
from VSS.

**Source drop at 500 uA.** Capacitance-only extraction shows no IR drop, so
the drop was calculated by hand. The source rail is a metal2 track on every
column (5.1 um), a metal3 strap on every row (1.6 um on a 2.3 um pitch), a
metal4 strap on every column (9.9 um on 11 um) and nine metal5 bands of
29.9 um, joined by a 10 um metal5 spine on the west edge with the pin at its
middle. Metal2 to metal5 are 88 mohm/square typical and 103 mohm/square at
the high corner (the kit's Magic extraction rules).

* East to west, bands and row straps in parallel give 0.054 ohm/square over
  0.81 squares (231 um across, 285 um tall), 44 mohm. With the load spread
  evenly and the feed on the west edge, the far edge sits 11 uV low at
  500 uA.
* North to south, column straps and rail tracks give 0.065 ohm/square over
  0.62 squares for each half, 40 mohm, so the top and bottom edges sit 5 uV
  low with 250 uA in each half.
* The linear part of either profile cancels in every point-symmetric group,
  so only the curvature is left. Against the output group's mean source
  potential the groups differ by +0.04 uV (fixed copy), -2.55 uV (bit 0),
  +0.63 uV, +1.10 uV, -0.04 uV and -0.18 uV (bits 1 to 4).
* The unit's gm/ID at 0.25 uA is 5.5 /V (PMOS, tt, 27 C) and 8.6 /V (NMOS),
  from an operating point of the unit. The worst single group, bit 0, moves
  its own current by 0.0014% (PMOS) and 0.0022% (NMOS), and the whole copy,
  weighted by current, by under 0.0001% at codes 0, 16 and 31. At the high
  corner's sheet resistance every figure grows by 17%, still far under the
  0.1% aim.

A resistor mesh of the drawn straps in ngspice (9 ohm a via cut, scratch
only) gave unit source potentials within 16 uV of each other and group means
within 0.62 uV of the output group's, or 1.4 uV with the feed at the end of
the spine.

**Drain drop at 500 uA.** The output units reach their cascodes through
wiring of their own, so they work at a slightly lower drain-source voltage
than the copies. The drop was calculated by hand with the same values, from
a unit to its cascode:

* Metal2 track, 0.3 um, one a column. About 107 units (26.3 uA) are spread
  along 285 um of track, which has 84 ohm, so the mean unit sits 0.78 mV
  above the track's foot. The foot's one via2 and one via3 cut onto the
  metal4 bus add 0.47 mV: 1.25 mV.
* Metal4 bus, 2.8 um tall. It has 0.35 ohm between two columns and carries
  the current of every column west of that point, then 1.09 ohm from column
  19 to the cascode bus, carrying 500 uA. The mean over the output units is
  1.55 mV.
* 18 via3 cuts from the metal4 bus onto the cascode bus: 0.25 mV.
* Cascode bus, 1.6 um of metal3 under an 8 um metal4 strap, joined on every
  cascode row: 9.6 um in all. It drops 0.14 mV up to row 10, then has
  2.3 ohm over the 102 output rows, and with the current taken off evenly
  the mean row sits 0.39 mV higher: 0.52 mV. Because the cascodes share the
  output current, their mean source potential stays where a bus without
  resistance would put it, so this mean is what the units see.

The output units therefore sit 3.6 mV (mean) from the ideal drain potential,
against 0.57 mV for the fixed copy and under 0.12 mV for every trim bit. At
the high corner's sheet and via resistance these are 5.0 mV and 0.91 mV.

The copy_ratio bench was run once by hand on nmos_mirror's merged extraction
at slow_cold, with the gate set for 500 uA out and a source in series with
the output units' drains. 5 mV moved the ratio at code 16 from +0.528% to
+0.604%, or 0.0152% per mV (the design review found 0.0157%). The difference
of 3.0 mV (4.0 mV at the high corner) therefore raises the copy ratio by
0.05% (0.06%) at 500 uA, in proportion to the current. Before the output's
metal4 bus was doubled from 1.4 um and its cascode bus strapped on metal4,
the same calculation gave 7.9 mV against 0.57 mV, or 0.11%.

**Signoff's extraction of the mirrors is too slow to simulate.** Magic's flat
netlist has 4,587 devices a mirror, every finger its own device. The project
therefore signs off on its own extraction (scripts/extract_merged.py): the
same flat Magic extraction, with the parallel units of each group merged
into one instance with m=N, the capacitance between each pair of nets summed
and the shorted dummies left out. It gives 39 devices and 14.1 pF (PMOS) and
13.9 pF (NMOS) of wiring, of which 8.1 pF lie between GP and VDD in the
PMOS half, against the 0.4 pF that the schematic's estimate gave GP.

**The merged extraction carried the dummies as one device.** The 268 dummies,
with every terminal on the source rail, merged into a single device of m=268.
It did nothing in simulation but was no device of the schematic, so devices
with every terminal on one net are now left out, as LVS drops them.

**The bit cascodes kept their finger counts when a bit changed.** The layout
script listed the cascode rows of the trim bits as literal finger counts
apart from the group sizes that the map is checked against. A bit drawn with
fewer units then kept its full cascode, and the extraction failed the
comparison with the schematic (found by the planted trim-bit fault). The
cascode rows are now taken from the group sizes.

**The bench neighbours held the mirror's row open.** Listing bias_generator
and readout_amp as cells of the mirror's configuration, so that the
copy-ratio bench could use them, made the row wait for their layout too. The
bench now includes both as plain subcircuits, and the configuration lists
the mirror alone.

**Trim step over mismatch.** The copy_ratio bench of each extracted mirror
was run with 30 mismatch samples at tt (``make carry``, 2026-12-24, on the
extraction with its drawn source and drain areas). The largest step of each
sample, as a share of 1:20:

.. list-table::
   :header-rows: 1

   * - Mirror
     - Mean
     - Sigma
     - Largest
     - Samples over 1%
     - Code 0, worst
     - Code 31, worst
   * - pmos_mirror
     - 1.023%
     - 0.032%
     - 1.116%
     - 22 of 30
     - -14.97%
     - +14.66%
   * - nmos_mirror
     - 1.059%
     - 0.059%
     - 1.263%
     - 30 of 30
     - -14.85%
     - +14.41%

The drawn weights give 0.985% (both mirrors, every corner), so most parts
have one step over 1% and a range a little under +-15% once the fixed copy's
mismatch shifts the whole span. The trim absorbs both: the procedure measures
the chosen code and its neighbours and keeps the nearest, and the gain rows
with 10 samples at every corner carry this mismatch.

Drawn blocks
------------

The bias generator, the control amplifier and the readout amplifier are
drawn by layout/bias_generator.tcl, layout/control_amp.tcl and
layout/readout_amp.tcl from the kit's generator devices, in the manner of
the mirrors. Each script prints the placement maps and every matched group's
centroid as it runs. Every device of the schematic is drawn at its size,
split into equal units where the schematic gives m or a long resistor, and
LVS merges the units back. Each block sits in a p+ guard ring strapped to
VSS, every well has its own n-tap, and a tie strip runs under every row.
After writing its GDS each script runs scripts/tie_check.py, which fails
the script when any part of an NMOS active lies more than 20 um from a p+
substrate tie (LU.b) or any part of a PMOS active more than 20 um from an
n+ tie in its own well (LU.a). The kit's deck does not measure that
distance.

**Bias generator.** The core NMOS is an 8 by 8 array of the 10 um by 2 um
unit: the four diode units on the diagonals of the inner 4 by 4, the 32
wide units around them, the four start-up sense units placed point-symmetric
in the outer ring, and 24 dummies. The core cascodes, the output sinks with
their cascodes, and the VCASP and VCASN replicas are arrays of their own,
each with its groups' centroids at its centre. The PMOS mirror is a row of
the 8 um by 2 um unit with a dummy at each end, and each PMOS cascode stands
above its mirror device in a well tied to its source. Every resistor is one
chain of equal segments: xr_core 4 by 55.75 um, xr_ctat 30 by 53.1 um,
xr_vcasn 10 by 45.5 um and xr_vcasp 10 by 48 um. The nets that benches probe
(degeneration, nmos_gate, nmos_cascode, pmos_gate, pmos_cascode, kick_gate)
and the nets of the PMOS cascodes' wells (copy_drain, ref_drain,
vcasn_drain) carry labels in the top cell, so the extraction keeps their
names.

**Control amplifier.** Both input pairs are cross-quads over two rows,
DABBAD over DBAABD, each device four units; the PMOS pair shares the tail_p
well with the two switch halves, which are a cross-quad of their own. The
top mirror, the bottom sources and both cascode pairs are symmetric about
the pair's axis, every group's centroid on it. The translinear loop's two
100-unit devices are 10 by 10 arrays of the mirrors' own output unit (1.5 um
by 10 um, on the same 11 um by 2.3 um pitch and in the same orientation),
each in a ring of dummies. The bridge's three MIM units stand over the NMOS
rows with guard off. bridge_out reaches only the top plate of xbridge_out,
one end of the bridge's load resistor and the drain of xbridge, whose p+
sits in the bridge's own n-well, so the net has no junction to the
substrate.

**Translinear loop across blocks.** The loop sets the output's idle current
through the ratio of xtlp_out (100 units) to the PMOS mirror's output (2030
units), and likewise on the NMOS side, and those devices lie in other
blocks. With the kit's per-device mismatch (4.5 mV um for the hv PMOS and
7 mV um for the hv NMOS) the two unit groups alone differ by 0.12 mV (PMOS)
and 0.18 mV (NMOS) at 1 sigma. At 10 nA a unit the units are in weak
inversion, where 1 mV moves the current by about 3%, so the cross-block ratio
spreads the idle current by 0.4% (PMOS) and 0.6% (NMOS). The class-AB pair
inside the loop spreads it far more: xtlp_ab against xclassp is 3.4 mV and
xtln_ab against xclassn 8.3 mV at 1 sigma, about 10% and 25% of the idle
current. A gradient of the threshold between the blocks adds 3% of idle
current for each millivolt. These figures are from the kit's mismatch
coefficients, not from a simulation; the offset rows, which run 30
mismatch samples at tt, carry the class-AB pair's spread.

**Readout amplifier.** The Cf array fills the south of the block, 650 um by
about 320 um: 24 rows of six PMOS units (ten 10 um by 10 um fingers each)
under the 12 MIM units, which stand 6 by 2 with their top plates on SUM
(TopMetal1) and their bottom plates on FB (Metal5). Each pair of rows is one
n-well island with its n-tap row between the two rows, and the islands run
ABBA ABBA ABBA from the south, A on FB (xcfa, gate on SUM) and B on SUM
(xcfb, gate on FB), so that each group's centroid lies within 0.74 um of the
array's centre. p+ substrate strips run between every two islands and down
both sides, so every SUM island sits in a p+ ring. Each strip is strapped on
metal2 along its whole length, and the grid returns to the VSS port from
both of its ends on 4 um metal4 straps of its own, apart from every other
VSS path. Rf is one row D P P H P P D of its four rppd segments and the rhigh
segment in the middle, both dummies on VSS. The input pair is the row D A B
T T T T B A D, where T are the tail's four units, so xm1, xm2 and the tail
share one centroid. The folding sources xm3 and xm4 are ABBA in one well
with their degeneration resistors side by side between dummies, and the NMOS
mirror xm7 and xm8 is ABBA of half-width units. The cascodes xm5 and xm6
sit side by side, each in a well on its source, and take their gate pin from
the far end of the gate strip, since their 0.5 um fingers leave no room for
it beside the drain's. The compensation capacitors Cc (OUT to fold1) and the
balance capacitors Cb (VREF to fold2) are the four MIM units over the upper
row, bottom plates on OUT and VREF and top plates on the two folding nodes,
and the gate's damping resistor runs east of xm11 to the damping MIM unit
over the lower row's east end. The cascode follower xmfc sits in the upper
row's bias NMOS group. SUM runs on the lowest channel track, about 140 um to
the pair, and VDD runs between load_gate and OUT.

**Cf well junctions.** Magic extracts no well junction, so the merged
extraction measures every well of the top cell's labelled nets in the GDS
and adds its junction to the substrate with the kit's deep n-well figures
(0.070 fF/um² and 0.47 fF/um at 0 V), at 1.65 V of reverse bias. The two Cf
wells are six islands of 631 um by 24 um each, 91,167 um² with 7,861 um of
edge, which gives 5.8 pF on SUM and 5.8 pF on FB (7.4 pF to 5.0 pF over FB's
swing). That is more than the 3.5 pF the schematic carried, because the long
islands have seven times the edge that was assumed. The schematic no longer
carries them, since LVS refuses the elements.

**Shared diffusion of the Cf array.** Magic wrote the whole p+ diffusion of
both groups (about 16,600 um² on VSS) on one device of the SUM-well group,
and none on the FB-well group. That put twice the real junction between SUM
and VSS. The merged extraction now spreads each net's diffusion area and
edge over the terminals of one model on it, in proportion to width.

**Cf source and drain taken from VSS's metal1.** The spread still gave each
Cf group 9,036 um² of p+ source and drain against 2,911 um² drawn, about 4 pF
too much from SUM and from FB to VSS. A terminal that has no diffusion of its
own in Magic's netlist, as on a PMOS with source and drain both on VSS, gets
the whole net's metal1 area and edge instead (15,161 um² and 55,573 um on
VSS, which is what KLayout measures for VSS's metal1). The figure in the
entry above was this metal1 area, not diffusion. Every supply net carried the
same fault, and so did the control amplifier's tail_p (917 um² against 375
um² drawn). The merged extraction now finds each of Magic's nets in the GDS at
the position that Magic's .ext file gives for it, measures the net's drawn
source and drain of each model as the kit's LVS deck derives them, with
substrate and well ties left out, and shares that by width. It fails when a
net cannot be found, when the two names of a net differ, or when drawn
diffusion and terminals do not pair up. In ``make extracted``, with the
readout's fold1, fold2 and cascode_source wells labelled in a build copy, the
p+ on VSS fell from 18,072 um² to 5,822 um². SUM's capacitance to VSS at
1.65 V of reverse bias fell from 19.4 pF to 15.4 pF and FB's from 19.5 pF to
15.5 pF, of which 7.5 pF is wiring, 5.8 pF the well and 2.1 pF the p+
junction by the kit's PSP figures. The quiescent bench at tt still gave
262 uA.

**Benches and extraction that broke on the drawn blocks.**

* trim_sweep and readout_rf hold a replica of Rf from the readout_feedback
  subcircuit, which lives in the readout's schematic. With the readout
  extracted, signoff no longer brought that file in, and every run stopped
  on an unknown subcircuit. Both decks now include the schematic, and signoff
  still replaces the readout itself with its extraction.
* The block benches of design/blocks.toml gave false operating points on the
  extracted bias generator (IB_CTRL at 2 uA to 4.5 uA, negative cascode
  margins) and failed at two crossings, because the extraction's rppd
  segments leave nodes that join only resistors, and the configuration had
  no rshunt. The configuration now sets rshunt=1e12, as sign-off does, in
  place of the five readout decks' own copies of that option.
* Magic writes the bias generator's .subckt line with continuation lines,
  which the merged extraction refused as a garbled line. It joins them now.
* The well measure first summed every circuit of KLayout's hierarchy, so
  each well drawn inside a device's own cell counted once there, unnamed,
  and again in the top cell. It now reads the top cell's nets only.
* The well measure left out the wells of every net without a label, 247 um²
  in the readout (the cascodes' wells on fold1, fold2 and cascode_source)
  and 389 um² in the bias generator (copy_drain, ref_drain and
  vcasn_drain), so their junctions were missing from the merged
  extractions. The scripts now label those nets on metal4, and
  ``make extracted`` leaves out no well.

**The drawn readout amplifier on its block benches.** The block benches of
design/blocks.toml ran on the drawn readout amplifier and bias generator
(``signoff sim design/blocks.toml`` at the corners, 2026-12-24, and
``make crossings``, on the readout with cascode compensation). The closed-loop pole over OUT = VREF +-1.05 V, the
ports' swing:

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Pole, lowest to highest
   * - tt
     - 9.01 kHz to 11.23 kHz
   * - slow_cold
     - 8.09 kHz to 9.95 kHz
   * - fast_hot
     - 10.06 kHz to 12.71 kHz
   * - ss, 3.0 V, 85 C, wcs
     - 8.04 kHz to 9.82 kHz
   * - ff, 3.0 V, 85 C, bcs
     - 10.06 kHz to 12.71 kHz
   * - ss, 3.0 V, 0 C, bcs
     - 10.54 kHz to 13.08 kHz
   * - ff, 3.6 V, 85 C, wcs
     - 7.76 kHz to 9.72 kHz

The window is 7.76 kHz to 13.08 kHz. Its low end is at ff, 3.6 V, 85 C with
wcs passives and OUT at VREF + 1.05 V, 0.28 kHz below the 8.04 kHz that the
schematic gave at +-1.05 V, because the drawn wells and wiring add to Cf.

With VSS moved against the outside VREF at zero current, the readout
block reads, referred to the cell through 2 kohm, 2.02 uA/V at 1 kHz,
15.2 uA/V at 10 kHz, 22.8 uA/V at 100 kHz and 33.4 uA/V at 1 MHz at tt, and
at most 2.27, 16.0, 23.7 and 39.2 uA/V over the corners and crossings
(readout_psr, whose bench loads SUM with 3 pF and OUT with 10 pF, both to
VSS). With the Miller compensation the same bench had read 2.13, 16.2 and
41.2 uA/V at tt up to 100 kHz.
Most of the pick-up is the SUM well's 5.8 pF and SUM's 1.7 pF of wiring to
VSS, through which VSS injects current into the summing node. The bench
moves the substrate with VSS, as the extraction joins them, so the p+ ring
around the SUM islands cannot show its benefit there; it matters where the
substrate carries other blocks' noise. The readout block's phase margin on
the same benches is at least 84.4 degrees (fast_hot 84.7, ff, 3.0 V, 85 C
84.4).

**The readout's input pair broke the latch-up rule for NMOS.** Each unit of
xm1, xm2 and the pair's dummies is five 30 um fingers, and its only
substrate tie ran under the row, so the top of every finger lay 31.35 um
from a p+ tie. The kit's deck passed it, because its LU.b check asks only
that a device touch the tie sized by 20 um. The tie check in ``make layout``
failed readout_amp on six pieces of 195.2 um² (1,171 um² in all) at
y = 342.56 um to 353.91 um, x = 59.05 um to 191.87 um. Every device taller
than 18 um now gets a second tap row over its gate contacts, 1.35 um above
its channel as the first lies below it, and joined to VSS through its bulk
stub. The pair's farthest point now lies 16.35 um from a tie, the centroids
of xm1, xm2 and the tail did not move, and the other four blocks passed as
drawn:

.. list-table::
   :header-rows: 1

   * - Block
     - Outline
     - Largest distance, NMOS
     - Largest distance, PMOS
   * - pmos_mirror
     - 280.34 um x 325.84 um
     - 3.99 um
     - 15.90 um
   * - nmos_mirror
     - 281.80 um x 327.30 um
     - 15.90 um
     - 3.99 um
   * - bias_generator
     - 133.69 um x 177.74 um
     - 10.62 um
     - 8.70 um
   * - control_amp
     - 180.00 um x 476.03 um
     - 13.75 um
     - 13.76 um
   * - readout_amp
     - 650.54 um x 496.90 um
     - 16.35 um (31.35 um before)
     - 13.35 um

The outlines are the GDS bounding boxes. Except in nmos_mirror they reach
about 0.5 um past the sizes that the scripts print from Magic's box.

**The p+ rings around the SUM islands returned through thin metal1 at one
end.** Each of the Cf grid's 13 strips was 0.46 um of metal1 over 633.6 um,
151.5 ohm end to end at 110 mohm/square, and reached its metal4 strap only
at the west end, through one cut each of via1, via2 and via3 (27 ohm). A
point at the east end of the northern strip sat about 185 ohm from the VSS
port. Each strip now carries a 2.72 um metal2 strap over its whole length,
0.24 um from the islands' metal2 line ends at the west (M2.e), with via1
cuts all along it. Both ends drop through 15 via2 and 15 via3 cuts onto a
4 um metal4 strap. The east strap runs south and then west along the south
edge on 5.4 um of metal4, over the guard ring but not joined to it, to the
VSS port.

The hand calculation uses the kit's figures: metal1 110 mohm/square and
metal2 to metal4 88 mohm/square typical (135 and 103 at the high corner),
9 ohm a via cut (20 ohm). It takes one strip alone and leaves out the side
strips, which join the strips' ends and only lower the figures.

* Strip: 232.9 squares of metal2 (20.5 ohm) in parallel with the metal1
  (151.5 ohm) give 18.1 ohm end to end (21.3 ohm at the high corner),
  against 151.5 ohm before. The via1 cuts along it add under 0.01 ohm.
* Each end's via stack: 0.6 ohm of via2 and 0.6 ohm of via3 (2.7 ohm in
  all at the high corner).
* West return of the northern strip: 316 um of the 4 um strap to the VSS
  pin, 7.0 ohm, so 8.2 ohm from the strip's west end (10.8 ohm).
* East return of the northern strip: 315 um of the east strap (6.9 ohm) and
  631 um of the south run (10.3 ohm), so 18.4 ohm from the strip's east end
  (22.8 ohm).
* The worst point of a strip fed at both ends lies where its two paths to
  the port are equal, and sits a quarter of the loop through both returns
  from the port. On the northern strip that is 497 um from its west end,
  11.2 ohm from the VSS port (13.7 ohm at the high corner), against about
  185 ohm before. On the southern strip, beside the south run, it is
  7.7 ohm.

The strap lies over the edges of the wells and beside the Cf gate lines,
so the merged extraction now gives SUM 2.18 pF and FB 2.39 pF of wiring to
VSS, against 1.71 pF and 1.86 pF. readout_amp's own sign-off
(``signoff run signoff/readout_amp.toml``) gives a readout phase margin of
84.2 degrees at fast_hot, against 84.9 degrees before, and readout_psr
at tt (``signoff sim design/blocks.toml readout_psr --corner tt``) reads
2.19, 16.6 and 41.7 uA/V with VSS moved at 1 kHz, 10 kHz and 100 kHz,
against the 2.13, 16.2 and 41.2 uA/V given above. A strap confined to
the 2 um gap between the wells would add 0.32 pF to SUM instead of 0.47 pF,
at 24 ohm end to end.

**Drawing failures.** Each was met while the three blocks were drawn, and
the fix is in the scripts.

.. list-table::
   :header-rows: 1

   * - Block
     - Failure
     - Cause and fix
   * - bias_generator
     - LVS: resistor ends open, degeneration and wide_drain unmatched
     - The resistor row's tracks lay at the bottom of its band, where the
       stubs from the top heads did not reach. The tracks now run in the
       channel above the tallest head.
   * - bias_generator
     - No free track in the output sink band
     - The 7 um band was too short once the west slots were taken. The band
       is 8.4 um and the cascode band 11 um.
   * - bias_generator
     - DRC M1.d, V1.c and V1.c1 at the four ends of the start-up chain
     - The metal1 on a 0.3 um wide contact cannot hold a via1. A metal1 pad
       below the contact carries the via.
   * - control_amp
     - DRC NW.e1
     - The n-well reached 0.5 um past a thick-oxide n-tap, against 0.62 um.
       The wells now reach 0.8 um past it.
   * - control_amp
     - DRC LU.a at the corners of the wide top-mirror rows
     - Once the long rows were split, the narrower cascode row's tie strip
       no longer reached under them. Tie strips now cross the whole core.
   * - readout_amp
     - Metal3 stubs of different nets met in the channel
     - Adjacent devices' stubs landed on each other. The bias NMOS and
       resistor banks moved by 1 um to 1.6 um, and the script now checks
       the stubs and fails on a clash.
   * - readout_amp
     - DRC M2.d and M3.d (minimum area)
     - 0.3 um via pads were too small. They are 0.4 um.
   * - readout_amp
     - DRC Cnt.b at the east side of the Cf grid's p+ strips
     - The contacts of crossing tap strips met. The strips between islands
       stop at the side strips, with metal1 across.
   * - readout_amp
     - DRC M1.b at the guard ring's corners and the grid's via pads
     - The tap strips' inset metal1 left notches. The metal1 is full width.
   * - readout_amp
     - DRC V3.b on the VSS track
     - Two VSS stubs landed 0.2 um apart. They share one via and a metal3
       bridge.
   * - readout_amp
     - LVS split the net zero
     - The via4 to the Cc top plates lay past the end of the zero track. It
       sits on the track.
   * - readout_amp
     - The Cf grid's own VSS strap floated
     - Its via stacks' pads did not overlap. LVS cannot see this, because
       the substrate joins every tie, so it was found in the layout view.
       Metal2 and metal3 bars now join them.
   * - readout_amp
     - Metal3 stubs of xm5's drain and gate met, and of xm6's
     - With 0.5 um fingers the drain and gate pins stood 0.44 um apart. The
       gate pin of a device whose fingers are that short is taken from the
       far end of its gate strip.
   * - readout_amp
     - Metal3 stubs of VSS from the lower row met bias_n from the upper row
     - Without the cascode diode the bias NMOS group moved 8.3 um west, onto
       the input pair's VSS stubs. The group keeps its old place.
   * - readout_amp
     - Metal3 stubs of VREF and cascode_p met the input pair's tail and
       bias_n stubs
     - The 40 um follower xmfc, placed in the bias NMOS group, moved the
       group's east end over the pair's stubs. The follower now sits alone
       between the replica resistor chain and the IB filter.
   * - all three
     - Magic's GDS failed the kit's resistor rules and LVS read rhigh as
       rppd
     - Magic writes rppd and rhigh without EXTBlock and rhigh without nSD.
       scripts/resistor_marks.py adds both in every resistor cell after
       ``gds write``, and each resistor is drawn in a cell named for its
       model.

Crossings
---------

Each block's benches and the macro's gain, cv, re_track, trim_sweep, loop,
psr and noise benches were run once outside sign-off at the crossings that
the specification's ranges allow (``make crossings``, design/blocks.toml and
design/crossings.toml, 2026-12-24, 31 minutes on 8 cores beside the model
records), with every block of the core extracted from its layout and 5
mismatch samples at each crossing. The block benches ran on the drawn bias
generator, readout amplifier and mirrors, and on the control amplifier's
schematic, whose control_switch bench reads device currents by instance
name. The loop bench ran at Cdl 100 nF and 1 uF and vcell -0.8 V, -0.35 V,
0 V and 0.8 V, the noise bench at both Cdl and vcell -0.8 V, 0 V and 0.8 V,
the psr bench at those three vcell with each rail alone, and each column
gives the worst case over the points and samples. trim_sweep also ran
without mismatch, as its rows are judged (``signoff sim design/crossings.toml
trim_sweep`` at the four crossings). Nothing missed a row, so no crossing
was added as one. An earlier run of the same target, on the readout with a
4 um follower and a 10 um by 10 um mirror, read up to 85 uA/V from VSS and
led to the headroom fix in the readout amplifier's notes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain error, source and sink
     - cv error
     - RE error
     - Trim step, code 0, code 31, drawn
     - Phase margin
     - Supply transfer, worse rail
     - Noise
   * - ss, 3.0 V, 85 C, wcs
     - -0.57%, -0.43%
     - 2.89 uA
     - 0.29 mV
     - 0.993%, -15.37%, +15.35%
     - 60.1 deg
     - 29.1 uA/V
     - 7.87 nA
   * - ff, 3.0 V, 85 C, bcs
     - +0.44%, +0.36%
     - 2.16 uA
     - 0.14 mV
     - 0.995%, -15.36%, +15.38%
     - 57.9 deg
     - 31.0 uA/V
     - 7.61 nA
   * - ss, 3.0 V, 0 C, bcs
     - -0.52%, -0.50%
     - 2.74 uA
     - 0.33 mV
     - 0.991%, -15.32%, +15.32%
     - 59.6 deg
     - 29.4 uA/V
     - 7.72 nA
   * - ff, 3.6 V, 85 C, wcs
     - -0.57%, +0.47%
     - 2.91 uA
     - 0.13 mV
     - 0.994%, -15.29%, +15.38%
     - 59.5 deg
     - 27.7 uA/V
     - 7.49 nA

The gain after trim stayed within -0.57% and +0.47% at every crossing, so
the stretch row of +-1% holds there too. The supply transfer stayed within
the row's 40 uA/V at every crossing, with 31.0 uA/V at ff, 3.0 V, 85 C with
bcs passives and zero cell current, every figure from VSS. VDD alone gave at
most 6.7 uA/V. The stretch row's 10 uA/V is missed there as at the sign-off
corners. The phase margin's worst case, 57.9 degrees, is at ff, 3.0 V, 85 C
with bcs passives.

With mismatch the trim sweep's largest step reached 1.025% to 1.113%, and
code 0 reached only -14.79% to -14.87% and code 31 only +14.79% to +14.96%
in some samples. That is the spread that ``make carry`` shows at tt, and the
gain after trim, which carries it, held in every sample. The cell current's
own supply transfer reached 159 uA/V from VDD (ff, 3.6 V, 85 C, wcs) and
209 uA/V from VSS (ss, 3.0 V, 0 C, bcs), at 500 uA.

The first crossing is the headroom case of 500 uA sourced at the slowest,
hottest and lowest supply, where CE sits 0.6 V below VDD. The output cascode
kept the copy ratio there. The start-up, readout amplifier and bias benches
also passed at every crossing: started_ratio 1, readout phase margin at
least 65.6 degrees, the bias currents within 4.50 uA to 5.69 uA, readout
supply rejection from VDD at most 0.69 uA/V and from VSS at most 39.2 uA/V
at 1 MHz on the block bench, the ground_path bench at most 30.9 uA/V with
the whole VSS moved, Cf leakage at most 28.3 nA, and OUT within 0.21 V of a
rail at 29 uA in Rf at its closest.
