Readout amplifier loop gain
.param ib=5u

vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
rref mid vref 100
iib ib vss {ib}
isum 0 sum 0
csum sum vss 3p
cout out vss 10p

* Break the loop between OUT and FB
* vinj runs from FB to OUT and iinj feeds OUT. The loop-gain arithmetic below
* depends on both signs.
vinj fb out dc 0 ac 0
iinj 0 out dc 0 ac 0

xdut vdd vss vref sum out fb ib readout_amp

* Tie every node to ground through 1 Tohm. Nodes that join two rppd segments
* otherwise leave the matrix singular, and the operating point can settle with
* those nodes unconverged or with nodes at hundreds of volts near full scale.
.option rshunt=1e12

.control
set num_threads=1
let worst_pm = 1000
let worst_fc = 0
foreach icopy 25u 0 -25u
  alter isum dc = $icopy

  * voltage injection
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 40 100 100meg
  let tv = -v(out)/v(fb)
  set voltage_plot = $curplot

  * current injection
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 100 100meg
  let ti = -(1 + i(vinj))/i(vinj)

  * combine the two runs (Tian's method)
  let tv = {$voltage_plot}.tv
  let loop_gain = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_deg = 180/pi*cph(loop_gain)
  meas ac crossover when loop_db=0 fall=1
  meas ac phase_at_crossover find loop_deg at=crossover
  let pm = 180 + phase_at_crossover
  echo "icopy $icopy: crossover $&crossover Hz, phase margin $&pm deg"
  if pm < worst_pm
    let worst_pm = pm
    let worst_fc = crossover
  end
end

* Report
echo "phase_margin_deg = $&worst_pm"
echo "crossover_hz = $&worst_fc"
.endc
.end
