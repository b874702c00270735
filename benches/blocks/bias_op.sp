Bias generator operating point

* Supply and loads
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vctrl_meter vdd ctrl_top 0
xload_ctrl ctrl ctrl ctrl_top ctrl_top sg13_hv_pmos w=10u l=2u
vread_meter vdd read_top 0
xload_read read read read_top read_top sg13_hv_pmos w=10u l=2u
cvcasp vcasp vdd 40p
cvcasn vcasn 0 40p

* Cascode units at 0.25 uA with free sources, fed apart from the supply meter
vunits units 0 {vdd}
xunit_p 0 vcasp unit_p vdd sg13_hv_pmos w=1.5u l=1u
iunit_p units unit_p 0.25u
xunit_n units vcasn unit_n 0 sg13_hv_nmos w=1.5u l=1u
iunit_n unit_n 0 0.25u

xdut vdd 0 ctrl read vcasp vcasn bias_generator

.nodeset v(xdut.ngate)=0.55 v(xdut.ncasc)=1.3 v(xdut.pgate)={vdd-1.0} v(xdut.pcasc)={vdd-1.7}
+ v(xdut.start)=0 v(xdut.run)={vdd}

.control
set num_threads=1

* Operating point
op
let ib_ctrl_ua = i(vctrl_meter) * 1e6
let ib_read_ua = i(vread_meter) * 1e6
let vcasp_below_vdd = v(vdd) - v(vcasp)
let vcasn_above_vss = v(vcasn)
let vcasp_offset = v(vdd) - v(unit_p)
let vcasn_offset = v(unit_n)
let iq_ua = -i(vsupply) * 1e6
let vdd_high = v(vdd_source) + 0.1

* Supply 0.1 V higher
alter vsupply dc = $&vdd_high
op
let ib_ctrl_per_volt_pct = (i(vctrl_meter) * 1e6 / op1.ib_ctrl_ua - 1) * 1000

* Figures
echo "ib_ctrl_ua = $&op1.ib_ctrl_ua"
echo "ib_read_ua = $&op1.ib_read_ua"
echo "vcasp_below_vdd = $&op1.vcasp_below_vdd"
echo "vcasn_above_vss = $&op1.vcasn_above_vss"
echo "vcasp_offset = $&op1.vcasp_offset"
echo "vcasn_offset = $&op1.vcasn_offset"
echo "iq_ua = $&op1.iq_ua"
echo "ib_ctrl_per_volt_pct = $&ib_ctrl_per_volt_pct"
.endc
.end
