* Voltammogram at the nominal code
.include spice/potentiostat.spice
.include benches/cell_dummy.spice
.include benches/fixture.spice
.param cdl=1u code_p=16 code_n=16

* Triangle from VREF to +0.8 V, -0.8 V and back at 250 mV/s
vset set_source 0 pwl(0 {vdd/2} 3.2 {vdd/2+0.8} 9.6 {vdd/2-0.8} 12.8 {vdd/2})
xdut vdd 0 vset vref re ce out trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 potentiostat

.control
set num_threads=1
save out vref vset vtrue#branch

* Triangle
tran 2m 12.8 0 5m
let readout = (v(vref) - v(out))/2e3
let error = abs(readout - vtrue#branch)
meas tran error_max max error
meas tran true_max max vtrue#branch
meas tran true_min min vtrue#branch

* Record for the voltammogram plot
set wr_singlescale
set wr_vecnames
wrdata voltammogram.txt v(vset) v(vref) v(out) vtrue#branch

* Figures
let error_ua = error_max*1e6
let peak_source_ua = true_max*1e6
let peak_sink_ua = true_min*1e6
echo "error_ua = $&error_ua"
echo "peak_source_ua = $&peak_source_ua"
echo "peak_sink_ua = $&peak_sink_ua"
.endc
.end
