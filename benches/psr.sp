* Supply to readout
.include spice/potentiostat.spice
.include benches/cell_dummy.spice
.include benches/fixture.spice
.param vcell=0 cdl=1u code_p=16 code_n=16

vset set_source 0 {vdd/2+vcell}
xdut vdd 0 vset vref re ce out trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 potentiostat

.control
set num_threads=1
set numdgt=10
save out vref vtrue#branch mid set_source

* Transimpedance at the working point, from 20 mV either side
op
let working = v(set_source)
let step_up = working + 0.02
let step_down = working - 0.02
set working = "$&working"
set step_up = "$&step_up"
set step_down = "$&step_down"
alter vset dc = $step_up
op
let out_up = v(out)
let true_up = i(vtrue)
set out_up = "$&out_up"
set true_up = "$&true_up"
alter vset dc = $step_down
op
let transimpedance = (v(out) - $out_up)/($true_up - i(vtrue))
set transimpedance = "$&transimpedance"
alter vset dc = $working

* Ripple on VDD
alter vsupply ac = 1
ac dec 20 1k 1meg
let transfer = abs(v(out) - v(vref))/$transimpedance
meas ac transfer_max max transfer from=1e3 to=1e6

* Ripple of the true cell current, which the readout shows only through its own pole
let cell = abs(vtrue#branch)
meas ac cell_max max cell from=1e3 to=1e6

* Figures
let transfer_ua_per_v = transfer_max*1e6
let transimpedance_kohm = $transimpedance/1e3
let cell_ua_per_v = cell_max*1e6
echo "transfer_ua_per_v = $&transfer_ua_per_v"
echo "cell_ua_per_v = $&cell_ua_per_v"
echo "transimpedance_kohm = $&transimpedance_kohm"
.endc
.end
