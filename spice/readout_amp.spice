* Readout transimpedance amplifier
.subckt readout_amp VDD VSS VREF SUM OUT FB IB

* Hold IB and mirror it
* The generator's sink passes supply ripple at 1 MHz as current, and the 16
* load devices would copy it into OUT. The capacitor on IB takes it first, and
* an RC filters the load's gate. The gate carries no current, so the resistor
* drops nothing.
xmpb IB IB VDD VDD sg13_hv_pmos w=8u l=2u
xcib VDD IB VDD VDD sg13_hv_pmos w=100u l=10u ng=10 m=2    $ inverted, 8 pF
xmpn bias_n IB VDD VDD sg13_hv_pmos w=8u l=2u
xmnb bias_n bias_n VSS VSS sg13_hv_nmos w=4u l=2u
xrl IB load_gate VSS rppd w=0.5u l=385u    $ 200 kohm
xcl VDD load_gate VDD VDD sg13_hv_pmos w=100u l=10u ng=10 m=2    $ inverted, 8 pF, 100 kHz

* Replicate a folding source at a quarter of its current
xmnr bias_p bias_n VSS VSS sg13_hv_nmos w=4u l=2u
xrr1 VDD bias_p_r1 VSS rppd w=1u l=57u
xrr2 bias_p_r1 bias_p_r2 VSS rppd w=1u l=57u
xrr3 bias_p_r2 bias_p_r3 VSS rppd w=1u l=57u
xrr4 bias_p_r3 bias_p_source VSS rppd w=1u l=57u
xmpr bias_p bias_p bias_p_source VDD sg13_hv_pmos w=12u l=6u

* Bias the cascodes from VREF
* The folding nodes carry the compensation capacitor, so they must sit still
* against OUT when either rail moves. A follower from VREF holds the cascode
* gates about one VGS below mid-supply, and the folding nodes one VSG above
* that. Its body effect still moves them by about a fifth of any VSS ripple,
* which the balance capacitor on fold2 cancels. The follower is wide, in weak
* inversion, to leave the folding nodes 0.35 V above the NMOS mirror at 3.0 V.
xmnc cascode_p bias_n VSS VSS sg13_hv_nmos w=4u l=2u
xmfc VDD VREF cascode_p VSS sg13_hv_nmos w=40u l=2u ng=4

* Input pair
xmtail tail bias_n VSS VSS sg13_hv_nmos w=4u l=2u m=4
xm1 fold1 VREF tail VSS sg13_hv_nmos w=300u l=3u ng=10    $ area for flicker noise and offset
xm2 fold2 SUM tail VSS sg13_hv_nmos w=300u l=3u ng=10

* Folding sources, degenerated for low flicker noise
xr3 VDD source1 VSS rppd w=1u l=57u
xr4 VDD source2 VSS rppd w=1u l=57u
xm3 fold1 bias_p source1 VDD sg13_hv_pmos w=48u l=6u
xm4 fold2 bias_p source2 VDD sg13_hv_pmos w=48u l=6u

* Cascodes in their own wells
* Wide and short for weak inversion. xm5's source takes the compensation
* current, so its 1/gm sits in series with Cc.
xm5 gate cascode_p fold1 fold1 sg13_hv_pmos w=80u l=0.5u ng=4
xm6 mirror cascode_p fold2 fold2 sg13_hv_pmos w=80u l=0.5u ng=4

* NMOS mirror
* W/L of 2 keeps its diode low enough for xm6 at 3.0 V, with the area of
* 10u/10u doubled so that its flicker noise stays as it was.
xm7 gate mirror VSS VSS sg13_hv_nmos w=20u l=10u ng=2
xm8 mirror mirror VSS VSS sg13_hv_nmos w=20u l=10u ng=2

* Output stage
* OUT is pulled up by a fixed 80 uA, so the sourcing limit is that current less
* the Rf current.
xm11 OUT gate VSS VSS sg13_hv_nmos w=40u l=1u
xm12 OUT load_gate VDD VDD sg13_hv_pmos w=8u l=2u m=16

* Cascode compensation
* Cc returns OUT into xm5's source rather than onto the driver's gate. A Miller
* capacitor on the gate ties OUT to VSS above the loop's crossover, through
* xm11 as a diode, and carries ground ripple straight to the readout.
xcc1 fold1 OUT cap_cmim w=63u l=63u    $ 11.9 pF with xcc2
xcc2 fold1 OUT cap_cmim w=63u l=63u

* Balance fold2 against fold1
* Rail ripple that moves both folding nodes alike then reaches the mirror as
* common mode.
xcb1 fold2 VREF cap_cmim w=63u l=63u
xcb2 fold2 VREF cap_cmim w=63u l=63u

* Damp the driver's gate
* The inner loop through Cc, xm5 and xm11 has two integrators above the
* cascode's gm/Cc. The RC to VSS makes the gate resistive there, and holds the
* gate to VSS at high frequency.
xrg1 gate snub1 VSS rppd w=1u l=57u    $ 59 kohm in four
xrg2 snub1 snub2 VSS rppd w=1u l=57u
xrg3 snub2 snub3 VSS rppd w=1u l=57u
xrg4 snub3 snub VSS rppd w=1u l=57u
xcg snub VSS cap_cmim w=26u l=26u    $ 1 pF

* Rf
xrf SUM FB VSS readout_feedback

* Cf, 12 MIM units and anti-parallel PMOS pairs
* The two groups' wells add about 5.8 pF each from SUM and from FB to the
* substrate. Only the drawn block's extraction carries them, from the wells'
* drawn area and edge.
* MIM carries 88 pF and the PMOS pairs 250 pF to 330 pF. Each PMOS has its
* gate at one end and its well at the other, with source and drain at VSS. The
* junctions stay reversed and the channel never inverts, so the pair swings
* only between depletion and accumulation, and the pole moves by 1.2x over
* OUT's swing instead of 1.7x with source and drain on the well.
xcf1 SUM FB cap_cmim w=70u l=70u
xcf2 SUM FB cap_cmim w=70u l=70u
xcf3 SUM FB cap_cmim w=70u l=70u
xcf4 SUM FB cap_cmim w=70u l=70u
xcf5 SUM FB cap_cmim w=70u l=70u
xcf6 SUM FB cap_cmim w=70u l=70u
xcf7 SUM FB cap_cmim w=70u l=70u
xcf8 SUM FB cap_cmim w=70u l=70u
xcf9 SUM FB cap_cmim w=70u l=70u
xcf10 SUM FB cap_cmim w=70u l=70u
xcf11 SUM FB cap_cmim w=70u l=70u
xcf12 SUM FB cap_cmim w=70u l=70u
xcfa VSS SUM VSS FB sg13_hv_pmos w=100u l=10u ng=10 m=71     $ 71000 um2, gate at SUM
xcfb VSS FB VSS SUM sg13_hv_pmos w=100u l=10u ng=10 m=71     $ 71000 um2, gate at FB
.ends readout_amp

* Rf, 40 kohm of rppd and rhigh in series
* rhigh's coefficient cancels rppd's first-order drift from 0 C to 85 C. The
* share (7.4%) holds only for these segment lengths, because each segment's
* end resistance has a coefficient of its own. A subcircuit of its own so that
* a testbench can hold a replica of it.
.subckt readout_feedback SUM FB VSS
xrf1 SUM rf1 VSS rppd w=2u l=71.4u
xrf2 rf1 rf2 VSS rppd w=2u l=71.4u
xrf3 rf2 rf3 VSS rppd w=2u l=71.4u
xrf4 rf3 rf4 VSS rppd w=2u l=71.4u
xrf5 rf4 FB  VSS rhigh w=13u l=28u    $ 13 um wide, flicker
.ends readout_feedback
