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
* whole input range. The gate sits at a replica of the tail's gate, so the
* halves start to conduct with about 0.65 V left across the tail and carry
* half of its current near 0.45 V, where the tail leaves saturation. The
* filter keeps VDD ripple on the replica off the 17 pF of switch gate, which
* would otherwise push it into tail_p while sinking.
xswitch1      fold_n1    switch     tail_p tail_p sg13_hv_pmos w=200u l=10u
xswitch2      fold_n2    switch     tail_p tail_p sg13_hv_pmos w=200u l=10u
xswitch_dio   switch_ref switch_ref VDD    VDD    sg13_hv_pmos w=4u l=4u  $ replica of xbias
xswitch_sink  switch_ref bias_n     VSS    VSS    sg13_hv_nmos w=35u l=10u
xswitch_filter switch_ref switch    VSS    rppd w=0.5u l=204u  $ 106 kohm, no DC current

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

* Signal bridge from GP to the sinking side
* At full sunk current the PMOS output is nearly off, and the signal on GP
* reaches GN only through the class-AB PMOS, whose gm against about 100 pF on
* GP makes a pole near the crossover. The bridge carries that signal from GP
* through a common-gate PMOS, whose source follows VDD, into fold_n2. A
* capacitor from GP straight to GN would also carry the VDD ripple that GP
* follows. The bridge current returns through its own load and reaches
* fold_n2 only through a capacitor, so its noise stays out of the 1 kHz band.
xbridge_src  bridge     IB     VDD    VDD    sg13_hv_pmos w=5u l=10u  $ 2.4 uA
xbridge      bridge_out cas_p  bridge bridge sg13_hv_pmos w=20u l=1u
xbridge_load bridge_out VSS    VSS    rppd w=0.5u l=481u  $ 250 kohm, 0.6 V
xbridge_in1  GP         bridge     cap_cmim w=57.7u l=57.7u  $ 5 pF
xbridge_in2  GP         bridge     cap_cmim w=57.7u l=57.7u
xbridge_out  bridge_out fold_n2    cap_cmim w=57.7u l=57.7u
.ends control_amp
