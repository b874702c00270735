* Potentiostat bench fixture
* Needs vdd, cdl, code_p and code_n as parameters, and a source at set_source.
* The trim pins are static; a bench that changes a code alters their sources.

* Supply and mid-supply
* The supply is steady unless a deck sets supply_start below 1, which ramps
* it from vdd*supply_start to vdd in the time ramp.
.param supply_start=1 ramp=1u
vsupply supply 0 dc {vdd} pwl(0 {vdd*supply_start} {ramp} {vdd})
rsupply supply vdd 1
vmid mid 0 {vdd/2}
vreference reference 0 {vdd/2}
rreference reference vref 100

* Set voltage, from the deck's own source at set_source
rset set_source vset 1k

* Trim pins, through 1 kohm
vtrim_p0 trim_p0_source 0 {vdd*(code_p-2*floor(code_p/2))}
vtrim_p1 trim_p1_source 0 {vdd*(floor(code_p/2)-2*floor(code_p/4))}
vtrim_p2 trim_p2_source 0 {vdd*(floor(code_p/4)-2*floor(code_p/8))}
vtrim_p3 trim_p3_source 0 {vdd*(floor(code_p/8)-2*floor(code_p/16))}
vtrim_p4 trim_p4_source 0 {vdd*(floor(code_p/16)-2*floor(code_p/32))}
vtrim_n0 trim_n0_source 0 {vdd*(code_n-2*floor(code_n/2))}
vtrim_n1 trim_n1_source 0 {vdd*(floor(code_n/2)-2*floor(code_n/4))}
vtrim_n2 trim_n2_source 0 {vdd*(floor(code_n/4)-2*floor(code_n/8))}
vtrim_n3 trim_n3_source 0 {vdd*(floor(code_n/8)-2*floor(code_n/16))}
vtrim_n4 trim_n4_source 0 {vdd*(floor(code_n/16)-2*floor(code_n/32))}
rtrim_p0 trim_p0_source trim_p0 1k
rtrim_p1 trim_p1_source trim_p1 1k
rtrim_p2 trim_p2_source trim_p2 1k
rtrim_p3 trim_p3_source trim_p3 1k
rtrim_p4 trim_p4_source trim_p4 1k
rtrim_n0 trim_n0_source trim_n0 1k
rtrim_n1 trim_n1_source trim_n1 1k
rtrim_n2 trim_n2_source trim_n2 1k
rtrim_n3 trim_n3_source trim_n3 1k
rtrim_n4 trim_n4_source trim_n4 1k

* Cell dummy
* The loop-gain bench puts its test signal on vre_break. The WE return runs
* through vtrue, whose current is the true cell current (positive when CE
* sources).
xcell ce re_cell we cell_dummy cdl={cdl}
vre_break re re_cell dc 0
rreturn we we_return 10
vtrue we_return mid 0

* Readout load
cout out 0 10p
