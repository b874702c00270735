* Control loop gain
.include spice/potentiostat.spice
* Every block's schematic, for a configuration that lists one block; signoff
* puts the listed blocks' netlists in their place
.include spice/bias_generator.spice
.include spice/control_amp.spice
.include spice/pmos_mirror.spice
.include spice/nmos_mirror.spice
.include spice/readout_amp.spice
.include benches/cell_dummy.spice
.include benches/fixture.spice
.param vcell=0 cdl=1u code_p=16 code_n=16

vset set_source 0 {vdd/2+vcell}
xdut vdd 0 vset vref re ce out trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 potentiostat

.control
set num_threads=1
save re re_cell

* Loop opened at the RE input
op
alter vre_break ac = 1
ac dec 40 10 100meg
let gain = -v(re_cell)/v(re)
let gain_db = db(gain)
let phase = 180*cph(gain)/pi

* Crossover and margin
meas ac crossover_hz when gain_db=0 fall=last
meas ac phase_cross find phase when gain_db=0 fall=last
meas ac phase_low find phase at=10
meas ac gain_low_db find gain_db at=10

* Figures
let phase_turns = 360*floor(phase_low/360 + 0.5)
let phase_margin_deg = 180 + phase_cross - phase_turns
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_hz = $&crossover_hz"
echo "gain_low_db = $&gain_low_db"
.endc
.end
