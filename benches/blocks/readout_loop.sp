* Readout amplifier loop gain
.include spice/bias_generator.spice
.include spice/pmos_mirror.spice
.include spice/nmos_mirror.spice
.param code=16

* Supply and mid-supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 {vdd/2}
rreference reference vref 100

* Bias generator, the readout's and the mirrors' own
* The control amplifier's bias diode is replaced by a resistor that drops
* about 1 V at the 5 uA of IB_CTRL.
xbias vdd 0 ib_control ib_readout vcasp vcasn bias_generator
rcontrol vdd ib_control 200k

* Both mirrors, their copy outputs on the summing node
* Each output is held at its current by a diode connection through a large
* inductor, which opens in the AC runs, where the gate sits on a large
* capacitor. CE stays near mid-supply through the sources below.
xpmos vdd 0 gp vcasp ce_p copy_p 0 0 0 0 trim_high pmos_mirror
xnmos vdd 0 gn vcasn ce_n copy_n 0 0 0 0 trim_high nmos_mirror
vcopy_p copy_p sum 0
vcopy_n sum copy_n 0
vtrim trim_high 0 {vdd}
lgp ce_p gp 1meg
cgp gp vdd 1
lgn ce_n gn 1meg
cgn gn 0 1
ipmos ce_p 0 dc 20u
inmos vdd ce_n dc 20u

* Break the loop between OUT and FB
* vinj runs from FB to OUT and iinj feeds OUT. The loop-gain arithmetic below
* depends on both signs.
vinj fb out dc 0 ac 0
iinj 0 out dc 0 ac 0
cout out 0 10p

xdut vdd 0 vref sum out fb ib_readout readout_amp

.control
set num_threads=1
let worst_pm = 1000
let worst_fc = 0

* Sourced full scale (1), idle (2) and sunk full scale (3)
* The main outputs carry 20 times the copy: 500 uA for 25 uA into SUM, and
* the class-AB idle of 20 uA in both for none.
foreach case 1 2 3
  if $case = 1
    alter ipmos dc = 500u
    alter inmos dc = 0
  end
  if $case = 2
    alter ipmos dc = 20u
    alter inmos dc = 20u
  end
  if $case = 3
    alter ipmos dc = 0
    alter inmos dc = 500u
  end

  * copy current into SUM
  op
  let copy_ua = (i(vcopy_p) - i(vcopy_n))*1e6
  set copy_text = "$&copy_ua"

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
  echo "case $case: $copy_text uA into SUM, crossover $&crossover Hz, phase margin $&pm deg"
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
