* Copy ratio over the trim codes
.include spice/potentiostat.spice
.include spice/readout_amp.spice
.include benches/cell_dummy.spice
.include benches/fixture.spice
.param cdl=1u code_p=16 code_n=16

vset set_source 0 {vdd/2}
xdut vdd 0 vset vref re ce out trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 potentiostat

* Replica of Rf, for the copy current from the drop across Rf
* The replica comes from the schematic, which the drawn readout's extraction
* does not hold as a subcircuit.
vreplica replica 0 1
xreplica replica 0 0 readout_feedback

.control
set num_threads=1
set numdgt=10
save out xdut.xcore.sum vtrue#branch mid supply vreplica#branch

* Working points, 250 uA either way through the 1610 ohm of the dummy
op
set keep = $curplot
let feedback = -1/i(vreplica)
let level = v(supply)
let source_point = v(mid) + 0.4025
let sink_point = v(mid) - 0.4025
let ratio_source = vector(32)
let ratio_sink = vector(32)
set feedback = "$&feedback"
set level = "$&level"
set source_point = "$&source_point"
set sink_point = "$&sink_point"

* Sourcing half, TRIM_N held at 16
alter vset dc = $source_point
let code = 0
while code < 32
  let bit0 = ( code - 2*floor(code/2) )*$level
  let bit1 = ( floor(code/2) - 2*floor(code/4) )*$level
  let bit2 = ( floor(code/4) - 2*floor(code/8) )*$level
  let bit3 = ( floor(code/8) - 2*floor(code/16) )*$level
  let bit4 = ( floor(code/16) )*$level
  alter vtrim_p0 dc = $&bit0
  alter vtrim_p1 dc = $&bit1
  alter vtrim_p2 dc = $&bit2
  alter vtrim_p3 dc = $&bit3
  alter vtrim_p4 dc = $&bit4
  set index = "$&code"
  op
  let {$keep}.ratio_source[$index] = (v(xdut.xcore.sum) - v(out))/$feedback/i(vtrue)
  setplot $keep
  let code = code + 1
end

* Sinking half, TRIM_P back at 16
alter vtrim_p0 dc = 0
alter vtrim_p1 dc = 0
alter vtrim_p2 dc = 0
alter vtrim_p3 dc = 0
alter vtrim_p4 dc = $level
alter vset dc = $sink_point
let code = 0
while code < 32
  let bit0 = ( code - 2*floor(code/2) )*$level
  let bit1 = ( floor(code/2) - 2*floor(code/4) )*$level
  let bit2 = ( floor(code/4) - 2*floor(code/8) )*$level
  let bit3 = ( floor(code/8) - 2*floor(code/16) )*$level
  let bit4 = ( floor(code/16) )*$level
  alter vtrim_n0 dc = $&bit0
  alter vtrim_n1 dc = $&bit1
  alter vtrim_n2 dc = $&bit2
  alter vtrim_n3 dc = $&bit3
  alter vtrim_n4 dc = $&bit4
  set index = "$&code"
  op
  let {$keep}.ratio_sink[$index] = (v(xdut.xcore.sum) - v(out))/$feedback/i(vtrue)
  setplot $keep
  let code = code + 1
end

* Ratios against 1:20, in percent
let share_source = (20*ratio_source - 1)*100
let share_sink = (20*ratio_sink - 1)*100
let step_source = vecmax(abs(share_source[1,31] - share_source[0,30]))
let step_sink = vecmax(abs(share_sink[1,31] - share_sink[0,30]))
let steps = vector(2)
let steps[0] = step_source
let steps[1] = step_sink
let lows = vector(2)
let lows[0] = share_source[0]
let lows[1] = share_sink[0]
let highs = vector(2)
let highs[0] = share_source[31]
let highs[1] = share_sink[31]

* Figures
let step_pct = vecmax(steps)
let low_pct = vecmax(lows)
let high_pct = vecmin(highs)
let code16_source_pct = share_source[16]
let code16_sink_pct = share_sink[16]
echo "step_pct = $&step_pct"
echo "low_pct = $&low_pct"
echo "high_pct = $&high_pct"
echo "code16_source_pct = $&code16_source_pct"
echo "code16_sink_pct = $&code16_sink_pct"
.endc
.end
