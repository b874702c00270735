* Ground path, one block's VSS at a time
.include benches/cell_dummy.spice
.include benches/fixture.spice
.param vcell=0 cdl=1u code_p=16 code_n=16

vset set_source 0 {vdd/2+vcell}

* Blocks as in the macro, each on a VSS of its own
* The estimated wire loads return to the VSS of the block that they load.
xbias    vdd vss_bias ib_control ib_readout vcasp vcasn bias_generator
xcontrol vdd vss_control vset re gp gn ib_control control_amp
xpmos    vdd vss_pmos gp vcasp ce sum trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 pmos_mirror
xnmos    vdd vss_nmos gn vcasn ce sum trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 nmos_mirror
xreadout vdd vss_readout vref sum out out ib_readout readout_amp
xwire_gp    gp         vdd         cparasitic c=50f
xwire_gn    gn         vss_nmos    cparasitic c=50f
xwire_ce    ce         vss_nmos    cparasitic c=150f
xwire_sum   sum        vss_readout cparasitic c=100f
xwire_vcasp vcasp      vdd         cparasitic c=50f
xwire_vcasn vcasn      vss_nmos    cparasitic c=50f
xwire_re    re         vss_control cparasitic c=50f
xwire_vset  vset       vss_control cparasitic c=50f
xwire_out   out        vss_readout cparasitic c=100f
xwire_ibc   ib_control vss_control cparasitic c=50f
xwire_ibr   ib_readout vss_readout cparasitic c=50f

* Block grounds, all on the macro's VSS, which moves against the bench ground
vground_bias    vss_bias    vss 0
vground_control vss_control vss 0
vground_pmos    vss_pmos    vss 0
vground_nmos    vss_nmos    vss 0
vground_readout vss_readout vss 0
vground vss 0 0

.control
set num_threads=1
set numdgt=6
save out vref vtrue#branch set_source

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

* Each block's ground alone, then the macro's VSS whole (vground), in uA/V
foreach source vground_bias vground_control vground_pmos vground_nmos vground_readout vground
  alter $source ac = 1
  ac dec 20 1k 1meg
  let transfer = abs(v(out) - v(vref))/$transimpedance*1e6
  let largest = vecmax(transfer)
  let at_1meg = transfer[length(transfer) - 1]
  echo "largest_$source = $&largest"
  echo "at_1meg_$source = $&at_1meg"
  alter $source ac = 0
end
.endc
.end
