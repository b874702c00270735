* Flat netlist in the form Magic writes, for the merge tests
.subckt flat_array
X0 OUT GP VDD VDD sg13_hv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=10u
X1 VDD GP OUT VDD sg13_hv_pmos ad=0.31p pd=2.68u as=0.21p ps=1.68u w=1.5u l=10u
X2 OUT GP VDD VDD sg13_hv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=10u
X3 a_10_20# GP VDD VDD sg13_hv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=10u
X4 SUM VCASP a_10_20# VDD sg13_hv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=1u
X5 OUT GP VDD VDD sg13_hv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=5u
X6 VDD VDD VDD VDD sg13_hv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=10u
X7 VDD VDD VDD VDD sg13_hv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=10u
X8 SUM u2.mid VSS rppd l=71.4u w=2u
X9 u2.mid OUT VSS rhigh l=28u w=13u
X10 SUM OUT cap_cmim l=70u w=70u
X11 rf_0.B rf_0.B VSS rppd l=71.4u w=2u
X12 OUT OUT cap_cmim l=70u w=70u
C0 GP VDD 2.5f
C1 VDD GP 1.5f
C2 OUT sub 0.2f $ **FLOATING
C3 a_10_20# a_10_20# 7f
C4 SUM u1.S 0.03p
.ends
