* NMOS output mirror with trim
.subckt nmos_mirror VDD VSS GN VCASN CE SUM TRIM_N0 TRIM_N1 TRIM_N2 TRIM_N3 TRIM_N4

* Unit finger: copy w=1.5u l=10u, cascode w=1.5u l=1u, bulk at VSS.
* As long as the kit allows, for the copy's flicker noise, which the
* readout sees 20 times over.

* Output device and cascode
xout    drain_out GN    VSS       VSS sg13_hv_nmos w=1.5u l=10u m=2030  $ 2030 units, 1:20 with 101.5 copy units
xoutcas CE        VCASN drain_out VSS sg13_hv_nmos w=1.5u l=1u m=2030  $ VDS 0.25 V left below it at 500 uA

* Fixed copy
xcopy    drain_fixed GN    VSS         VSS sg13_hv_nmos w=1.5u l=10u m=86
xcopycas SUM         VCASN drain_fixed VSS sg13_hv_nmos w=1.5u l=1u m=86

* Switched copy units, one instance a bit so each draws its own mismatch
xunit0 drain0 GN VSS VSS sg13_hv_nmos w=1.5u l=10u m=1
xcas0  SUM cascode0 drain0 VSS sg13_hv_nmos w=1.5u l=1u m=1
xunit1 drain1 GN VSS VSS sg13_hv_nmos w=1.5u l=10u m=2
xcas1  SUM cascode1 drain1 VSS sg13_hv_nmos w=1.5u l=1u m=2
xunit2 drain2 GN VSS VSS sg13_hv_nmos w=1.5u l=10u m=4
xcas2  SUM cascode2 drain2 VSS sg13_hv_nmos w=1.5u l=1u m=4
xunit3 drain3 GN VSS VSS sg13_hv_nmos w=1.5u l=10u m=8
xcas3  SUM cascode3 drain3 VSS sg13_hv_nmos w=1.5u l=1u m=8
xunit4 drain4 GN VSS VSS sg13_hv_nmos w=1.5u l=10u m=16
xcas4  SUM cascode4 drain4 VSS sg13_hv_nmos w=1.5u l=1u m=16

* Cascode gate switches
* A high pin passes VCASN to the unit's cascode; a low pin ties that gate to
* VSS, so GN sees the same gate load at every code.
xswitch0 VDD VSS VCASN cascode0 TRIM_N0 nmos_unit_switch
xswitch1 VDD VSS VCASN cascode1 TRIM_N1 nmos_unit_switch
xswitch2 VDD VSS VCASN cascode2 TRIM_N2 nmos_unit_switch
xswitch3 VDD VSS VCASN cascode3 TRIM_N3 nmos_unit_switch
xswitch4 VDD VSS VCASN cascode4 TRIM_N4 nmos_unit_switch
.ends nmos_mirror

.subckt nmos_unit_switch VDD VSS VCASN GATE ENABLE
xinvp enable_b ENABLE VDD VDD sg13_hv_pmos w=1u l=0.5u
xinvn enable_b ENABLE VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xpassn GATE ENABLE   VCASN VSS sg13_hv_nmos w=1u l=0.5u
xpassp GATE enable_b VCASN VDD sg13_hv_pmos w=1u l=0.5u
xoff   GATE enable_b VSS   VSS sg13_hv_nmos w=1u l=0.5u
.ends nmos_unit_switch
