* Reference electrode tracking
.include spice/potentiostat.spice
.include benches/cell_dummy.spice
.include benches/fixture.spice
.param cdl=1u code_p=16 code_n=16

vset set_source 0 {vdd/2}
xdut vdd 0 vset vref re ce out trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 potentiostat

.control
set num_threads=1
set numdgt=10
save re vset mid

* Centre
op
let centre = v(mid)
let low = centre - 0.8
let high = centre + 0.8
set centre = "$&centre"
set low = "$&low"
set high = "$&high"

* Sweep VSET over 0.8 V either side
dc vset $low $high 0.01
let error = v(re) - v(vset)
meas dc error_zero find error at=$centre
let deviation = abs(error - error_zero)
meas dc deviation_max max deviation

* Figures
let error_mv = deviation_max*1e3
let offset_mv = error_zero*1e3
echo "error_mv = $&error_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
