Control amplifier tail switch over the input range

* Supply, bias and set voltage
vsupply supply 0 {vdd}
rsupply supply vdd 1
vset set_source 0 {vdd/2}
rset set_source vset 1k
cvcasp vcasp vdd 40p
cvcasn vcasn 0 40p
xbias vdd 0 ib_control ib_readout vcasp vcasn bias_generator
xload_read ib_readout ib_readout vdd vdd sg13_hv_pmos w=10u l=2u

* Amplifier alone, RE tied to VSET, the output devices' gates as load
xdut vdd 0 vset vset gp gn ib_control control_amp
cgp gp vdd 100p
cgn gn 0 100p

.nodeset v(xbias.nmos_gate)=0.55 v(xbias.nmos_cascode)=1.3 v(xbias.pmos_gate)={vdd-0.85}
+ v(xbias.pmos_cascode)={vdd-1.7} v(xbias.kick_gate)=0

.control
set num_threads=1
set numdgt=6

* Sweep VSET from rail to rail
op
let top = v(supply)
let middle = v(supply)/2
let near_top = v(supply) - 0.3
set top = "$&top"
set middle = "$&middle"
set near_top = "$&near_top"
save vset vdd xdut.tail_p @n.xdut.xtailp.nsg13_hv_pmos[ids] @n.xdut.xswitch1.nsg13_hv_pmos[ids]
+ @n.xdut.xswitch2.nsg13_hv_pmos[ids] @n.xdut.xinp1.nsg13_hv_pmos[ids] @n.xdut.xinp2.nsg13_hv_pmos[ids]
dc vset 0 $top 0.01
let tail = abs(@n.xdut.xtailp.nsg13_hv_pmos[ids])
let switch = abs(@n.xdut.xswitch1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xswitch2.nsg13_hv_pmos[ids])
let pair = abs(@n.xdut.xinp1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xinp2.nsg13_hv_pmos[ids])
let across = v(vdd) - v(xdut.tail_p)
let vset_level = v(vset)
let tail_ua = tail*1e6
let switch_ua = switch*1e6
let pair_ua = pair*1e6

* Print the sweep every 0.1 V
let step = 0
while step <= 36
  let index = step*10
  if index < length(vset_level)
    let level = vset_level[index]
    let tail_now = tail_ua[index]
    let switch_now = switch_ua[index]
    let pair_now = pair_ua[index]
    let across_now = across[index]
    echo "sweep vset=$&level tail_ua=$&tail_now switch_ua=$&switch_now pair_ua=$&pair_now across_v=$&across_now"
  end
  let step = step + 1
end

* Onset at 1% of the tail, and half
let share = switch/tail
meas dc onset_vset when share=0.01 cross=1
meas dc onset_across_v find across when share=0.01 cross=1
meas dc half_vset when share=0.5 cross=1
meas dc half_across_v find across when share=0.5 cross=1

* Pair and switch at mid-supply
meas dc pair_mid_ua find pair_ua at=$middle
meas dc switch_mid_ua find switch_ua at=$middle
meas dc tail_low_ua find tail_ua at=0.5
meas dc tail_top_ua find tail_ua at=$near_top
let tail_drop_pct = 100*(tail_low_ua - tail_top_ua)/tail_low_ua

* Figures
echo "tail_drop_pct = $&tail_drop_pct"
.endc
.end
