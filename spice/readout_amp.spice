* Readout transimpedance amplifier
.subckt readout_amp VDD VSS VREF SUM OUT FB IB

* Hold IB and mirror it
xmpb IB IB VDD VDD sg13_hv_pmos w=8u l=2u
xmpn bias_n IB VDD VDD sg13_hv_pmos w=8u l=2u
xmnb bias_n bias_n VSS VSS sg13_hv_nmos w=4u l=2u

* Replicate a folding source at a quarter of its current
xmnr bias_p bias_n VSS VSS sg13_hv_nmos w=4u l=2u
xrr1 VDD bias_p_r1 VSS rppd w=1u l=57u
xrr2 bias_p_r1 bias_p_r2 VSS rppd w=1u l=57u
xrr3 bias_p_r2 bias_p_r3 VSS rppd w=1u l=57u
xrr4 bias_p_r3 bias_p_source VSS rppd w=1u l=57u
xmpr bias_p bias_p bias_p_source VDD sg13_hv_pmos w=12u l=6u

* Bias the cascodes
* The diode runs at 9x the cascode current density, so 2 Vov of the cascode is left
* across each folding source, and the resistors track the degeneration drop.
xmnc cascode_p bias_n VSS VSS sg13_hv_nmos w=4u l=2u
xrc1 VDD cascode_r1 VSS rppd w=1u l=57u
xrc2 cascode_r1 cascode_r2 VSS rppd w=1u l=57u
xrc3 cascode_r2 cascode_r3 VSS rppd w=1u l=57u
xrc4 cascode_r3 cascode_source VSS rppd w=1u l=57u
xmpc cascode_p cascode_p cascode_source cascode_source sg13_hv_pmos w=1.1u l=2u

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
xm5 gate cascode_p fold1 fold1 sg13_hv_pmos w=20u l=2u
xm6 mirror cascode_p fold2 fold2 sg13_hv_pmos w=20u l=2u

* NMOS mirror
xm7 gate mirror VSS VSS sg13_hv_nmos w=10u l=10u
xm8 mirror mirror VSS VSS sg13_hv_nmos w=10u l=10u

* Output stage
* OUT is pulled up by a fixed 80 uA, so the sourcing limit is that current less
* the Rf current. The NMOS gate stays referred to VSS, which keeps VDD out of
* the Miller path.
xm11 OUT gate VSS VSS sg13_hv_nmos w=40u l=1u
xm12 OUT IB VDD VDD sg13_hv_pmos w=8u l=2u m=16

* Miller compensation
* Rz moves the zero into the left half-plane, below the output pole.
xrz gate zero VSS rppd w=1u l=15u
xcc1 zero OUT cap_cmim w=65u l=65u
xcc2 zero OUT cap_cmim w=65u l=65u
xcc3 zero OUT cap_cmim w=65u l=65u
xcc4 zero OUT cap_cmim w=65u l=65u

* Estimated wire loads
xwire1 tail VSS cparasitic c=50f
xwire2 fold1 VSS cparasitic c=50f
xwire3 fold2 VSS cparasitic c=50f
xwire4 mirror VSS cparasitic c=30f
xwire5 gate VSS cparasitic c=30f
xwire6 OUT VSS cparasitic c=50f

* Rf
xrf SUM FB VSS readout_feedback

* Cf, 54 units for 400 pF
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
xcf13 SUM FB cap_cmim w=70u l=70u
xcf14 SUM FB cap_cmim w=70u l=70u
xcf15 SUM FB cap_cmim w=70u l=70u
xcf16 SUM FB cap_cmim w=70u l=70u
xcf17 SUM FB cap_cmim w=70u l=70u
xcf18 SUM FB cap_cmim w=70u l=70u
xcf19 SUM FB cap_cmim w=70u l=70u
xcf20 SUM FB cap_cmim w=70u l=70u
xcf21 SUM FB cap_cmim w=70u l=70u
xcf22 SUM FB cap_cmim w=70u l=70u
xcf23 SUM FB cap_cmim w=70u l=70u
xcf24 SUM FB cap_cmim w=70u l=70u
xcf25 SUM FB cap_cmim w=70u l=70u
xcf26 SUM FB cap_cmim w=70u l=70u
xcf27 SUM FB cap_cmim w=70u l=70u
xcf28 SUM FB cap_cmim w=70u l=70u
xcf29 SUM FB cap_cmim w=70u l=70u
xcf30 SUM FB cap_cmim w=70u l=70u
xcf31 SUM FB cap_cmim w=70u l=70u
xcf32 SUM FB cap_cmim w=70u l=70u
xcf33 SUM FB cap_cmim w=70u l=70u
xcf34 SUM FB cap_cmim w=70u l=70u
xcf35 SUM FB cap_cmim w=70u l=70u
xcf36 SUM FB cap_cmim w=70u l=70u
xcf37 SUM FB cap_cmim w=70u l=70u
xcf38 SUM FB cap_cmim w=70u l=70u
xcf39 SUM FB cap_cmim w=70u l=70u
xcf40 SUM FB cap_cmim w=70u l=70u
xcf41 SUM FB cap_cmim w=70u l=70u
xcf42 SUM FB cap_cmim w=70u l=70u
xcf43 SUM FB cap_cmim w=70u l=70u
xcf44 SUM FB cap_cmim w=70u l=70u
xcf45 SUM FB cap_cmim w=70u l=70u
xcf46 SUM FB cap_cmim w=70u l=70u
xcf47 SUM FB cap_cmim w=70u l=70u
xcf48 SUM FB cap_cmim w=70u l=70u
xcf49 SUM FB cap_cmim w=70u l=70u
xcf50 SUM FB cap_cmim w=70u l=70u
xcf51 SUM FB cap_cmim w=70u l=70u
xcf52 SUM FB cap_cmim w=70u l=70u
xcf53 SUM FB cap_cmim w=70u l=70u
xcf54 SUM FB cap_cmim w=70u l=70u
.ends readout_amp

* Rf, 40 kohm in four rppd segments
* A subcircuit of its own so that a testbench can hold a replica of it.
.subckt readout_feedback SUM FB VSS
xrf1 SUM rf1 VSS rppd w=2u l=77.1u
xrf2 rf1 rf2 VSS rppd w=2u l=77.1u
xrf3 rf2 rf3 VSS rppd w=2u l=77.1u
xrf4 rf3 FB  VSS rppd w=2u l=77.1u
.ends readout_feedback
