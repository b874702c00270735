* NMOS mirror copy ratio over the trim codes
.include spice/bias_generator.spice
.include spice/readout_amp.spice
.param code=16

* Supply and mid-supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 {vdd/2}
rreference reference vref 100

* Bias generator and readout amplifier, the mirror's own neighbours
* The control amplifier's bias diode is replaced by a resistor that drops
* about 1 V at the 5 uA of IB_CTRL.
xbias vdd 0 ib_control ib_readout vcasp vcasn bias_generator
rcontrol vdd ib_control 200k
xreadout vdd 0 vref summing out out ib_readout readout_amp
vcopy sum summing 0
cout out 0 10p

* Gate drive and CE, held 0.4 V below mid-supply as with 250 uA out of the cell
vgate gate_source 0 0.8
rgate gate_source gn 1k
vce ce 0 {vdd/2 - 0.4}

* Trim pins, through 1 kohm
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4_source 0 {vdd*(floor(code/16)-2*floor(code/32))}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k

xdut vdd 0 gn vcasn ce sum trim0 trim1 trim2 trim3 trim4 nmos_mirror

.control
set num_threads=1
set numdgt=10
save vce#branch vcopy#branch gate_source supply

* Gate voltage for 250 uA out of CE
op
let level = v(supply)
set level = "$&level"
let top = 2.0
let bottom = 0.5
set top = "$&top"
set bottom = "$&bottom"
dc vgate $bottom $top 5m
let sunk = -vce#branch
meas dc gate_point find v(gate_source) when sunk=250u
set gate_point = "$&gate_point"
alter vgate dc = $gate_point

* Copy ratio at every code
op
set keep = $curplot
let ratio = vector(32)
let code = 0
while code < 32
  let bit0 = ( code - 2*floor(code/2) )*$level
  let bit1 = ( floor(code/2) - 2*floor(code/4) )*$level
  let bit2 = ( floor(code/4) - 2*floor(code/8) )*$level
  let bit3 = ( floor(code/8) - 2*floor(code/16) )*$level
  let bit4 = ( floor(code/16) )*$level
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  alter vtrim2 dc = $&bit2
  alter vtrim3 dc = $&bit3
  alter vtrim4 dc = $&bit4
  set index = "$&code"
  op
  let {$keep}.ratio[$index] = vcopy#branch/vce#branch
  setplot $keep
  let code = code + 1
end

* Ratios against 1:20, in percent
let share = (20*ratio - 1)*100
let step_pct = vecmax(abs(share[1,31] - share[0,30]))
let low_pct = share[0]
let high_pct = share[31]
let code16_pct = share[16]
let output_ua = -vce#branch*1e6
echo "step_pct = $&step_pct"
echo "low_pct = $&low_pct"
echo "high_pct = $&high_pct"
echo "code16_pct = $&code16_pct"
echo "output_ua = $&output_ua"
.endc
.end
