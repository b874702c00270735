Readout amplifier closed-loop pole over the output swing

vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
rref mid vref 100
isum 0 sum dc 0 ac 1
csum sum vss 3p
cout out vss 10p

* Bias from the generator, its control output returned to the supply
xbias vdd vss vdd ib vcasp vcasn bias_generator

xdut vdd vss vref sum out out ib readout_amp

.control
set num_threads=1

* Transimpedance from the 25 uA points
alter isum dc = 25u
op
set out_sink = "$&v(out)"
alter isum dc = -25u
op
let transimpedance = (v(out) - $out_sink)/50e-6
set copy_per_volt = "$&transimpedance"

* Pole at OUT = VREF - 1.05 V, VREF and VREF + 1.05 V, the ports' swing
set low = 1e9
set high = 0
foreach volts 1.05 0 -1.05
  let icopy = $volts/$copy_per_volt
  alter isum dc = icopy
  ac dec 100 100 1meg
  let gain = vm(out)
  let flat = gain[0]
  let level = flat/sqrt(2)
  meas ac pole when gain=level fall=1
  echo "vref - out = $volts V: pole $&pole Hz"
  if pole < $low
    set low = "$&pole"
  end
  if pole > $high
    set high = "$&pole"
  end
  destroy
end

* Report
let transimpedance_kohm = $copy_per_volt/1e3
echo "transimpedance_kohm = $&transimpedance_kohm"
echo "pole_low_hz = $low"
echo "pole_high_hz = $high"
.endc
.end
