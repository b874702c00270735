Bias generator start-up, with stand-in loads

.param ramp=1u
.csparam ramp_time={ramp}
.csparam stop_time={5*ramp+200u}

* Ramp the supply from 0 V
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1

* Load the outputs
vctrl ctrl_load ctrl 0
xload_ctrl ctrl_load ctrl_load vdd vdd sg13_hv_pmos w=10u l=2u
xload_read read read vdd vdd sg13_hv_pmos w=10u l=2u
cvcasp vcasp vdd 40p
cvcasn vcasn 0 40p

xdut vdd 0 ctrl read vcasp vcasn bias_generator

* Guide the operating point to the working state
* The transient starts from 0 V with uic and does not see these values.
.nodeset v(xdut.nmos_gate)=0.55 v(xdut.nmos_cascode)=1.3 v(xdut.pmos_gate)={vdd-0.85}
+ v(xdut.pmos_cascode)={vdd-1.7} v(xdut.kick_gate)=0

.option method=gear reltol=1e-4
.save i(vctrl) v(vdd) v(xdut.degeneration)

.control
* Ramp up from all nodes at 0 V
let max_step = stop_time/2000
tran $&max_step $&stop_time 0 $&max_step uic
let ctrl_end = i(vctrl)[length(i(vctrl))-1]
let vdd_end = v(vdd)[length(v(vdd))-1]
echo "vdd_end = $&vdd_end"
let ib_ctrl_end_ua = ctrl_end*1e6
echo "ib_ctrl_end_ua = $&ib_ctrl_end_ua"
set ctrl_end_value = $&ctrl_end

* Solve the working state
op
let core_mv = v(xdut.degeneration)*1e3
let ib_ctrl_op_ua = i(vctrl)*1e6
echo "core_mv = $&core_mv"
echo "ib_ctrl_op_ua = $&ib_ctrl_op_ua"

* Compare, with zero when the working state was missed
let started_ratio = $ctrl_end_value/i(vctrl)
if core_mv < 37 or ib_ctrl_op_ua < 2.5
  let started_ratio = 0
end
echo "started_ratio = $&started_ratio"
.endc

.end
