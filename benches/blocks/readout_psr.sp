Readout amplifier supply rejection

vdd vdd 0 dc {vdd} ac 1
vss vss 0 0
* VREF comes from outside the macro and carries no ripple
vmid mid 0 {vdd/2}
rref mid vref 100
isum 0 sum 0
csum sum vss 3p
cout out vss 10p

* Bias from the generator on the same supply
* Its ripple on IB is the readout's main path at 1 MHz, which an ideal bias
* current would hide. The control output is returned to the supply.
xbias vdd vss vdd ib vcasp vcasn bias_generator

xdut vdd vss vref sum out out ib readout_amp

.control
set num_threads=1
let worst = 0
foreach icopy 25u 0 -25u
  alter isum dc = $icopy
  ac dec 20 1k 1meg
  let transfer = vecmax(vm(out))
  echo "icopy $icopy: largest transfer $&transfer V/V"
  if transfer > worst
    let worst = transfer
  end
end

* Move VSS against the outside VREF, at zero current
alter vdd ac = 0
alter vss ac = 1
alter isum dc = 0
ac dec 20 1k 1meg
meas ac vss_1k find vm(out) at=1k
meas ac vss_10k find vm(out) at=10k
meas ac vss_100k find vm(out) at=100k
let ripple = vm(out)
let vss_1meg = ripple[length(ripple) - 1]
let vss_worst = vecmax(ripple)

* Report
* Referred to the cell current through the macro's 2 kohm
let psr_ua_per_v = worst/2e3*1e6
let vss_1k_ua_per_v = vss_1k/2e3*1e6
let vss_10k_ua_per_v = vss_10k/2e3*1e6
let vss_100k_ua_per_v = vss_100k/2e3*1e6
let vss_1meg_ua_per_v = vss_1meg/2e3*1e6
let vss_ua_per_v = vss_worst/2e3*1e6
echo "psr_v_per_v = $&worst"
echo "psr_ua_per_v = $&psr_ua_per_v"
echo "vss_1k_ua_per_v = $&vss_1k_ua_per_v"
echo "vss_10k_ua_per_v = $&vss_10k_ua_per_v"
echo "vss_100k_ua_per_v = $&vss_100k_ua_per_v"
echo "vss_1meg_ua_per_v = $&vss_1meg_ua_per_v"
echo "vss_ua_per_v = $&vss_ua_per_v"
.endc
.end
