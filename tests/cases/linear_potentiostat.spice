* Linear potentiostat stand-in
* An ideal control loop and a readout of known transimpedance (1.83 kohm),
* offset (+1.5 uA), supply coupling (vdd_coupling and vss_coupling volts at
* OUT for each volt on VDD or VSS, against the bench's ground) and output
* noise (the thermal noise of 1 Mohm in series with OUT), for testing the
* decks' arithmetic without the kit. A deck can move RE by cell_coupling volts
* for each volt of VDD ripple and by cell_vss_coupling for each volt on VSS.
.param cell_coupling=0 cell_vss_coupling=0 vdd_coupling=0.02 vss_coupling=0.05
.subckt potentiostat VDD VSS VSET VREF RE CE OUT
+ TRIM_P0 TRIM_P1 TRIM_P2 TRIM_P3 TRIM_P4
+ TRIM_N0 TRIM_N1 TRIM_N2 TRIM_N3 TRIM_N4
econtrol drive 0 vol='1e5*(V(VSET) - V(RE) + cell_coupling*(V(VDD) - 2*V(VREF)) + cell_vss_coupling*V(VSS))'
vsense drive CE 0
ereadout ideal 0 vol='V(VREF) - 1830*(I(vsense) + 1.5e-6) + vdd_coupling*(V(VDD) - 2*V(VREF)) + vss_coupling*V(VSS)'
rnoise ideal OUT 1meg
.ends potentiostat
