* Supply to readout
.include spice/potentiostat.spice
.include benches/cell_dummy.spice
.include benches/fixture.spice
.param vcell=0 cdl=1u code_p=16 code_n=16

vset set_source 0 {vdd/2+vcell}
xdut vdd vss vset vref re ce out trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 potentiostat

* Macro ground, apart from the bench's
* VREF's and VSET's sources, the WE return and the readout's load stay on
* the bench ground, so that a ripple on VSS moves the macro alone.
vground vss 0 dc 0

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

* Ripple on VDD alone
* Each sweep spans exactly the band, so its largest point is the figure.
alter vsupply ac = 1
ac dec 20 1k 1meg
let transfer = abs(v(out) - v(vref))/$transimpedance
let cell = abs(vtrue#branch)
let vdd_max = vecmax(transfer)
let cell_vdd_max = vecmax(cell)
set wr_singlescale
set wr_vecnames
wrdata psr_vdd.txt transfer cell
let vdd_ua_per_v = vdd_max*1e6
let cell_vdd_ua_per_v = cell_vdd_max*1e6
set vdd_ua_per_v = "$&vdd_ua_per_v"
set cell_vdd_ua_per_v = "$&cell_vdd_ua_per_v"

* Ripple on VSS alone
alter vsupply ac = 0
alter vground ac = 1
ac dec 20 1k 1meg
let transfer = abs(v(out) - v(vref))/$transimpedance
let cell = abs(vtrue#branch)
let vss_max = vecmax(transfer)
let cell_vss_max = vecmax(cell)
wrdata psr_vss.txt transfer cell

* Figures
* The row takes the worse rail. The true cell current's own ripple is printed
* beside each rail; the readout shows it only through its own pole.
let vss_ua_per_v = vss_max*1e6
let cell_vss_ua_per_v = cell_vss_max*1e6
let transfer_ua_per_v = vss_ua_per_v
if $vdd_ua_per_v > vss_ua_per_v
  let transfer_ua_per_v = $vdd_ua_per_v
end
let transimpedance_kohm = $transimpedance/1e3
echo "transfer_ua_per_v = $&transfer_ua_per_v"
echo "vdd_ua_per_v = $vdd_ua_per_v"
echo "vss_ua_per_v = $&vss_ua_per_v"
echo "cell_vdd_ua_per_v = $cell_vdd_ua_per_v"
echo "cell_vss_ua_per_v = $&cell_vss_ua_per_v"
echo "transimpedance_kohm = $&transimpedance_kohm"
.endc
.end
