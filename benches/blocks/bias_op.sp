Bias generator operating point

* Feed the supply and load the outputs
vsupply supply 0 {vdd}
rsupply supply vdd 1
vctrl ctrl_load ctrl 0
vread read_load read 0
xload_ctrl ctrl_load ctrl_load vdd vdd sg13_hv_pmos w=10u l=2u
xload_read read_load read_load vdd vdd sg13_hv_pmos w=10u l=2u
cvcasp vcasp vdd 40p
cvcasn vcasn 0 40p

* Probe the cascode biases
* Each probe is four cascode units at 0.25 uA a unit, and its source voltage
* is the drain voltage that VCASP or VCASN leaves under a cascode. The probes
* have their own supply so that iq_ua counts only the cell and its loads.
vprobe probe_supply 0 {vdd}
iprobe_p probe_supply probe_p 1u
xprobe_p 0 vcasp probe_p vdd sg13_hv_pmos w=1.5u l=1u m=4
iprobe_n probe_n 0 1u
xprobe_n probe_supply vcasn probe_n 0 sg13_hv_nmos w=1.5u l=1u m=4

xdut vdd 0 ctrl read vcasp vcasn bias_generator

* Guide the operating point to the working state
.nodeset v(xdut.nmos_gate)=0.55 v(xdut.nmos_cascode)=1.3 v(xdut.pmos_gate)={vdd-0.85}
+ v(xdut.pmos_cascode)={vdd-1.7} v(xdut.kick_gate)=0

.control
* Measure the operating point
op
let ib_ctrl_ua = i(vctrl)*1e6
let ib_read_ua = i(vread)*1e6
let vcasp_below_vdd = v(vdd)-v(vcasp)
let vcasn_above_vss = v(vcasn)
let vcasp_margin_v = v(vdd)-v(probe_p)
let vcasn_margin_v = v(probe_n)
let iq_ua = -i(vsupply)*1e6
let supply_up = v(supply)+0.1
set ctrl_nominal = $&ib_ctrl_ua
echo "ib_ctrl_ua = $&ib_ctrl_ua"
echo "ib_read_ua = $&ib_read_ua"
echo "vcasp_below_vdd = $&vcasp_below_vdd"
echo "vcasn_above_vss = $&vcasn_above_vss"
echo "vcasp_margin_v = $&vcasp_margin_v"
echo "vcasn_margin_v = $&vcasn_margin_v"
echo "iq_ua = $&iq_ua"

* Raise the supply by 0.1 V
alter vsupply dc = $&supply_up
alter vprobe dc = $&supply_up
op
let ib_ctrl_per_volt_pct = (i(vctrl)*1e6/$ctrl_nominal - 1)*1000
echo "ib_ctrl_per_volt_pct = $&ib_ctrl_per_volt_pct"
.endc

.end
