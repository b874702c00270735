Readout transimpedance and feedback resistor over temperature
* The Rf replica comes from the schematic, which the drawn readout's
* extraction does not hold as a subcircuit.
.include spice/readout_amp.spice

* Amplifier in its loop, biased from the generator
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
rref mid vref 100
isum 0 sum 0
csum sum vss 3p
cout out vss 10p
xbias vdd vss vdd ib vcasp vcasn bias_generator
xdut vdd vss vref sum out out ib readout_amp

* Replica of Rf at the full-scale current
irf 0 rf_top dc 25u ac 1
xrf rf_top 0 0 readout_feedback

.control
set num_threads=1

* Resistance at the corner's own temperature
op
let rf_kohm = v(rf_top)/25e-6/1e3
let rhigh_share_pct = 100*v(xrf.rf4)/v(rf_top)
echo "rf_kohm = $&rf_kohm"
echo "rhigh_share_pct = $&rhigh_share_pct"

* Transimpedance and each material at 0 C, 27 C and 85 C
* The temperature is set here, so this part ignores the corner's own.
foreach celsius 0 27 85
  option temp = $celsius
  alter isum dc = 25u
  op
  let out_sink = v(out)
  set out_sink = "$&out_sink"
  alter isum dc = -25u
  op
  let transimpedance = (v(out) - $out_sink)/50e-6
  set transimpedance_$celsius = "$&transimpedance"
  set rppd_$celsius = "$&v(rf_top)"
  let rhigh_volts = v(xrf.rf4)
  set rhigh_$celsius = "$&rhigh_volts"
end
alter isum dc = 0
let transimpedance_kohm = $transimpedance_27/1e3
let transimpedance_cold_pct = 100*($transimpedance_0/$transimpedance_27 - 1)
let transimpedance_hot_pct = 100*($transimpedance_85/$transimpedance_27 - 1)
echo "transimpedance_kohm = $&transimpedance_kohm"
echo "transimpedance_cold_pct = $&transimpedance_cold_pct"
echo "transimpedance_hot_pct = $&transimpedance_hot_pct"
let rppd_cold_pct = 100*(($rppd_0 - $rhigh_0)/($rppd_27 - $rhigh_27) - 1)
let rppd_hot_pct = 100*(($rppd_85 - $rhigh_85)/($rppd_27 - $rhigh_27) - 1)
let rhigh_cold_pct = 100*($rhigh_0/$rhigh_27 - 1)
let rhigh_hot_pct = 100*($rhigh_85/$rhigh_27 - 1)
let rf_cold_pct = 100*($rppd_0/$rppd_27 - 1)
let rf_hot_pct = 100*($rppd_85/$rppd_27 - 1)
echo "rppd_cold_pct = $&rppd_cold_pct"
echo "rppd_hot_pct = $&rppd_hot_pct"
echo "rhigh_cold_pct = $&rhigh_cold_pct"
echo "rhigh_hot_pct = $&rhigh_hot_pct"
echo "rf_cold_pct = $&rf_cold_pct"
echo "rf_hot_pct = $&rf_hot_pct"

* Noise of each material at 27 C
* The current source is ideal, so each part's noise appears only across that
* part. Flicker has faded by 1 MHz, which leaves the thermal floor there.
option temp = 27
op
let rppd_ohm = (v(rf_top) - v(xrf.rf4))/25e-6
let rhigh_ohm = v(xrf.rf4)/25e-6
let rppd_expected_nv = 1e9*sqrt(4*1.380649e-23*300.15*rppd_ohm)
let rhigh_expected_nv = 1e9*sqrt(4*1.380649e-23*300.15*rhigh_ohm)
set rppd_expected_nv = "$&rppd_expected_nv"
set rhigh_expected_nv = "$&rhigh_expected_nv"

noise v(rf_top, xrf.rf4) irf dec 10 1 1meg
setplot previous
let rppd_thermal_nv = 1e9*onoise_spectrum[length(onoise_spectrum)-1]
let rppd_flicker_1hz_nv = 1e9*sqrt(onoise_spectrum[0]^2 - onoise_spectrum[length(onoise_spectrum)-1]^2)
echo "rppd_thermal_nv = $&rppd_thermal_nv"
echo "rppd_expected_nv = $rppd_expected_nv"
echo "rppd_flicker_1hz_nv = $&rppd_flicker_1hz_nv"

noise v(xrf.rf4) irf dec 10 1 1meg
setplot previous
let rhigh_thermal_nv = 1e9*onoise_spectrum[length(onoise_spectrum)-1]
let rhigh_flicker_1hz_nv = 1e9*sqrt(onoise_spectrum[0]^2 - onoise_spectrum[length(onoise_spectrum)-1]^2)
echo "rhigh_thermal_nv = $&rhigh_thermal_nv"
echo "rhigh_expected_nv = $rhigh_expected_nv"
echo "rhigh_flicker_1hz_nv = $&rhigh_flicker_1hz_nv"
.endc
.end
