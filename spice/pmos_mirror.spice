* PMOS output mirror with trim
.subckt pmos_mirror VDD VSS GP VCASP CE SUM TRIM_P0 TRIM_P1 TRIM_P2 TRIM_P3 TRIM_P4

* Unit finger: copy w=1.5u l=10u, cascode w=1.5u l=1u, bulk at VDD.
* The copy's flicker noise reaches the readout 20 times over, and in strong
* inversion it falls as 1/L^2, so the unit is as long as the kit allows. At
* 0.25 uA a unit the 15 to 16 carry stays under 0.1 LSB (1 sigma).

* Output device and cascode
xout    drain_out GP   VDD       VDD sg13_hv_pmos w=1.5u l=10u m=2030  $ 2030 units, 1:20 with 101.5 copy units
xoutcas CE        VCASP drain_out VDD sg13_hv_pmos w=1.5u l=1u m=2030  $ VSD 0.25 V left below it at 500 uA

* Fixed copy
xcopy    drain_fixed GP    VDD         VDD sg13_hv_pmos w=1.5u l=10u m=86
xcopycas SUM         VCASP drain_fixed VDD sg13_hv_pmos w=1.5u l=1u m=86

* Switched copy units, one instance a bit so each draws its own mismatch
xunit0 drain0 GP VDD VDD sg13_hv_pmos w=1.5u l=10u m=1
xcas0  SUM cascode0 drain0 VDD sg13_hv_pmos w=1.5u l=1u m=1
xunit1 drain1 GP VDD VDD sg13_hv_pmos w=1.5u l=10u m=2
xcas1  SUM cascode1 drain1 VDD sg13_hv_pmos w=1.5u l=1u m=2
xunit2 drain2 GP VDD VDD sg13_hv_pmos w=1.5u l=10u m=4
xcas2  SUM cascode2 drain2 VDD sg13_hv_pmos w=1.5u l=1u m=4
xunit3 drain3 GP VDD VDD sg13_hv_pmos w=1.5u l=10u m=8
xcas3  SUM cascode3 drain3 VDD sg13_hv_pmos w=1.5u l=1u m=8
xunit4 drain4 GP VDD VDD sg13_hv_pmos w=1.5u l=10u m=16
xcas4  SUM cascode4 drain4 VDD sg13_hv_pmos w=1.5u l=1u m=16

* Cascode gate switches
* A high pin passes VCASP to the unit's cascode; a low pin ties that gate to
* VDD, so GP sees the same gate load at every code.
xswitch0 VDD VSS VCASP cascode0 TRIM_P0 pmos_unit_switch
xswitch1 VDD VSS VCASP cascode1 TRIM_P1 pmos_unit_switch
xswitch2 VDD VSS VCASP cascode2 TRIM_P2 pmos_unit_switch
xswitch3 VDD VSS VCASP cascode3 TRIM_P3 pmos_unit_switch
xswitch4 VDD VSS VCASP cascode4 TRIM_P4 pmos_unit_switch
.ends pmos_mirror

.subckt pmos_unit_switch VDD VSS VCASP GATE ENABLE
xinvp enable_b ENABLE VDD VDD sg13_hv_pmos w=1u l=0.5u
xinvn enable_b ENABLE VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xpassn GATE ENABLE   VCASP VSS sg13_hv_nmos w=1u l=0.5u
xpassp GATE enable_b VCASP VDD sg13_hv_pmos w=1u l=0.5u
xoff   GATE ENABLE   VDD   VDD sg13_hv_pmos w=1u l=0.5u
.ends pmos_unit_switch
