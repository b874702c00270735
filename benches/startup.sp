Bias generator start-up

* Supply ramp from 0 V and loads
vsupply vdd_source 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsupply vdd_source vdd 1
vctrl_meter vdd ctrl_top 0
xload_ctrl ctrl ctrl ctrl_top ctrl_top sg13_hv_pmos w=10u l=2u
vread_meter vdd read_top 0
xload_read read read read_top read_top sg13_hv_pmos w=10u l=2u
cvcasp vcasp vdd 40p
cvcasn vcasn 0 40p

xdut vdd 0 ctrl read vcasp vcasn bias_generator

* Working state, used by the operating point only
.nodeset v(xdut.ngate)=0.55 v(xdut.ncasc)=1.3 v(xdut.pgate)={vdd-1.0} v(xdut.pcasc)={vdd-1.7}
+ v(xdut.start)=0 v(xdut.run)={vdd}

.option method=gear reltol=1e-4
.csparam ramp={ramp}
.csparam settle={5*ramp+200u}
.csparam supply={vdd}

.control
set num_threads=1
save vdd xdut.nres i(vctrl_meter)

* Ramp from all nodes at 0 V
let step = ramp / 200
tran $&step $&settle uic
let last = length(time) - 1
let i_end = i(vctrl_meter)[last]

* Operating point at the final supply
* The PWL would hold the supply at its t=0 value of 0 V, so flatten it first.
alter @vsupply[pwl] = [ 0 $&supply 1 $&supply ]
op

* Ratio, 0 unless the core drop exceeds half its 56 mV design value
let started_ratio = 0
if v(xdut.nres) > 0.028
  let started_ratio = tran1.i_end / i(vctrl_meter)
end
echo "started_ratio = $&started_ratio"
.endc
.end
