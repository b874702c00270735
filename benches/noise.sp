* Input-referred noise
.include spice/potentiostat.spice
.include benches/cell_dummy.spice
.include benches/fixture.spice
.param vcell=0 cdl=1u code_p=16 code_n=16

vset set_source 0 {vdd/2+vcell}
xdut vdd 0 vset vref re ce out trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 potentiostat

.control
set num_threads=1
set numdgt=10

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

* Output noise from 1 Hz to 1 kHz
alter vset ac = 1
noise v(out) vset dec 20 1 1k
let output_uv_rms = onoise_total*1e6
let input_na_rms = onoise_total/$transimpedance*1e9

* Figures
let transimpedance_kohm = $transimpedance/1e3
echo "input_na_rms = $&input_na_rms"
echo "output_uv_rms = $&output_uv_rms"
echo "transimpedance_kohm = $&transimpedance_kohm"
.endc
.end
