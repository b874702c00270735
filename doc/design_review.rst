Design review
=============

The plan was reviewed before circuit work by readers who had only the
specification, the locked rows and the plan. Each finding below names the case
that failed by hand calculation, its severity, the fix now in the design, and
the bench, test or run that covers it. A second review of the plan later added
the cases S1 to S3, each checked by the shortest simulation that shows it.

The first cut changed the plan in four places: 2030 output and 86 fixed copy
units with 10 um units, no compensation capacitor from CE (the output gates
hold the dominant pole, with 10 pF between GP and GN), trim start codes of 12
and 12, and an NMOS-input readout amplifier with a class-A NMOS output. The
design notes give the reason for each. The built design, with these changes,
was then reviewed again by a reader who had no part in it, with short
simulations where a case needed one. That review added R10 to R18. A third
review, of the drawn mirrors and the control amplifier's repairs, added R19
to R24, and a review of the plan for the stretch rows and the MIM budget
added R25 to R28. A fourth review, of the circuit before the last three
blocks were drawn, added R29 to R33. A fifth review, of the three blocks
drawn last and of the plan's sections on the logic interface, power-down
and the macro cell, added R34 to R38 on the drawn blocks. Its findings R39
to R44 concern parts that are not built yet and are added with them. The
rows D1 to D8 are the matching choices of the drawn blocks that a reader
should check against the placement maps that the layout scripts print.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - A single-stage readout OTA delivers the copy current from its input
       transconductance, so the transimpedance falls to Rf - 1/Gm, 5.4% low
       with a 50 uA tail.
     - Serious
     - readout_amp is a folded-cascode input stage with a class-A output
       stage that carries the Rf current.
     - cv_error_typ, gain_error_source, gain_error_sink; the gain bench prints
       the SUM movement between 10 uA and 500 uA (sum_movement_mv).
     - Yes
   * - R2
     - VDD ripple across the output PMOS's VSG, left by the control loop and
       read by the copies, gives 37 uA/V at fast_hot with a Miller capacitor
       from CE to GP.
     - Serious
     - No Miller capacitor to GP. The dominant pole is the output gates'
       own capacitance, which ties GP to VDD and GN to VSS above the pole.
     - supply_transfer at vcell -0.8, 0 and 0.8 V, every corner, 10 samples.
     - Yes
   * - R3
     - The gain-after-trim budget summed to 2.02% to 2.17%.
     - Serious
     - Trim target below 2 kohm (0.35% at first, 0.1% since the composite
       Rf took out most of the drift), both codes solved together, the
       chosen codes and their neighbours measured, acceptance within
       +-0.65%. Units of 15 um² in both halves.
     - gain_error_source and gain_error_sink at every corner with 10 samples;
       trim tests of the joint solve and the neighbour choice.
     - Yes
   * - R4
     - With 84.7% fixed and 0.985% steps, a -0.3% ratio shift fails
       trim_high and about 1 ohm of source metal fails trim_low.
     - Serious
     - Every output, copy and trim device is one unit finger. The output is
       2030 units and the copy 86 fixed and 31 switched units (step 0.985%,
       range +-15.27%), see the design notes on the idle-half coupling.
     - trim_step, trim_low and trim_high at all three corners.
     - Yes (schematic); again on the extracted mirrors once drawn
   * - R5
     - The rows need 60 to 120 CPU minutes, not 15.
     - Minor
     - Each trim batch and the 64 codes of trim_sweep run in one ngspice
       session.
     - The CI time measured and recorded in the README.
     - Yes
   * - R6
     - The beta multiplier's current rises 31% to 42% at ff, 85 C and bcs.
     - Minor
     - bias_generator adds a VGS/R share to its PTAT current, so its outputs
       move by -10% to +14% over the corners and crossings.
     - The bias_op and readout benches at the crossings, recorded in the
       design notes.
     - Yes
   * - R7
     - The trim takes clipped readings as valid and picks a code 2.1% high.
     - Minor
     - Readings within 0.1 V of the 0.45 V swing limit are rejected. The
       production trim starts at codes 12 and 12, where the wcs part still
       reads inside the limit.
     - Trim test with a clipped reading, which must fail.
     - Yes
   * - R8
     - The cv_typ triangle of 6.4 s never reached both ends.
     - Minor
     - 12.8 s, from VREF to +0.8 V, -0.8 V and back.
     - cv_typ.
     - Yes
   * - R9
     - Noise and offset divided by a fixed 2 kohm read 9% low untrimmed at
       fast_hot.
     - Minor
     - Both benches divide by the transimpedance measured in the same run.
     - noise and offset benches; a test runs the offset, psr and noise decks
       on a linear stand-in of known transimpedance, offset, supply coupling
       and noise.
     - Yes
   * - S1
     - Output headroom at ss, 3.0 V, 85 C and 500 uA sourced is never run in
       sign-off.
     - Serious
     - Run the gain, cv and re_track benches at that crossing.
     - The crossing runs of design/crossings.toml, recorded in the design
       notes.
     - Yes
   * - S2
     - A 0.4 LSB (1 sigma) carry from code 15 to 16 breaks the +-0.65%
       trim residual at 2 sigma.
     - Serious
     - Units of 1.5 um by 10 um run in strong inversion at 0.25 uA, so by
       the kit's mismatch coefficients a unit's current mismatch is about
       0.5% (PMOS) and 1.3% (NMOS) and the carry about 0.03 and 0.07 LSB
       (1 sigma, estimated, not simulated alone).
     - gain rows with 10 samples at every corner.
     - Yes
   * - S3
     - alterparam with reset might draw new mismatch at every trim step.
     - Serious
     - In the ngspice used here a reset keeps the sample's draw. The gain and
       cv benches run each trim batch as its own ngspice run with the
       sample's seed, read the start codes again at the end and stop if any
       reading moved.
     - The gain and cv benches (repeat_uv).
     - Yes
   * - R10
     - The phase margin is lowest at part current while sinking, 49.5 deg at
       slow_cold, Cdl 100 nF, vcell -0.35 V, where no row looked.
     - Minor
     - The control amplifier's tail switch takes the PMOS pair's current only
       near saturation, and the PMOS pair has a 30 uA tail, so more of the
       signal reaches GN directly. Lowest margin of both rows 59.5 deg.
     - phase_margin and phase_margin_part_current at every corner; the loop
       bench at the crossings at vcell -0.35 V.
     - Yes
   * - R11
     - The control loop crosses over at 20 kHz to 115 kHz and has no
       capacitor from CE, against the plan's indirect Miller compensation.
     - Minor
     - Indirect Miller compensation, a cap_cmim from CE into the folded
       cascode's low-impedance nodes, was built at 2, 5 and 10 pF. It lowered
       every margin by 0.5 to 5 deg and the crossover by 4% to 15%, moved the
       supply transfer by -1.8 to +1.2 uA/V and left noise unchanged, so it
       is not fitted. The stage from the gates to CE has a gain of only 0.3
       to 5, and the lag comes from the GP-to-GN path. The crossover is now
       42 kHz to 223 kHz; the plan's 1 MHz is out of reach with about 100 pF
       on each gate.
     - loop, psr and noise at the three corners with and without the
       capacitor, recorded in the design notes.
     - Measured, not fitted
   * - R12
     - Mismatch at the 15-to-16 carry can make one step larger than 1%.
     - Minor
     - None to the circuit. The step row stays on the drawn weights; the
       copy_ratio bench of each extracted mirror runs with 30 samples at tt
       (make carry). The largest step is 1.024% mean, 1.108% at most
       (PMOS) and 1.067% mean, 1.250% at most (NMOS).
     - make carry, recorded in the design notes; the gain rows with 10
       samples at every corner.
     - Yes
   * - R13
     - Noise is the thinnest row, 9.65 nA at fast_hot; the crossing
       ss, 3.0 V, 85 C, wcs reads 10.23 nA at +0.8 V, over the limit.
     - Serious
     - The tail switch off except near saturation, 20 kohm in each switch
       half's source, a 25 uA NMOS tail with a 160u/8u pair. Worst 7.59 nA at
       the corners and 7.92 nA at the crossings with 5 samples, mirrors
       extracted.
     - The noise row at every corner; the noise bench at the crossings.
     - Yes
   * - R14
     - The trim module and its instructions start at codes (16, 16), where a
       part whose rppd is 10% high clips at 500 uA, while the benches start
       at (12, 12).
     - Minor
     - One start pair (12, 12) in the module, used by the benches; the
       command line rejects first records taken at other codes.
     - Trim tests of a high-rppd part from the documented start and of first
       records at (16, 16).
     - Yes
   * - R15
     - Signoff's own extraction of the mirrors, every finger a device, would
       put CI at days of CPU time.
     - Serious
     - The project's own extraction: Magic's flat netlist with each group's
       parallel units merged into one instance with m=N, every capacitor kept
       (summed between each pair of nets), shorted dummies left out.
     - The merged extraction's tests; the CI time in the README.
     - Yes
   * - R16
     - Capacitance-only extraction hides the mirrors' source IR drop.
     - Serious
     - Source straps on every row and column on metal2 to metal5, fed from a
       metal5 spine, with every group point-symmetric. By hand, the groups'
       mean source potentials lie within 2.6 uV of the output group's, under
       0.003% of ratio.
     - The hand calculation in the design notes, from the drawn strap widths.
     - Yes
   * - R17
     - Supply ripple drives 117 uA/V to 348 uA/V of real cell current at
       +-500 uA, which the row's figure shows only through the readout pole.
     - Minor
     - The README and the datasheet state that the row's figure is readout
       ripple over the DC transimpedance. The psr bench prints the cell
       current's own transfer (cell_ua_per_v) beside it, gating nothing.
     - psr (cell_ua_per_v); a deck test on a stand-in with known coupling.
     - Yes
   * - R18
     - At wcs one code moves the gain by more than 1% of its target, while
       the row, against 1:20, reads under 1%.
     - Minor
     - None to the circuit; the datasheet gives the trim resolution against
       the trimmed gain at each process corner: 0.87% to 1.07% a code.
     - The gain rows; the model bench's code_step figures from the trim's
       own neighbour records at tt, slow_cold and fast_hot (``make records``).
     - Yes
   * - R19
     - The control amplifier's tail switch conducted from VSET = 1.0 V at
       slow_cold, with 1.09 V still across the tail, and carried more than
       the PMOS pair at mid-supply, while its notes said that it took the
       current only near saturation.
     - Minor
     - The switch gate sits at the replica of the tail's gate through
       106 kohm that carries no current, and the source resistors are gone.
       At slow_cold it takes 1% of the tail with 0.64 V across the tail and
       half with 0.43 V, and 0.88 uA at mid-supply.
     - benches/blocks/control_switch.sp at tt and slow_cold; loop,
       re_track and noise with 5 samples at slow_cold and the crossings,
       recorded in the design notes.
     - Yes
   * - R20
     - The PMOS mirror's substrate ring is 0.26 um of metal1 around 1.2 mm,
       reaching VSS through one 0.2 um drop, next to output drains that go
       to an electrode pad.
     - Minor
     - Each array's own tie ring is strapped on metal1 to metal5 on every
       side, within 0.5 ohm of its rail, and a 3 um outer ring of the other
       tie (substrate to VSS around the PMOS array, an n-well ring to VDD
       around the NMOS array) sits within 1.21 ohm of its pins on all four
       sides, against about 145 ohm before.
     - DRC, LVS and the layout pictures of both mirrors.
     - Yes
   * - R21
     - The drain-side drop of the output units, about 6 mV to 7 mV at
       500 uA against 0.5 mV for the fixed copy, was not calculated; it
       moves the ratio by about +0.1%.
     - Minor
     - The output's metal4 drain bus is twice as wide, for a mean drop of
       3.6 mV against 0.57 mV for the fixed copy, about +0.05% of ratio at
       500 uA. The hand calculation is in the design notes and a line in the
       datasheet. The trim at 27 C absorbs it.
     - The design notes.
     - Yes
   * - R22
     - Only the mirror devices are in common centroid. The cascode array is
       ordered by group, and the drain strap covers 16 fF of gate-to-drain
       capacitance in an output unit against 0.26 fF in a bit-4 unit.
     - Minor
     - The README and the design notes say common centroid of the mirror
       devices only and note the strap difference. The trim absorbs both.
     - The README and the design notes.
     - Yes
   * - R23
     - The model's supply coupling was fitted at zero cell current only
       (15.2 uA/V), and a replay sampled at 2 kHz cannot carry ripple from
       1 kHz to 1 MHz.
     - Minor
     - The model bench fits the supply transfer at -500, -250, 0, +250 and
       +500 uA and the model interpolates it in current. A replay refuses
       ripple at or above half its sample rate, and the datasheet states
       the band.
     - The model bench; model tests of both directions, of a current beyond
       the table and of ripple above half the sample rate.
     - Yes
   * - R24
     - With mismatch one trim step exceeds 1% on most parts (29 of 30 NMOS
       samples at tt, up to 1.250%), and code 31 falls to +14.25%.
     - Minor
     - None to the circuit, since a 5-bit array with +-15% of range leaves
       steps between 0.968% and 1% before mismatch. The datasheet states the
       spread, and the gain rows with mismatch carry it.
     - ``make carry``, recorded in the design notes.
     - Yes
   * - R25
     - At 1 MHz and zero current the supply transfer (14.66 uA/V at tt) is
       ripple on the readout's bias current, copied into OUT by the 16
       output-load devices, and the block bench fed that bias from an ideal
       source.
     - Minor
     - An 8 pF PMOS capacitor from IB to VDD and a 200 kohm, 8 pF filter on
       the load devices' gate. readout_psr takes IB from the bias generator.
       psr at vcell 0 fell to 1.1 uA/V at tt.
     - supply_transfer and its stretch row; the readout_psr block bench.
     - Yes
   * - R26
     - At 500 uA sunk the 10 pF bypass from GP to GN carries about 13 uA/V of
       supply transfer, and shrinking it costs about 10 degrees of margin.
     - Minor
     - The bypass is gone. A common-gate PMOS bridge, its source following
       VDD, carries GP's signal into the sinking side's folding node through
       two 5 pF units in and one out, so GP's ripple meets no voltage across
       them. A higher idle-half current was tried and cannot move the pole
       within the trim step's budget (design notes).
     - supply_transfer, its stretch row, phase_margin and
       phase_margin_part_current at every corner.
     - Yes
   * - R27
     - 400 pF of cap_cmim (264,600 um², 281,500 um² in the readout) breaks the
       kit's recommended MIM area per chip (MIM.gR, 174,800 um²), which
       signoff's DRC runs.
     - Serious
     - Cf is 12 MIM units of 70 um by 70 um (88 pF) in parallel with two
       anti-parallel groups of PMOS gate-to-well capacitors (142,000 um² of
       gate, 251 pF to 331 pF over OUT's swing), source and drain at VSS so
       that the channel never inverts. The macro holds 84,664 um² of MIM by
       the schematic's count, within half of MIM.gR. The pole stays within
       8.2 kHz to 13.7 kHz over OUT's swing, the corners and the crossings.
     - benches/blocks/readout_pole.sp at the corners and crossings;
       readout_phase_margin, supply_transfer and the cv rows; readout_amp's
       DRC once it is drawn.
     - Yes
   * - R28
     - Minor findings: the 82 um bypass breaks MIM.g; Rf's flicker noise was
       left out of the budget; rppd's drift depends on the segment length;
       rhigh's tc2 and the opposed spread of rppd +10% with rhigh -25% leave
       up to +0.39% at 85 C; the trim's start codes near the clip limit at
       wcs; the planted feedback fault edits the old Rf.
     - Minor
     - No MIM device exceeds 5,625 um². Rf is four 2 um by 71.4 um rppd
       segments and one 13 um by 28 um rhigh segment (7.4%), fixed in the
       schematic. The trim aims 0.1% low, the datasheet states the opposed
       case, the start codes read 20 mV inside the clip limit at wcs, and
       the fault shortens one 71.4 um segment to 51.4 um.
     - The readout_rf block bench (drift, both coefficients, both noises);
       the gain rows; cv_error_typ with the planted fault.
     - Yes
   * - R29
     - The Cf group whose well is SUM leaks into SUM through its reversed
       source and drain junctions: 0.2 nA at tt, 5.0 nA at fast_hot with OUT
       at VREF and 28 nA at VREF + 1.05 V. It moves the sinking slope by
       about +0.09% at fast_hot, which the trim at 27 C cannot remove.
     - Minor
     - Carried in the gain and offset budgets of the design notes (readout
       amplifier) and in the datasheet's description of Cf. The merged
       extraction gives each Cf group its own share of the shared source and
       drain diffusion, where Magic had put both groups' share on the SUM
       side.
     - The gain and offset rows at fast_hot on the extracted core; the
       extraction's unit tests (junctions shared by width).
     - Yes
   * - R30
     - At the crossings the tail switch hands over earlier than recorded: at
       ss, 3.0 V, 0 C with bcs passives it carries 4.24 uA at mid-supply and
       starts at vcell -0.13 V.
     - Minor
     - The switch table in the design notes has the four crossings.
     - The control_switch bench in ``make crossings``.
     - Yes
   * - R31
     - The SUM-side well doubles the pick-up from VSS and the substrate in
       the signal band (0.77 against 0.33 uA/V at 1 kHz, 6.2 against
       3.3 uA/V at 10 kHz, tt, referred to the cell), and the drawn wells
       may exceed the 3.5 pF that the schematic carried.
     - Serious
     - The SUM-side wells sit in p+ rings, strapped on metal2, with their
       own VSS return from both ends on 4 um metal4 straps. The merged
       extraction adds each well's junction from its drawn area and edge
       (5.8 pF each on SUM and FB). The datasheet gives the VSS-to-readout
       transfer at 1 kHz, 10 kHz and 100 kHz.
     - readout_phase_margin on the drawn block (readout_amp configuration)
       and on the extracted core; the readout_psr block bench on the drawn
       block, recorded in the design notes and datasheet.
     - Yes
   * - R32
     - The pole record stopped at OUT = VREF +-1.0 V, while the ports allow
       +-1.05 V, where Cf is 1.5% higher.
     - Minor
     - benches/blocks/readout_pole.sp runs to +-1.05 V; the window is in the
       design notes and datasheet.
     - readout_pole at the corners and in ``make crossings``, on the drawn
       block.
     - Yes
   * - R33
     - The CI run took twice the time of earlier runs. The start-up bench ran
       100,000 steps of a hundred-thousandth of 5 ramps plus 200 us, about
       195 s a run, 1,171 CPU-s of 4,511 in the macro's rows.
     - Minor
     - The run stops 20 us after the ramp, with steps of at most 50 ns or a
       200th of the ramp: 14 s for the 1 us ramps and 44 s for the 1 ms
       ramps, with the same started_ratio at every corner.
     - The startup row; the CI time in the README.
     - Yes
   * - R34
     - The readout's input pair breaks the kit's NMOS latch-up rule: 1,171
       um² of active in six pieces lies up to 31.4 um from a p+ tie, and the
       kit's deck cannot see it.
     - Serious
     - Each 30 um pair finger has a second p+ tap row over its gate contacts,
       strapped to VSS. Every layout script runs scripts/tie_check.py on the
       GDS it has written and stops when any active lies more than 20 um from
       a tie of its own kind.
     - ``make layout`` (readout NMOS at most 16.35 um from a tie); readout_amp's
       DRC and LVS; tests/test_tie_check.py.
     - Yes
   * - R35
     - Ground ripple reaches the readout at 218 to 249 uA/V at 1 MHz, six
       times the supply-transfer limit, and the psr bench drove VDD alone.
     - Serious
     - The psr bench drives each rail alone and the row takes the worse. The
       readout's compensation returns OUT into the cascode's source, with a
       balance capacitor on the other folding node, cascode gates from a
       follower on VREF and an RC on the driver's gate. The path and each
       attempt are in the design notes.
     - supply_transfer (at most 30.3 uA/V, from VSS) and its stretch row,
       which it misses; the ground_path and readout_psr block benches;
       tests/test_decks.py.
     - Yes
   * - R36
     - The merged extraction gives the Cf array three times its drawn source
       and drain area, about 3.8 pF too much from SUM and FB to VSS.
     - Serious
     - The excess was the VSS net's metal1 area, which Magic writes on a
       terminal that has no diffusion of its own. Each net's source and drain
       are now measured from the drawn diffusion, ties left out, and Magic's
       area figures are not used: 2,911 um² a Cf group against 9,036 um².
     - tests/test_diffusion.py (a net's total against the drawn area, Magic
       run on a small layout, refusals); tests/test_extraction.py.
     - Yes
   * - R37
     - The SUM islands' p+ ring strips are 0.46 um of metal1 strapped at one
       end, up to about 185 ohm from the VSS port.
     - Minor
     - A 2.72 um metal2 strap along each strip, with via1 along it and via
       stacks at both ends onto metal4 returns west and east: 18.1 ohm end
       to end, 11.2 ohm from the VSS port at the worst point.
     - The design notes' hand calculation (drawn blocks).
     - Yes
   * - R38
     - Wells on unlabelled nets were dropped from the extraction, and three
       of the README's layout sizes did not match their areas.
     - Minor
     - The nets of every well are labelled, and the well measure fails on a
       well of an unlabelled net. The README's sizes are the GDS outlines.
     - tests/test_wells.py; ``make extracted``, which leaves no well out.
     - Yes
   * - D1
     - Input pair offset and drift from gradients: the readout's pair and
       both pairs of the control amplifier.
     - Check
     - Readout: D A B T T T T B A D, pair and tail on one centroid.
       Control amplifier: both pairs cross-quads DABBAD over DBAABD, the
       switch halves a cross-quad of their own.
     - The offset row (30 samples) and the LVS match of each block; the
       scripts print the maps and centroids.
     - Yes
   * - D2
     - Rf's drift balance depends on rppd and rhigh seeing one temperature.
     - Check
     - One row D P P H P P D, rhigh in the middle, dummies on VSS.
     - The gain rows at 0 C and 85 C on the extracted core; the planted
       bridged-segment fault, caught by LVS.
     - Yes
   * - D3
     - The two Cf groups' wells must see the same gradients, or the pole
       and the leakage differ between SUM and FB.
     - Check
     - Islands of two rows, ABBA ABBA ABBA, each group's centroid within
       0.74 um of the array's centre; equal well area and edge (91,167 um²,
       7,861 um each).
     - The merged extraction's well report; readout_loop and the pole bench.
     - Yes
   * - D4
     - Folding sources, NMOS mirror and cascodes of the readout.
     - Check
     - xm3/xm4 ABBA in one well with xr3/xr4 side by side between dummies;
       xm7/xm8 ABBA of half units; xm5/xm6 each in its own well.
     - The offset row; the readout's LVS.
     - Yes
   * - D5
     - The control amplifier's folded cascode sets the class-AB current and
       the input offset.
     - Check
     - Top mirror and bottom sources cross-quads, both cascode pairs DABBAD,
       every centroid on the pair's axis.
     - The offset and re_error rows; the control amplifier's LVS.
     - Yes
   * - D6
     - The translinear loop's ratio crosses blocks: 100 units in the control
       amplifier against 2030 in each mirror.
     - Check
     - Both loop devices are 10 by 10 arrays of the mirrors' own output unit
       and pitch, in rings of dummies. The design notes give the spread from
       the kit's mismatch figures (0.4% and 0.6% of idle current for the
       ratio, 10% and 25% for the class-AB pairs) and not from a simulation.
     - The quiescent and offset rows; the loop rows.
     - Yes
   * - D7
     - The beta multiplier's 1:8 ratio and its cascodes set every bias
       current.
     - Check
     - An 8 by 8 array, the four diode units on the diagonals of the inner
       4 by 4, 32 wide units, four start-up sense units point-symmetric in
       the dummy ring; the cascodes, output sinks and replicas each in their
       own common-centroid array.
     - The startup row on the drawn block and the bias_op block bench.
     - Yes
   * - D8
     - bridge_out swings from about -0.7 V to 2.4 V, so a junction to the
       substrate on it would conduct.
     - Check
     - bridge_out reaches only xbridge_out's top plate, one end of the
       bridge's load resistor and xbridge's drain, whose p+ sits in the
       bridge's own n-well.
     - The control amplifier's LVS and the loop rows on the extracted core.
     - Yes
