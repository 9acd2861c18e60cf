* ---------------------------------------------------------------------------
* phase_gen.spice  Calibration gating and drivers of the switch phases
* ---------------------------------------------------------------------------

.subckt phase_gen phi1 phi1e phi2 cal cal_reset
+ top sample sampleb ref refb flip flipb park parkb reset resetb
+ cmfb1 cmfb1b cmfb2 cmfb2b avdd avss

* Every drive goes through four stages: gate, inverter, then a split into an
* inverter and an always-on transmission gate of about the same delay, then
* the drivers. True and complement therefore switch together, and the 1 ns
* lead of phi1e and the 2.5 ns gaps reach the switch gates intact. The phase
* input of each series stack sits next to the output.

* ---------------------------------------------------------------------------
* Calibration complement
* ---------------------------------------------------------------------------

xcalb_n  calb  cal  avss  avss  sg13_hv_nmos w=1u l=0.45u          ; static level
xcalb_p  calb  cal  avdd  avdd  sg13_hv_pmos w=2.5u l=0.4u

* ---------------------------------------------------------------------------
* top = phi1e or cal (NMOS switches only, no complement)
* ---------------------------------------------------------------------------

xtop1_pc  top_s    cal    avdd   avdd  sg13_hv_pmos w=5u l=0.4u      ; series pair, twice the unit PMOS
xtop1_pp  top_n1   phi1e  top_s  avdd  sg13_hv_pmos w=5u l=0.4u
xtop1_nc  top_n1   cal    avss   avss  sg13_hv_nmos w=1u l=0.45u
xtop1_np  top_n1   phi1e  avss   avss  sg13_hv_nmos w=1u l=0.45u
xtop2_n   top_n2   top_n1 avss   avss  sg13_hv_nmos w=1u l=0.45u
xtop2_p   top_n2   top_n1 avdd   avdd  sg13_hv_pmos w=2.5u l=0.4u
xtop3_n   top_n3   top_n2 avss   avss  sg13_hv_nmos w=1u l=0.45u
xtop3_p   top_n3   top_n2 avdd   avdd  sg13_hv_pmos w=2.5u l=0.4u
xtop4_n   top      top_n3 avss   avss  sg13_hv_nmos w=1u l=0.45u     ; 3 um of switch gate plus wire
xtop4_p   top      top_n3 avdd   avdd  sg13_hv_pmos w=2.5u l=0.4u

* ---------------------------------------------------------------------------
* sample = phi1 and not cal
* ---------------------------------------------------------------------------

xsmp1_nc  smp_s    calb    avss    avss  sg13_hv_nmos w=2u l=0.45u   ; series pair, twice the unit NMOS
xsmp1_np  smp_n1   phi1    smp_s   avss  sg13_hv_nmos w=2u l=0.45u
xsmp1_pc  smp_n1   calb    avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xsmp1_pp  smp_n1   phi1    avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xsmp2_n   smp_n2   smp_n1  avss    avss  sg13_hv_nmos w=2u l=0.45u
xsmp2_p   smp_n2   smp_n1  avdd    avdd  sg13_hv_pmos w=5u l=0.4u
xsmp3_n   smp_n3   smp_n2  avss    avss  sg13_hv_nmos w=1u l=0.45u
xsmp3_p   smp_n3   smp_n2  avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xsmp3_tn  smp_n2   avdd    smp_m   avss  sg13_hv_nmos w=2u l=0.45u   ; delay match for the complement
xsmp3_tp  smp_n2   avss    smp_m   avdd  sg13_hv_pmos w=5u l=0.4u
xsmp4_n   sample   smp_n3  avss    avss  sg13_hv_nmos w=2u l=0.45u   ; four 8 um NMOS gates, near 100 fF
xsmp4_p   sample   smp_n3  avdd    avdd  sg13_hv_pmos w=5u l=0.4u
xsmp4_bn  sampleb  smp_m   avss    avss  sg13_hv_nmos w=4u l=0.45u   ; four 20 um PMOS gates, near 200 fF
xsmp4_bp  sampleb  smp_m   avdd    avdd  sg13_hv_pmos w=10u l=0.4u ng=2

* ---------------------------------------------------------------------------
* ref = phi2 or cal
* ---------------------------------------------------------------------------

xref1_pc  ref_s    cal     avdd    avdd  sg13_hv_pmos w=5u l=0.4u
xref1_pp  ref_n1   phi2    ref_s   avdd  sg13_hv_pmos w=5u l=0.4u
xref1_nc  ref_n1   cal     avss    avss  sg13_hv_nmos w=1u l=0.45u
xref1_np  ref_n1   phi2    avss    avss  sg13_hv_nmos w=1u l=0.45u
xref2_n   ref_n2   ref_n1  avss    avss  sg13_hv_nmos w=2u l=0.45u
xref2_p   ref_n2   ref_n1  avdd    avdd  sg13_hv_pmos w=5u l=0.4u
xref3_n   ref_n3   ref_n2  avss    avss  sg13_hv_nmos w=1u l=0.45u
xref3_p   ref_n3   ref_n2  avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xref3_tn  ref_n2   avdd    ref_m   avss  sg13_hv_nmos w=2u l=0.45u
xref3_tp  ref_n2   avss    ref_m   avdd  sg13_hv_pmos w=5u l=0.4u
xref4_n   ref      ref_n3  avss    avss  sg13_hv_nmos w=2u l=0.45u   ; two 16 um NMOS gates
xref4_p   ref      ref_n3  avdd    avdd  sg13_hv_pmos w=5u l=0.4u
xref4_bn  refb     ref_m   avss    avss  sg13_hv_nmos w=4u l=0.45u   ; two 40 um PMOS gates
xref4_bp  refb     ref_m   avdd    avdd  sg13_hv_pmos w=10u l=0.4u ng=2

* ---------------------------------------------------------------------------
* flip = phi2 and not cal
* ---------------------------------------------------------------------------

xflp1_nc  flp_s    calb    avss    avss  sg13_hv_nmos w=2u l=0.45u
xflp1_np  flp_n1   phi2    flp_s   avss  sg13_hv_nmos w=2u l=0.45u
xflp1_pc  flp_n1   calb    avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xflp1_pp  flp_n1   phi2    avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xflp2_n   flp_n2   flp_n1  avss    avss  sg13_hv_nmos w=2u l=0.45u
xflp2_p   flp_n2   flp_n1  avdd    avdd  sg13_hv_pmos w=5u l=0.4u
xflp3_n   flp_n3   flp_n2  avss    avss  sg13_hv_nmos w=1u l=0.45u
xflp3_p   flp_n3   flp_n2  avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xflp3_tn  flp_n2   avdd    flp_m   avss  sg13_hv_nmos w=2u l=0.45u
xflp3_tp  flp_n2   avss    flp_m   avdd  sg13_hv_pmos w=5u l=0.4u
xflp4_n   flip     flp_n3  avss    avss  sg13_hv_nmos w=2u l=0.45u   ; two 16 um NMOS gates
xflp4_p   flip     flp_n3  avdd    avdd  sg13_hv_pmos w=5u l=0.4u
xflp4_bn  flipb    flp_m   avss    avss  sg13_hv_nmos w=4u l=0.45u   ; two 40 um PMOS gates
xflp4_bp  flipb    flp_m   avdd    avdd  sg13_hv_pmos w=10u l=0.4u ng=2

* ---------------------------------------------------------------------------
* reset = (phi1 and not cal) or (cal and cal_reset)
* ---------------------------------------------------------------------------

xrst1_na  rst_a    calb       avss    avss  sg13_hv_nmos w=2u l=0.45u
xrst1_np  rst_n1   phi1       rst_a   avss  sg13_hv_nmos w=2u l=0.45u
xrst1_nb  rst_b    cal        avss    avss  sg13_hv_nmos w=2u l=0.45u
xrst1_nr  rst_n1   cal_reset  rst_b   avss  sg13_hv_nmos w=2u l=0.45u
xrst1_pc  rst_t    cal        avdd    avdd  sg13_hv_pmos w=5u l=0.4u
xrst1_pr  rst_t    cal_reset  avdd    avdd  sg13_hv_pmos w=5u l=0.4u
xrst1_pb  rst_n1   calb       rst_t   avdd  sg13_hv_pmos w=5u l=0.4u
xrst1_pp  rst_n1   phi1       rst_t   avdd  sg13_hv_pmos w=5u l=0.4u
xrst2_n   rst_n2   rst_n1     avss    avss  sg13_hv_nmos w=1u l=0.45u
xrst2_p   rst_n2   rst_n1     avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xrst3_n   rst_n3   rst_n2     avss    avss  sg13_hv_nmos w=1u l=0.45u
xrst3_p   rst_n3   rst_n2     avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xrst3_tn  rst_n2   avdd       rst_m   avss  sg13_hv_nmos w=1u l=0.45u
xrst3_tp  rst_n2   avss       rst_m   avdd  sg13_hv_pmos w=2.5u l=0.4u
xrst4_n   reset    rst_n3     avss    avss  sg13_hv_nmos w=1u l=0.45u   ; one 4 um NMOS gate
xrst4_p   reset    rst_n3     avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xrst4_bn  resetb   rst_m      avss    avss  sg13_hv_nmos w=1u l=0.45u   ; one 10 um PMOS gate
xrst4_bp  resetb   rst_m      avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u

* ---------------------------------------------------------------------------
* park = cal
* ---------------------------------------------------------------------------

xprk1_n   prk_n1   cal     avss    avss  sg13_hv_nmos w=1u l=0.45u
xprk1_p   prk_n1   cal     avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xprk2_n   prk_n2   prk_n1  avss    avss  sg13_hv_nmos w=1u l=0.45u
xprk2_p   prk_n2   prk_n1  avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xprk3_n   prk_n3   prk_n2  avss    avss  sg13_hv_nmos w=1u l=0.45u
xprk3_p   prk_n3   prk_n2  avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xprk3_tn  prk_n2   avdd    prk_m   avss  sg13_hv_nmos w=1u l=0.45u
xprk3_tp  prk_n2   avss    prk_m   avdd  sg13_hv_pmos w=2.5u l=0.4u
xprk4_n   park     prk_n3  avss    avss  sg13_hv_nmos w=1u l=0.45u
xprk4_p   park     prk_n3  avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xprk4_bn  parkb    prk_m   avss    avss  sg13_hv_nmos w=1u l=0.45u
xprk4_bp  parkb    prk_m   avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u

* ---------------------------------------------------------------------------
* CMFB phases, never gated
* ---------------------------------------------------------------------------

xcm11_n   cm1_n1   phi1    avss    avss  sg13_hv_nmos w=1u l=0.45u
xcm11_p   cm1_n1   phi1    avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xcm12_n   cm1_n2   cm1_n1  avss    avss  sg13_hv_nmos w=1u l=0.45u
xcm12_p   cm1_n2   cm1_n1  avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xcm13_n   cm1_n3   cm1_n2  avss    avss  sg13_hv_nmos w=1u l=0.45u
xcm13_p   cm1_n3   cm1_n2  avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xcm13_tn  cm1_n2   avdd    cm1_m   avss  sg13_hv_nmos w=1u l=0.45u
xcm13_tp  cm1_n2   avss    cm1_m   avdd  sg13_hv_pmos w=2.5u l=0.4u
xcm14_n   cmfb1    cm1_n3  avss    avss  sg13_hv_nmos w=1u l=0.45u   ; four small CMFB switches
xcm14_p   cmfb1    cm1_n3  avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xcm14_bn  cmfb1b   cm1_m   avss    avss  sg13_hv_nmos w=1u l=0.45u
xcm14_bp  cmfb1b   cm1_m   avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u

xcm21_n   cm2_n1   phi2    avss    avss  sg13_hv_nmos w=1u l=0.45u
xcm21_p   cm2_n1   phi2    avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xcm22_n   cm2_n2   cm2_n1  avss    avss  sg13_hv_nmos w=1u l=0.45u
xcm22_p   cm2_n2   cm2_n1  avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xcm23_n   cm2_n3   cm2_n2  avss    avss  sg13_hv_nmos w=1u l=0.45u
xcm23_p   cm2_n3   cm2_n2  avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xcm23_tn  cm2_n2   avdd    cm2_m   avss  sg13_hv_nmos w=1u l=0.45u
xcm23_tp  cm2_n2   avss    cm2_m   avdd  sg13_hv_pmos w=2.5u l=0.4u
xcm24_n   cmfb2    cm2_n3  avss    avss  sg13_hv_nmos w=1u l=0.45u
xcm24_p   cmfb2    cm2_n3  avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u
xcm24_bn  cmfb2b   cm2_m   avss    avss  sg13_hv_nmos w=1u l=0.45u
xcm24_bp  cmfb2b   cm2_m   avdd    avdd  sg13_hv_pmos w=2.5u l=0.4u

.ends phase_gen
