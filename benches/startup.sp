* Bias generator start-up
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
.param cdl=1u code_p=16 code_n=16
.param supply_start=0 ramp=1u
.csparam stop_time={ramp+20u}
.csparam max_step={min(ramp/200, 50n)}

vset set_source 0 {vdd/2}
xdut vdd 0 vset vref re ce out trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 potentiostat

.control
set num_threads=1
set numdgt=10
save vdd xdut.xcore.xbias.degeneration

* Ramp from all nodes at 0 V, with every block as the generator's load
* Steps of at most 50 ns follow the core's snap, which comes during the ramp;
* at 260 ns the run stopped there at slow_cold with the extracted mirrors.
tran 1n $&stop_time 0 $&max_step uic
let points = length(v(vdd))
let vdd_end = v(vdd)[points-1]
let core_end = v(xdut.xcore.xbias.degeneration)[points-1]
set core_end = "$&core_end"
echo "vdd_end = $&vdd_end"

* Working state
op
let core_end_mv = $core_end*1e3
let core_op_mv = v(xdut.xcore.xbias.degeneration)*1e3

* Reference current, as the drop on the core resistor, against its working value
* A working state below a third of the design drop counts as a failed start.
let started_ratio = core_end_mv/core_op_mv
if core_op_mv < 40
  let started_ratio = 0
end
echo "core_end_mv = $&core_end_mv"
echo "core_op_mv = $&core_op_mv"
echo "started_ratio = $&started_ratio"
.endc
.end
