* Bias generator
.subckt bias_generator VDD VSS IB_CTRL IB_READ VCASP VCASN

* Core NMOS, 1:8 near weak inversion
xn_diode      nmos_gate    nmos_gate    VSS          VSS sg13_hv_nmos w=10u l=2u m=4
xn_diode_cas  nmos_cascode nmos_cascode nmos_gate    VSS sg13_hv_nmos w=10u l=4u m=4
xn_wide       wide_drain   nmos_gate    degeneration VSS sg13_hv_nmos w=10u l=2u m=32
xn_wide_cas   pmos_cascode nmos_cascode wide_drain   VSS sg13_hv_nmos w=10u l=4u m=4
xr_core       degeneration VSS VSS rppd w=1u l=223u  $ 58 kohm, sets 2 uA a branch
* The resistor from wide_drain (one VGS above VSS) adds a VGS/R share to the
* PTAT current. The share falls as the PTAT part rises with temperature, which
* keeps the currents and the cascode margins flat over corners.
xr_ctat       wide_drain   VSS VSS rppd w=0.5u l=1593u  $ 830 kohm

* Core PMOS mirror
xp_diode      pmos_gate    pmos_gate    VDD          VDD sg13_hv_pmos w=8u l=2u
xp_diode_cas  pmos_cascode pmos_cascode pmos_gate    pmos_gate sg13_hv_pmos w=8u l=2u
xp_copy       copy_drain   pmos_gate    VDD          VDD sg13_hv_pmos w=8u l=2u
xp_copy_cas   nmos_cascode pmos_cascode copy_drain   copy_drain sg13_hv_pmos w=8u l=2u

* Start-up pull-up
* A long, weak chain that the sense device overrides once the core runs. Its
* gate follows out_cascode, so it draws about 60 nA then (120 nA at fast_hot).
xs_pull1  VDD     out_cascode pull1     VDD sg13_hv_pmos w=0.3u l=10u
xs_pull2  pull1   out_cascode pull2     VDD sg13_hv_pmos w=0.3u l=10u
xs_pull3  pull2   out_cascode pull3     VDD sg13_hv_pmos w=0.3u l=10u
xs_pull4  pull3   out_cascode pull4     VDD sg13_hv_pmos w=0.3u l=10u
xs_pull5  pull4   out_cascode pull5     VDD sg13_hv_pmos w=0.3u l=10u
xs_pull6  pull5   out_cascode pull6     VDD sg13_hv_pmos w=0.3u l=10u
xs_pull7  pull6   out_cascode pull7     VDD sg13_hv_pmos w=0.3u l=10u
xs_pull8  pull7   out_cascode pull8     VDD sg13_hv_pmos w=0.3u l=10u
xs_pull9  pull8   out_cascode pull9     VDD sg13_hv_pmos w=0.3u l=10u
xs_pull10 pull9   out_cascode kick_gate VDD sg13_hv_pmos w=0.3u l=10u

* Start-up sense and kick
xs_sense  kick_gate    nmos_gate VSS          VSS sg13_hv_nmos w=10u l=2u m=4
xs_kick   pmos_cascode kick_gate nmos_cascode VSS sg13_hv_nmos w=1u l=1u

* Output mirror reference
xp_ref     ref_drain   pmos_gate    VDD       VDD sg13_hv_pmos w=8u l=2u
xp_ref_cas out_cascode pmos_cascode ref_drain ref_drain sg13_hv_pmos w=8u l=2u
xo_ref_cas out_cascode out_cascode  out_gate  VSS sg13_hv_nmos w=4u l=1u m=2
xo_ref     out_gate    out_gate     VSS       VSS sg13_hv_nmos w=4u l=4u m=2

* Output sinks, 5 uA each
xo_ctrl     ctrl_drain out_gate    VSS        VSS sg13_hv_nmos w=4u l=4u m=5
xo_ctrl_cas IB_CTRL    out_cascode ctrl_drain VSS sg13_hv_nmos w=4u l=1u m=5
xo_read     read_drain out_gate    VSS        VSS sg13_hv_nmos w=4u l=4u m=5
xo_read_cas IB_READ    out_cascode read_drain VSS sg13_hv_nmos w=4u l=1u m=5

* VCASP replica, four cascode units at 1 uA
xo_vcasp     vcasp_sink  out_gate    VSS          VSS sg13_hv_nmos w=4u l=4u
xo_vcasp_cas VCASP       out_cascode vcasp_sink   VSS sg13_hv_nmos w=4u l=1u
xp_vcasp     VCASP       VCASP       vcasp_source VDD sg13_hv_pmos w=1.5u l=1u m=4
xr_vcasp     VDD vcasp_source VSS rppd w=0.5u l=480u  $ 0.25 V at 1 uA

* VCASN replica, four cascode units at 1 uA
xp_vcasn     vcasn_drain  pmos_gate    VDD          VDD sg13_hv_pmos w=4u l=2u  $ half a core copy
xp_vcasn_cas VCASN        pmos_cascode vcasn_drain  vcasn_drain sg13_hv_pmos w=4u l=2u
xn_vcasn     VCASN        VCASN        vcasn_source VSS sg13_hv_nmos w=1.5u l=1u m=4
xr_vcasn     vcasn_source VSS VSS rppd w=0.5u l=455u  $ 0.24 V at 1 uA, centres the margin over corners
.ends
