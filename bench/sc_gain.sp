sc_gain: settled closed-loop gain of the sampling network with the OTA
* ---------------------------------------------------------------------------
* sc_gain.sp  Closed-loop gain of sc_network, two input polarities
* ---------------------------------------------------------------------------

.include $ROOT/circuit/ota_core.spice
.include $ROOT/circuit/bias_gen.spice
.include $ROOT/circuit/cmfb.spice
.include $ROOT/circuit/phase_gen.spice

.param vcm_level = 1.65
.param vin_diff  = 0.25
* Not the KLU solver: with it the operating point at slow_cold failed its
* gmin and source stepping and fell back to a transient (design notes,
* section 10.16).
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply ramp and references
* ---------------------------------------------------------------------------

* All sources ramp with AVDD, so vbp_load starts uncharged.
vsupply avdd_src 0 pwl(0 0 0.2u {vdd})
rsupply avdd_src avdd 1
vss     avss 0 0
vcm_src vcm_s 0 pwl(0 0 0.2u {vcm_level})
rvcm    vcm_s vcm 50
vbiaspd bias_pd 0 0

* normal operation, calibration off
vcal    cal 0 0
vcalrst cal_reset 0 0

* ---------------------------------------------------------------------------
* Phases at AVDD level, 1 ns edges, 50 ohm drivers
* ---------------------------------------------------------------------------

vphi2   phi2_s  0 pulse(0 {vdd} 199.5n 1n 1n 99n 200n)
vphi1   phi1_s  0 pulse(0 {vdd} 302n 1n 1n 94n 200n)
vphi1e  phi1e_s 0 pulse(0 {vdd} 302n 1n 1n 93n 200n)
rphi2   phi2_s  phi2  50
rphi1   phi1_s  phi1  50
rphi1e  phi1e_s phi1e 50

* ---------------------------------------------------------------------------
* Input, vin_diff around vcm through 1 kohm
* ---------------------------------------------------------------------------

vinp  inp_s 0 pwl(0 0 0.2u {vcm_level+vin_diff/2})
vinn  inn_s 0 pwl(0 0 0.2u {vcm_level-vin_diff/2})
rinp  inp_s inp 1k
rinn  inn_s inn 1k

* ---------------------------------------------------------------------------
* Network, amplifier, bias and CMFB
* ---------------------------------------------------------------------------

xbias  bias_pd vbn_tail vbn_cas vbp_cas vbp_ref vcmi vbn_rep bias_ok_hv avdd avss bias_gen
xota   sump sumn outp outn xp xn vbn_cas vbp_cas vbp_load vbn_tail avdd avss ota_core
xnet   inp inn vcm vcmi sump sumn outp outn
+      top sample sampleb ref refb flip flipb park parkb reset resetb avdd avss sc_network
xphase phi1 phi1e phi2 cal cal_reset
+      top sample sampleb ref refb flip flipb park parkb reset resetb
+      cmfb1 cmfb1b cmfb2 cmfb2b avdd avss phase_gen
xcmfb  outp outn vcm vbp_ref vbp_load cmfb1 cmfb1b cmfb2 cmfb2b avdd avss cmfb

* next stage, 200 fF a side
xloadp  outp avss cap_cmim w=11.5u l=11.5u
xloadn  outn avss cap_cmim w=11.5u l=11.5u

* wire estimates of the top level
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
cw_vcm       vcm       avss 20f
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

.control
save outp outn inp inn vcm

* The measured amplify phase is the last of the record, read 2 ns before
* phi2 falls. Its input is read just before phi1e falls in the period before,
* since top opens about 1 ns later and holds the sample. Ten periods let the
* CMFB bring the output common mode within a few mV of its final value.
let t_sample = 2.196e-6
let t_read   = 2.298e-6
let t_stop   = 2.3e-6

* positive input
tran 0.1n $&t_stop 0 2n
let vout = v(outp) - v(outn)
let vin  = v(inp) - v(inn)
let vocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran out_pos find vout at=$&t_read > /dev/null
meas tran in_pos  find vin  at=$&t_sample > /dev/null
meas tran cm_pos  find vocm at=$&t_read > /dev/null
set positive = $curplot

* negative input
alterparam vin_diff = -0.25
reset
tran 0.1n $&t_stop 0 2n
let vout = v(outp) - v(outn)
let vin  = v(inp) - v(inn)
let vocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran out_neg find vout at=$&t_read > /dev/null
meas tran in_neg  find vin  at=$&t_sample > /dev/null
meas tran cm_neg  find vocm at=$&t_read > /dev/null

let out_pos   = {$positive}.out_pos
let in_pos    = {$positive}.in_pos
let cm_pos    = {$positive}.cm_pos
let gain      = (out_pos - out_neg)/(in_pos - in_neg)
let offset_uv = 1e6*(out_pos + out_neg)/2
let cm_pos_mv = 1000*cm_pos
let cm_neg_mv = 1000*cm_neg

echo "gain = $&gain"
echo "out_pos_v = $&out_pos"
echo "out_neg_v = $&out_neg"
echo "out_offset_uv = $&offset_uv"
echo "cm_error_pos_mv = $&cm_pos_mv"
echo "cm_error_neg_mv = $&cm_neg_mv"
.endc
.end
