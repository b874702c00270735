* Linear potentiostat stand-in
* An ideal control loop and a readout of known transimpedance (1.83 kohm),
* offset (+1.5 uA), supply coupling (0.02 V/V at OUT) and output noise (the
* thermal noise of 1 Mohm in series with OUT), for testing the decks'
* arithmetic without the kit. A deck can move RE by cell_coupling volts for
* each volt of supply ripple.
.param cell_coupling=0
.subckt potentiostat VDD VSS VSET VREF RE CE OUT
+ TRIM_P0 TRIM_P1 TRIM_P2 TRIM_P3 TRIM_P4
+ TRIM_N0 TRIM_N1 TRIM_N2 TRIM_N3 TRIM_N4
econtrol drive VSS vol='1e5*(V(VSET) - V(RE) + cell_coupling*(V(VDD) - 2*V(VREF)))'
vsense drive CE 0
ereadout ideal VSS vol='V(VREF) - 1830*(I(vsense) + 1.5e-6) + 0.02*(V(VDD) - 2*V(VREF))'
rnoise ideal OUT 1meg
.ends potentiostat
