* Quiescent current
.include spice/potentiostat.spice
.include benches/cell_dummy.spice
.include benches/fixture.spice
.param cdl=1u code_p=16 code_n=16

vset set_source 0 {vdd/2}
xdut vdd 0 vset vref re ce out trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 potentiostat

.control
set num_threads=1
save vsupply#branch vtrue#branch

* Idle transient
tran 1u 300u
meas tran supply avg vsupply#branch from=200u to=300u
meas tran cell avg vtrue#branch from=200u to=300u

* Figures
let iq_ua = -supply*1e6
let cell_ua = cell*1e6
echo "iq_ua = $&iq_ua"
echo "cell_ua = $&cell_ua"
.endc
.end
