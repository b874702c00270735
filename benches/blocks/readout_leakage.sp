* Cf leakage into the summing node
* The Rf replica comes from the schematic and carries the same voltages, so
* that its current can be taken from SUM's.
.include spice/readout_amp.spice

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vdd/2}
iib ib vss 5u

* SUM held at VREF, FB set by hand
vsum sum 0 {vdd/2}
vfb fb 0 {vdd/2}
xdut vdd vss vref sum out fb ib readout_amp
vsum_replica sum_replica 0 {vdd/2}
vfb_replica fb_replica 0 {vdd/2}
xreplica sum_replica fb_replica vss readout_feedback

.control
set num_threads=1
set numdgt=8

* OUT at VREF
op
let leak = 1e9*(i(vsum_replica) - i(vsum))
let high = v(vref) + 1.05
set leak_vref_na = "$&leak"
set high = "$&high"

* OUT at VREF + 1.05 V
alter vfb dc = $high
alter vfb_replica dc = $high
op
let leak_high_na = 1e9*(i(vsum_replica) - i(vsum))

* Figures, positive when the array draws current from SUM
echo "leak_vref_na = $leak_vref_na"
echo "leak_high_na = $&leak_high_na"
.endc
.end
