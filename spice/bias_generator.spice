* Bias generator
.subckt bias_generator VDD VSS IB_CTRL IB_READ VCASP VCASN

* Core NMOS pair, 1:8 in weak inversion
xn_diode      ngate   ngate   VSS     VSS     sg13_hv_nmos w=10u l=1u m=4
xn_diode_cas  ncasc   ncasc   ngate   VSS     sg13_hv_nmos w=20u l=2u
xn_wide       nwide   ngate   nres    VSS     sg13_hv_nmos w=10u l=1u m=32
xn_wide_cas   pcasc   ncasc   nwide   VSS     sg13_hv_nmos w=20u l=2u
xr_core       nres    VSS     VSS     rppd w=0.5u l=110u $ 56 kohm, 1 uA a branch

* Core PMOS mirror
* Tie each PMOS cascode bulk to its own source. With the body effect the two
* stacked diodes leave too little headroom at ss, 0 C and 3.0 V.
xp_diode      pgate   pgate   VDD     VDD     sg13_hv_pmos w=4u l=8u
xp_diode_cas  pcasc   pcasc   pgate   pgate   sg13_hv_pmos w=16u l=1u
xp_copy       pcopy   pgate   VDD     VDD     sg13_hv_pmos w=4u l=8u
xp_copy_cas   ncasc   pcasc   pcopy   pcopy   sg13_hv_pmos w=16u l=1u

* Start-up, weak chain
* The chain conducts a few nA at most. It lifts start past the inverter
* threshold whenever the core is off, so the latch has no stable off state.
xs_weak1      weak1   weak1   VDD     VDD     sg13_hv_pmos w=0.3u l=10u
xs_weak2      weak2   weak2   weak1   VDD     sg13_hv_pmos w=0.3u l=10u
xs_weak3      start   ncasc   weak2   VDD     sg13_hv_pmos w=0.3u l=10u

* Start-up, latched pull-up
xs_drop       drop    drop    VDD     VDD     sg13_hv_pmos w=0.3u l=10u
xs_pull       start   run     drop    VDD     sg13_hv_pmos w=0.3u l=10u
xs_inv_p      run     start   VDD     VDD     sg13_hv_pmos w=0.3u l=10u $ low threshold
xs_inv_n      run     start   VSS     VSS     sg13_hv_nmos w=2u l=1u
xc_start      VDD     start   cap_cmim w=6u l=6u $ powers the latch up in its start state

* Start-up, sense and kick
xs_sense      start   ngate   VSS     VSS     sg13_hv_nmos w=10u l=1u m=4 $ copies xn_diode 1:1
xs_kick       pcasc   start   ngate   VSS     sg13_hv_nmos w=0.5u l=2u

* Wire loads
xw_ngate      ngate   VSS     cparasitic c=50f
xw_ncasc      ncasc   VSS     cparasitic c=50f
xw_pgate      pgate   VSS     cparasitic c=20f
xw_pcasc      pcasc   VSS     cparasitic c=20f
xw_nres       nres    VSS     cparasitic c=10f

* Output mirror reference
xp_out        ofeed   pgate   VDD     VDD     sg13_hv_pmos w=4u l=8u
xp_out_cas    ogate   pcasc   ofeed   ofeed   sg13_hv_pmos w=16u l=1u
xo_ref_cas    ogate   ncasc   oref    VSS     sg13_hv_nmos w=20u l=2u
xo_ref        oref    ogate   VSS     VSS     sg13_hv_nmos w=3u l=10u $ strong inversion for matching

* Output sinks, 5 uA each
xo_ctrl       ctrl    ogate   VSS     VSS     sg13_hv_nmos w=3u l=10u m=5
xo_ctrl_cas   IB_CTRL ncasc   ctrl    VSS     sg13_hv_nmos w=20u l=2u m=5
xo_read       read    ogate   VSS     VSS     sg13_hv_nmos w=3u l=10u m=5
xo_read_cas   IB_READ ncasc   read    VSS     sg13_hv_nmos w=20u l=2u m=5

* VCASP replica, 4 cascode units at 1 uA
* The follower adds about VGS/R to the replica resistor current. This cancels
* most of the core's PTAT slope, which alone moves the 0.25 V by +25% at 85 C.
xo_vcasp      psink   ogate   VSS     VSS     sg13_hv_nmos w=3u l=10u
xo_vcasp_cas  VCASP   ncasc   psink   VSS     sg13_hv_nmos w=20u l=2u
xp_replica    VCASP   VCASP   psource VDD     sg13_hv_pmos w=1.5u l=1u m=4
xr_vcasp      VDD     psource VSS     rppd w=0.5u l=240u
xf_vcasp      psource ncasc   pfollow VSS     sg13_hv_nmos w=20u l=2u
xr_pfollow    pfollow VSS     VSS     rppd w=0.5u l=1080u

* VCASN replica, 4 cascode units at 1 uA
xp_vcasn      nfeed   pgate   VDD     VDD     sg13_hv_pmos w=4u l=8u
xp_vcasn_cas  VCASN   pcasc   nfeed   nfeed   sg13_hv_pmos w=16u l=1u
xn_replica    VCASN   VCASN   nsource VSS     sg13_hv_nmos w=1.5u l=1u m=4
xr_vcasn      nsource VSS     VSS     rppd w=0.5u l=225u

* Follower current, mirrored into nsource
xf_vcasn      nmirror ncasc   nfollow VSS     sg13_hv_nmos w=20u l=2u
xr_nfollow    nfollow VSS     VSS     rppd w=0.5u l=1080u
xq_diode      nmirror nmirror VDD     VDD     sg13_hv_pmos w=4u l=8u
xq_copy       nsource nmirror VDD     VDD     sg13_hv_pmos w=4u l=8u
.ends
