Readout amplifier noise
.param ib=5u

vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
rref mid vref 100
iib ib vss {ib}
isum 0 sum dc 0 ac 1
csum sum vss 3p
cout out vss 10p

xdut vdd vss vref sum out out ib readout_amp

.control
set num_threads=1

* Integrate 1 Hz to 1 kHz
noise v(out) isum dec 20 1 1k
setplot noise2

* Noise gain is 1 below the readout pole. The output noise is therefore the
* input-referred voltage noise, with that of Rf included.
let noise_uv_rms = 1e6*onoise_total
let noise_pa_rms = 1e12*inoise_total
echo "noise_uv_rms = $&noise_uv_rms"
echo "noise_pa_rms = $&noise_pa_rms"
.endc
.end
