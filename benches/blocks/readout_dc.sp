Readout amplifier DC transfer
.param ib=5u

vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
rref mid vref 100
iib ib vss {ib}
isum 0 sum 0
csum sum vss 3p
cout out vss 10p

xdut vdd vss vref sum out out ib readout_amp

.control
set num_threads=1

* Zero copy current
op
set zero = $curplot

* Transimpedance from the 25 uA points
alter isum dc = 25u
op
set sink25 = $curplot
alter isum dc = -25u
op
set source25 = $curplot

* Full scale, 29 uA either way
alter isum dc = 29u
op
set sink29 = $curplot
alter isum dc = -29u
op
set source29 = $curplot

* Figures
let out_zero = {$zero}.v(out)
let offset_mv = 1e3*({$zero}.v(out) - {$zero}.v(vref))
let iq_ua = -1e6*{$zero}.i(vdd)
let transimpedance_kohm = ({$source25}.v(out) - {$sink25}.v(out))/50e-6/1e3
let sum_swing = ({$sink25}.v(sum) - {$sink25}.v(vref)) - ({$source25}.v(sum) - {$source25}.v(vref))
let dc_gain_db = db(({$source25}.v(out) - {$sink25}.v(out))/sum_swing)
let sum_zero = {$zero}.v(sum) - {$zero}.v(vref)
let sum_sink = {$sink29}.v(sum) - {$sink29}.v(vref) - sum_zero
let sum_source = {$source29}.v(sum) - {$source29}.v(vref) - sum_zero
let sum_error_mv = 1e3*max(abs(sum_sink), abs(sum_source))
let swing_low_v = {$sink29}.v(out)
let swing_high_v = {$source29}.v(vdd) - {$source29}.v(out)

* Report
echo "out_zero = $&out_zero"
echo "offset_mv = $&offset_mv"
echo "transimpedance_kohm = $&transimpedance_kohm"
echo "sum_error_mv = $&sum_error_mv"
echo "dc_gain_db = $&dc_gain_db"
echo "swing_low_v = $&swing_low_v"
echo "swing_high_v = $&swing_high_v"
echo "iq_ua = $&iq_ua"
.endc
.end
