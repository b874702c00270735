* Potentiostat macro
.subckt potentiostat VDD VSS VSET VREF RE CE OUT
+ TRIM_P0 TRIM_P1 TRIM_P2 TRIM_P3 TRIM_P4
+ TRIM_N0 TRIM_N1 TRIM_N2 TRIM_N3 TRIM_N4
xcore VDD VSS VSET VREF RE CE OUT OUT
+ TRIM_P0 TRIM_P1 TRIM_P2 TRIM_P3 TRIM_P4
+ TRIM_N0 TRIM_N1 TRIM_N2 TRIM_N3 TRIM_N4 potentiostat_core
.ends potentiostat

* Core with the readout feedback opened
* FB is the far end of Rf and Cf. Only the readout loop-gain bench uses this
* level with FB apart from OUT.
.subckt potentiostat_core VDD VSS VSET VREF RE CE OUT FB
+ TRIM_P0 TRIM_P1 TRIM_P2 TRIM_P3 TRIM_P4
+ TRIM_N0 TRIM_N1 TRIM_N2 TRIM_N3 TRIM_N4

* Blocks
xbias    VDD VSS ib_control ib_readout vcasp vcasn bias_generator
xcontrol VDD VSS VSET RE gp gn ib_control control_amp
xpmos    VDD VSS gp vcasp CE sum TRIM_P0 TRIM_P1 TRIM_P2 TRIM_P3 TRIM_P4 pmos_mirror
xnmos    VDD VSS gn vcasn CE sum TRIM_N0 TRIM_N1 TRIM_N2 TRIM_N3 TRIM_N4 nmos_mirror
xreadout VDD VSS VREF sum OUT FB ib_readout readout_amp

* Estimated wire loads between blocks
* The mirrors' own wiring is in their extraction. CE and SUM run between the
* two 280 um mirrors and on to the pad and the readout amplifier.
xwire_gp    gp         VDD cparasitic c=50f
xwire_gn    gn         VSS cparasitic c=50f
xwire_ce    CE         VSS cparasitic c=150f
xwire_sum   sum        VSS cparasitic c=100f
xwire_vcasp vcasp      VDD cparasitic c=50f
xwire_vcasn vcasn      VSS cparasitic c=50f
xwire_re    RE         VSS cparasitic c=50f
xwire_vset  VSET       VSS cparasitic c=50f
xwire_out   OUT        VSS cparasitic c=100f
xwire_ibc   ib_control VSS cparasitic c=50f
xwire_ibr   ib_readout VSS cparasitic c=50f
.ends potentiostat_core
