* ---------------------------------------------------------------------------
* swecal_analog.spice  Analog top level of the stage
* ---------------------------------------------------------------------------

.subckt swecal_analog avdd avss dvdd inp inn outp outn vcm phi1 phi1e phi2
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 round cal cal_reset strobe bias_pd
+ decision bias_ok

* ---------------------------------------------------------------------------
* Logic buffers and level shifters up
* ---------------------------------------------------------------------------

xbuf_t7   trim7_d     trim7     dvdd avss sg13g2_buf_2
xbuf_t6   trim6_d     trim6     dvdd avss sg13g2_buf_2
xbuf_t5   trim5_d     trim5     dvdd avss sg13g2_buf_2
xbuf_t4   trim4_d     trim4     dvdd avss sg13g2_buf_2
xbuf_t3   trim3_d     trim3     dvdd avss sg13g2_buf_2
xbuf_t2   trim2_d     trim2     dvdd avss sg13g2_buf_2
xbuf_t1   trim1_d     trim1     dvdd avss sg13g2_buf_2
xbuf_t0   trim0_d     trim0     dvdd avss sg13g2_buf_2
xbuf_rnd  round_d     round     dvdd avss sg13g2_buf_2
xbuf_cal  cal_d       cal       dvdd avss sg13g2_buf_2
xbuf_crst cal_reset_d cal_reset dvdd avss sg13g2_buf_2
xbuf_stb  strobe_d    strobe    dvdd avss sg13g2_buf_2
xbuf_pd   bias_pd_d   bias_pd   dvdd avss sg13g2_buf_2

xup_t7    trim7_d     b7        bb7          dvdd avdd avss level_up
xup_t6    trim6_d     b6        bb6          dvdd avdd avss level_up
xup_t5    trim5_d     b5        bb5          dvdd avdd avss level_up
xup_t4    trim4_d     b4        bb4          dvdd avdd avss level_up
xup_t3    trim3_d     b3        bb3          dvdd avdd avss level_up
xup_t2    trim2_d     b2        bb2          dvdd avdd avss level_up
xup_t1    trim1_d     b1        bb1          dvdd avdd avss level_up
xup_t0    trim0_d     b0        bb0          dvdd avdd avss level_up
xup_rnd   round_d     round_hv  roundb_hv    dvdd avdd avss level_up
xup_cal   cal_d       cal_hv    calb_hv      dvdd avdd avss level_up
xup_crst  cal_reset_d crst_hv   crstb_hv     dvdd avdd avss level_up
xup_stb   strobe_d    strobe_hv strobeb_hv   dvdd avdd avss level_up
xup_pd    bias_pd_d   pd_hv     pdb_hv       dvdd avdd avss level_up

* ---------------------------------------------------------------------------
* Level shifters down
* ---------------------------------------------------------------------------

xdown_dec decision_hv decision dvdd avss level_down
xdown_ok  bias_ok_hv  bias_ok  dvdd avss level_down

* ---------------------------------------------------------------------------
* Bias, amplifier, common-mode loop
* ---------------------------------------------------------------------------

xbias  pd_hv vbn_tail vbn_cas vbp_cas vbp_ref vcmi vbn_rep bias_ok_hv avdd avss bias_gen

xota   sump sumn outp outn xp xn vbn_cas vbp_cas vbp_load vbn_tail avdd avss ota_core

xcmfb  outp outn vcm vbp_ref vbp_load cmfb1 cmfb1b cmfb2 cmfb2b avdd avss cmfb

* ---------------------------------------------------------------------------
* Trim
* ---------------------------------------------------------------------------

xtrim  vcm vbn_rep b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0
+      round_hv roundb_hv xp xn avdd avss trim_dac

xlatch outp outn strobe_hv decision_hv avdd avss latch

* ---------------------------------------------------------------------------
* Switched-capacitor network and its phases
* ---------------------------------------------------------------------------

xphase phi1 phi1e phi2 cal_hv crst_hv
+      top sample sampleb ref refb flip flipb park parkb reset resetb
+      cmfb1 cmfb1b cmfb2 cmfb2b avdd avss phase_gen

xsc    inp inn vcm vcmi sump sumn outp outn
+      top sample sampleb ref refb flip flipb park parkb reset resetb avdd avss sc_network

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* Wires between blocks at 0.1 fF/um of Metal2 over substrate, with lengths
* taken from a floorplan of the blocks side by side
cw_sump      sump      avss 4f
cw_sumn      sumn      avss 4f
cw_outp      outp      avss 12f
cw_outn      outn      avss 12f
cw_xp        xp        avss 6f
cw_xn        xn        avss 6f
cw_vbp_load  vbp_load  avss 6f
cw_vbn_tail  vbn_tail  avss 8f
cw_vbn_cas   vbn_cas   avss 8f
cw_vbp_cas   vbp_cas   avss 8f
cw_vbp_ref   vbp_ref   avss 6f
cw_vcmi      vcmi      avss 10f
cw_vbn_rep   vbn_rep   avss 6f
cw_vcm       vcm       avss 20f
cw_dec       decision_hv avss 4f
cw_ok        bias_ok_hv  avss 4f
cw_pd        pd_hv     avss 8f
cw_cal       cal_hv    avss 8f
cw_crst      crst_hv   avss 8f
cw_stb       strobe_hv avss 6f
cw_rnd       round_hv  avss 4f
cw_rndb      roundb_hv avss 4f
cw_b7        b7        avss 4f
cw_bb7       bb7       avss 4f
cw_b6        b6        avss 4f
cw_bb6       bb6       avss 4f
cw_b5        b5        avss 4f
cw_bb5       bb5       avss 4f
cw_b4        b4        avss 4f
cw_bb4       bb4       avss 4f
cw_b3        b3        avss 4f
cw_bb3       bb3       avss 4f
cw_b2        b2        avss 4f
cw_bb2       bb2       avss 4f
cw_b1        b1        avss 4f
cw_bb1       bb1       avss 4f
cw_b0        b0        avss 4f
cw_bb0       bb0       avss 4f
cw_top       top       avss 10f
cw_sample    sample    avss 10f
cw_sampleb   sampleb   avss 10f
cw_ref       ref       avss 10f
cw_refb      refb      avss 10f
cw_flip      flip      avss 10f
cw_flipb     flipb     avss 10f
cw_park      park      avss 10f
cw_parkb     parkb     avss 10f
cw_reset     reset     avss 10f
cw_resetb    resetb    avss 10f
cw_cmfb1     cmfb1     avss 8f
cw_cmfb1b    cmfb1b    avss 8f
cw_cmfb2     cmfb2     avss 8f
cw_cmfb2b    cmfb2b    avss 8f

.ends swecal_analog
