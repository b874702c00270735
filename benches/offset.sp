* Zero-current offset
.include spice/potentiostat.spice
.include benches/cell_dummy.spice
.include benches/fixture.spice
.param cdl=1u code_p=16 code_n=16

vset set_source 0 {vdd/2}
xdut vdd 0 vset vref re ce out trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 potentiostat

.control
set num_threads=1
set numdgt=10
save out vref vtrue#branch mid

* Zero current
op
let readout_zero = v(vref) - v(out)
let true_zero = i(vtrue)
let step_up = v(mid) + 0.1
let step_down = v(mid) - 0.1
set readout_zero = "$&readout_zero"
set true_zero = "$&true_zero"
set step_up = "$&step_up"
set step_down = "$&step_down"

* Transimpedance from 0.1 V either side
alter vset dc = $step_up
op
let out_up = v(out)
let true_up = i(vtrue)
set out_up = "$&out_up"
set true_up = "$&true_up"
alter vset dc = $step_down
op
let transimpedance = (v(out) - $out_up)/($true_up - i(vtrue))

* Figures
let offset_ua = ($readout_zero/transimpedance - $true_zero)*1e6
let transimpedance_kohm = transimpedance/1e3
echo "offset_ua = $&offset_ua"
echo "transimpedance_kohm = $&transimpedance_kohm"
.endc
.end
