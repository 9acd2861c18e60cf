* ---------------------------------------------------------------------------
* cmfb_loop.inc  CM loop gain bench, shared by two configurations
* ---------------------------------------------------------------------------

.param vcm_level = 1.65
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------

vsupply avdd 0 {vdd}
vss     avss 0 0
vcm_src vcm_s 0 {vcm_level}
vbiaspd bias_pd 0 0

* ---------------------------------------------------------------------------
* Amplify load: Cf to the summing node, Cs to vcm
* ---------------------------------------------------------------------------

rvcm_a   vcm_s vcm_a 50
xbias_a  bias_pd vbn_tail_a vbn_cas_a vbp_cas_a vbp_ref_a vcmi_a vbn_rep_a ok_a avdd avss bias_gen
xota_a   sump_a sumn_a outp_a outn_a xp_a xn_a vbn_cas_a vbp_cas_a gate_a vbn_tail_a avdd avss ota_core
xnet_a   vcm_a vcm_a vcm_a vcmi_a sump_a sumn_a outp_a outn_a
+        avss avss avdd avdd avss avdd avss avss avdd avss avdd avdd avss sc_network
xcmfb_a  outp_a outn_a vcm_a vbp_ref_a fb_a avss avdd avdd avss avdd avss cmfb

* Loop break between the CMFB output and the load gates, voltage and current
* injection (Middlebrook).
vbrk_a   gate_a fb_a dc 0 ac 1
iinj_a   0 gate_a dc 0 ac 0

* DC paths only. The summing nodes float in phi2 and vbp_load is a capacitive
* node, so the bench holds them through 1 Gohm: a differential feedback path
* across each Cf, and a servo that sets vbp_load to the SC steady state.
rfbp_a   outp_a sumn_a 1g
rfbn_a   outn_a sump_a 1g
rdcp_a   sump_a vcmi_a 1meg
rdcn_a   sumn_a vcmi_a 1meg
bservo_a servo_a 0 v = v(vbp_ref_a) + (v(outp_a) + v(outn_a))/2 - v(vcm_a)
rservo_a servo_a fb_a 1g

* next stage and wires between blocks
xloadp_a outp_a avss cap_cmim w=11.5u l=11.5u
xloadn_a outn_a avss cap_cmim w=11.5u l=11.5u
cwop_a   outp_a 0 50f
cwon_a   outn_a 0 50f
cwsp_a   sump_a 0 4f
cwsn_a   sumn_a 0 4f

* ---------------------------------------------------------------------------
* phi1 load: outputs reset, Cf off the outputs (calibration is the same)
* ---------------------------------------------------------------------------

rvcm_s   vcm_s vcm_s1 50
rinp_s   vcm_s inp_s 1k
rinn_s   vcm_s inn_s 1k
xbias_s  bias_pd vbn_tail_s vbn_cas_s vbp_cas_s vbp_ref_s vcmi_s vbn_rep_s ok_s avdd avss bias_gen
xota_s   sump_s sumn_s outp_s outn_s xp_s xn_s vbn_cas_s vbp_cas_s gate_s vbn_tail_s avdd avss ota_core
xnet_s   inp_s inn_s vcm_s1 vcmi_s sump_s sumn_s outp_s outn_s
+        avdd avdd avss avss avdd avss avdd avss avdd avdd avss avdd avss sc_network
xcmfb_s  outp_s outn_s vcm_s1 vbp_ref_s fb_s avss avdd avdd avss avdd avss cmfb

vbrk_s   gate_s fb_s dc 0 ac 1
iinj_s   0 gate_s dc 0 ac 0
bservo_s servo_s 0 v = v(vbp_ref_s) + (v(outp_s) + v(outn_s))/2 - v(vcm_s1)
rservo_s servo_s fb_s 1g

xloadp_s outp_s avss cap_cmim w=11.5u l=11.5u
xloadn_s outn_s avss cap_cmim w=11.5u l=11.5u
cwop_s   outp_s 0 50f
cwon_s   outn_s 0 50f
cwsp_s   sump_s 0 4f
cwsn_s   sumn_s 0 4f

.control
save gate_a gate_s outp_a outn_a outp_s outn_s vcm_a vcm_s1 vbrk_a#branch vbrk_s#branch

* operating point of both copies
op
let ocm_a = 1000*((v(outp_a) + v(outn_a))/2 - v(vcm_a))
let ocm_s = 1000*((v(outp_s) + v(outn_s))/2 - v(vcm_s1))
echo "cm_offset_amplify_mv = $&ocm_a"
echo "cm_offset_sample_mv = $&ocm_s"

* voltage injection, then current injection
ac dec 40 1 10g
alter @vbrk_a[acmag]=0
alter @vbrk_s[acmag]=0
alter @iinj_a[acmag]=1
alter @iinj_s[acmag]=1
ac dec 40 1 10g

* T = 1/(v1 + v2 i1/v1) - 1, v1 and i1 from the voltage run, v2 from the
* current run, all at the load-gate side of the break
let t_a = 1/(ac1.v(gate_a) + v(gate_a)*(-ac1.i(vbrk_a))/ac1.v(gate_a)) - 1
let t_s = 1/(ac1.v(gate_s) + v(gate_s)*(-ac1.i(vbrk_s))/ac1.v(gate_s)) - 1
let loop_re = real(t_a)
let loop_im = imag(t_a)
set wr_singlescale
set wr_vecnames
wrdata cmfb_amplify.dat loop_re loop_im
let loop_re = real(t_s)
let loop_im = imag(t_s)
wrdata cmfb_sample.dat loop_re loop_im

let dc_a = vdb(t_a)[0]
let dc_s = vdb(t_s)[0]
echo "cm_gain_amplify_db = $&dc_a"
echo "cm_gain_sample_db = $&dc_s"
.endc
