* Control amplifier
.subckt control_amp VDD VSS VSET RE GP GN IB

* Bias from the 5 uA reference
xbias   IB     IB     VDD VDD sg13_hv_pmos w=4u l=4u
xbiasp1 bias_n IB     VDD VDD sg13_hv_pmos w=4u l=4u
xbiasn  bias_n bias_n VSS VSS sg13_hv_nmos w=35u l=10u

* NMOS input pair, works from 0.8 V to the top rail
* Long input and load devices keep flicker noise at the RE input low. The
* pair works alone at the top of the range, so its 25 uA tail sets the noise there.
xtailn  tail_n bias_n VSS    VSS sg13_hv_nmos w=35u l=10u m=5
xinn1   fold_p1 RE    tail_n VSS sg13_hv_nmos w=160u l=8u
xinn2   fold_p2 VSET  tail_n VSS sg13_hv_nmos w=160u l=8u

* PMOS input pair, works from the bottom rail to about VDD - 1.2 V
* The bulk is tail_p, in a well shared with the switch halves, to take the
* body effect out of the headroom. Half of this pair's signal reaches GN
* directly, so its 30 uA tail holds the phase margin while sinking.
xtailp  tail_p IB     VDD    VDD sg13_hv_pmos w=4u l=4u m=6
xinp1   fold_n1 RE    tail_p tail_p sg13_hv_pmos w=160u l=6u
xinp2   fold_n2 VSET  tail_p tail_p sg13_hv_pmos w=160u l=6u

* Tail current switch
* Near the top of the input range the tail current leaves the PMOS pair
* through these two halves into the same folding nodes, so the bottom
* cascodes, and with them the class-AB current, keep their current over the
* whole input range. Their gate sits 0.6 V below a replica of the tail's
* gate, so they take the current only as the tail nears saturation. Each half
* has 20 kohm in its source because its noise goes straight into a folding node.
xswitch1      fold_n1      switch       switch_src1  tail_p sg13_hv_pmos w=200u l=10u
xswitch2      fold_n2      switch       switch_src2  tail_p sg13_hv_pmos w=200u l=10u
xswitch_res1  tail_p       switch_src1  VSS          rppd w=0.5u l=38u  $ 20 kohm, 0.3 V at 15 uA
xswitch_res2  tail_p       switch_src2  VSS          rppd w=0.5u l=38u
xswitch_dio   switch_shift switch_shift VDD          VDD sg13_hv_pmos w=4u l=4u  $ replica of xbias
xswitch_shift switch_shift switch       VSS          rppd w=0.5u l=204u  $ 106 kohm, 0.6 V at 5.7 uA
xswitch_sink  switch       bias_n       VSS          VSS sg13_hv_nmos w=35u l=10u

* Summing circuit, top mirror
xtop1   fold_p1 sum_1  VDD VDD sg13_hv_pmos w=150u l=10u
xtop2   fold_p2 sum_1  VDD VDD sg13_hv_pmos w=150u l=10u
xtopc1  sum_1   cas_p  fold_p1 VDD sg13_hv_pmos w=20u l=1u
xtopc2  GP      cas_p  fold_p2 VDD sg13_hv_pmos w=20u l=1u

* Summing circuit, bottom sources
xbot1   fold_n1 bias_n VSS VSS sg13_hv_nmos w=70u l=10u m=2  $ 20 uA, the PMOS pair's half and 5 uA
xbot2   fold_n2 bias_n VSS VSS sg13_hv_nmos w=70u l=10u m=2
xbotc1  sink_1  cas_n  fold_n1 VSS sg13_hv_nmos w=20u l=1u
xbotc2  GN      cas_n  fold_n2 VSS sg13_hv_nmos w=20u l=1u

* Floating current source of the mirror branch
xfloatp1 sink_1 float_p sum_1  VDD sg13_hv_pmos w=2.5u l=2.5u
xfloatn1 sum_1  float_n sink_1 VSS sg13_hv_nmos w=1.25u l=2u

* Class-AB control of the output gates
xclassp  GN float_p GP VDD sg13_hv_pmos w=2.5u l=2.5u
xclassn  GP float_n GN VSS sg13_hv_nmos w=1.25u l=2u

* Translinear loop, PMOS side
* 100 output units at 1 uA set 10 nA a unit, so 20 uA idles in the 2030-unit output.
xtlp_out  tl_p    tl_p    VDD  VDD sg13_hv_pmos w=1.5u l=10u m=100
xtlp_ab   float_p float_p tl_p VDD sg13_hv_pmos w=1u l=2.5u
xtlp_sink float_p bias_n  VSS  VSS sg13_hv_nmos w=7u l=10u

* Translinear loop, NMOS side
xtln_out  tl_n    tl_n    VSS  VSS sg13_hv_nmos w=1.5u l=10u m=100
xtln_ab   float_n float_n tl_n VSS sg13_hv_nmos w=0.5u l=2u
xtln_src  float_n IB      VDD  VDD sg13_hv_pmos w=0.8u l=4u

* Cascode gate biases
xcasn_src  cas_n   IB      VDD     VDD sg13_hv_pmos w=4u l=4u
xcasn_dio  cas_n   cas_n   cas_n_r VSS sg13_hv_nmos w=4u l=1u
xcasn_res  cas_n_r VSS     VSS     rppd w=0.5u l=77u  $ 40 kohm, 0.2 V under the bottom sources
xcasp_res  VDD     cas_p_r VSS     rppd w=0.5u l=115u  $ 60 kohm, 0.3 V over the top mirror
xcasp_dio  cas_p   cas_p   cas_p_r VDD sg13_hv_pmos w=6u l=1u
xcasp_sink cas_p   bias_n  VSS     VSS sg13_hv_nmos w=35u l=10u

* Bypass of the class-AB pair
* At full current the idle half's class-AB device and the 100 pF on its gate
* make a pole near the loop crossover. This capacitor carries the signal
* across instead. A larger one lets VDD ripple from GP reach GN.
xbypass GP GN cap_cmim w=82u l=82u  $ 10 pF
.ends control_amp
