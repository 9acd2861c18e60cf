sc_switch: phase gates, switch resistance, stage sign and CMFB start-up
* ---------------------------------------------------------------------------
* sc_switch.sp  Phase gates, switches, stage sign and CMFB start-up
* ---------------------------------------------------------------------------

.param vcm_level = 1.65
.param vin_diff  = 0.4
* Not the KLU solver: with it the operating point at slow_cold failed its
* gmin and source stepping and fell back to a transient (design notes,
* section 10.16).
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply ramp and references
* ---------------------------------------------------------------------------

* Every source ramps up with AVDD, so that vbp_load starts from no charge.
vsupply avdd_src 0 pwl(0 0 1u {vdd})
rsupply avdd_src avdd 1
vss     avss 0 0
vcm_src vcm_s 0 pwl(0 0 1u {vcm_level})
rvcm    vcm_s vcm 50

* ---------------------------------------------------------------------------
* Phases at AVDD level, 1 ns edges, 50 ohm drivers
* ---------------------------------------------------------------------------

vphi2   phi2_s  0 pulse(0 {vdd} 199.5n 1n 1n 99n 200n)
vphi1   phi1_s  0 pulse(0 {vdd} 302n 1n 1n 94n 200n)
vphi1e  phi1e_s 0 pulse(0 {vdd} 302n 1n 1n 93n 200n)
rphi2   phi2_s  phi2  50
rphi1   phi1_s  phi1  50
rphi1e  phi1e_s phi1e 50

* Calibration with its reset until 2 us, integration until 3.15 us (in a phi1),
* then normal sampling. Both come from level shifters.
vcal     cal_s  0 pwl(0 0 1u {vdd} 3.1495u {vdd} 3.1505u 0)
vcalrst  calr_s 0 pwl(0 0 1u {vdd} 2.0095u {vdd} 2.0105u 0)
rcal     cal_s  cal 1k
rcalrst  calr_s cal_reset 1k
vbiaspd  bias_pd 0 0

* ---------------------------------------------------------------------------
* Input, +0.4 V then -0.4 V differential through 1 kohm
* ---------------------------------------------------------------------------

vinp  inp_s 0 pwl(0 0 1u {vcm_level+vin_diff/2} 3.4995u {vcm_level+vin_diff/2} 3.5005u {vcm_level-vin_diff/2})
vinn  inn_s 0 pwl(0 0 1u {vcm_level-vin_diff/2} 3.4995u {vcm_level-vin_diff/2} 3.5005u {vcm_level+vin_diff/2})
rinp  inp_s inp 1k
rinn  inn_s inn 1k

* ---------------------------------------------------------------------------
* Stage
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
xloadp   outp  avss  cap_cmim w=11.5u l=11.5u
xloadn   outn  avss  cap_cmim w=11.5u l=11.5u

* Wires between blocks, as the analog top level has them. The wiring inside
* the sampling network and the CMFB comes from their extraction.
cwop     outp     0  50f
cwon     outn     0  50f
cwsp     sump     0  4f
cwsn     sumn     0  4f
cwtop    top      0  10f
cwsmp    sample   0  10f
cwsmpb   sampleb  0  10f
cwref    ref      0  10f
cwrefb   refb     0  10f
cwflp    flip     0  10f
cwflpb   flipb    0  10f
cwprk    park     0  10f
cwprkb   parkb    0  10f
cwrst    reset    0  10f
cwrstb   resetb   0  10f
cwcm1    cmfb1    0  8f
cwcm1b   cmfb1b   0  8f
cwcm2    cmfb2    0  8f
cwcm2b   cmfb2b   0  8f

* ---------------------------------------------------------------------------
* Static copies for switch resistance, 10 mV across each path
* ---------------------------------------------------------------------------

* Copy a has sample and ref closed, so inp reaches vcm through two switches,
* and its top switches see 10 mV between the summing nodes. Copy b has only
* the output reset closed.
vtdd     avdd_t   0  {vdd}
vtlevel  level_t  0  1.65
vtcmi    vcmi_t   0  1.1
vtprobea level_t inp_ta 0.01
vtsump   sump_t   0  1.105
vtsumn   sumn_t   0  1.095
xneta    inp_ta level_t level_t vcmi_t sump_t sumn_t level_t level_t
+        avdd_t avdd_t 0 avdd_t 0 0 avdd_t 0 avdd_t 0 avdd_t avdd_t 0 sc_network
vtprobeb level_t outn_tb 0.01
xnetb    level_t level_t level_t vcmi_t sumx_t sumx_t level_t outn_tb
+        0 0 avdd_t 0 avdd_t 0 avdd_t 0 avdd_t avdd_t 0 avdd_t 0 sc_network
rtb      sumx_t vcmi_t 1g

.control
set wr_singlescale
save avdd inp inn vcm outp outn vbp_load vbp_ref top sample sampleb ref refb
+    flip flipb park parkb reset resetb cmfb1 cmfb1b cmfb2 cmfb2b
+    vtprobea#branch vtprobeb#branch vtsump#branch

* switch resistance over the signal range
dc vtlevel 1.15 2.15 0.05
let r_sample_ref = 0.01/abs(i(vtprobea))
let r_reset      = 0.01/abs(i(vtprobeb))
let r_top_diff   = 0.01/abs(i(vtsump))
meas dc ron_sample_ref_ohm max r_sample_ref > /dev/null
meas dc ron_reset_ohm      max r_reset > /dev/null
meas dc ron_top_diff_ohm   max r_top_diff > /dev/null
echo "ron_sample_ref_ohm = $&ron_sample_ref_ohm"
echo "ron_reset_ohm = $&ron_reset_ohm"
echo "ron_top_diff_ohm = $&ron_top_diff_ohm"

* transient from power-up, with a 2 ns step limit that gave the same figures
* as 1 ns in 15% less time
tran 0.1n 4.05u 0 2n
meas tran supply find v(avdd) at=3.6u > /dev/null
let half = supply/2
let low  = 0.1*supply
let high = 0.9*supply

* gaps between the phi1 and phi2 switch sets around 3.7 us and 3.8 us
meas tran a_on1   when v(sample)=$&half  rise=1 from=3.65u > /dev/null
meas tran a_on2   when v(sampleb)=$&half fall=1 from=3.65u > /dev/null
meas tran a_on3   when v(reset)=$&half   rise=1 from=3.65u > /dev/null
meas tran a_on4   when v(resetb)=$&half  fall=1 from=3.65u > /dev/null
meas tran a_on5   when v(cmfb1)=$&half   rise=1 from=3.65u > /dev/null
meas tran a_on6   when v(cmfb1b)=$&half  fall=1 from=3.65u > /dev/null
meas tran b_off1  when v(flip)=$&half    fall=1 from=3.65u > /dev/null
meas tran b_off2  when v(flipb)=$&half   rise=1 from=3.65u > /dev/null
meas tran b_off3  when v(ref)=$&half     fall=1 from=3.65u > /dev/null
meas tran b_off4  when v(refb)=$&half    rise=1 from=3.65u > /dev/null
meas tran b_off5  when v(cmfb2)=$&half   fall=1 from=3.65u > /dev/null
meas tran b_off6  when v(cmfb2b)=$&half  rise=1 from=3.65u > /dev/null
meas tran a_off1  when v(sample)=$&half  fall=1 from=3.75u > /dev/null
meas tran a_off2  when v(sampleb)=$&half rise=1 from=3.75u > /dev/null
meas tran a_off3  when v(reset)=$&half   fall=1 from=3.75u > /dev/null
meas tran a_off4  when v(resetb)=$&half  rise=1 from=3.75u > /dev/null
meas tran a_off5  when v(cmfb1)=$&half   fall=1 from=3.75u > /dev/null
meas tran a_off6  when v(cmfb1b)=$&half  rise=1 from=3.75u > /dev/null
meas tran b_on1   when v(flip)=$&half    rise=1 from=3.75u > /dev/null
meas tran b_on2   when v(flipb)=$&half   fall=1 from=3.75u > /dev/null
meas tran b_on3   when v(ref)=$&half     rise=1 from=3.75u > /dev/null
meas tran b_on4   when v(refb)=$&half    fall=1 from=3.75u > /dev/null
meas tran b_on5   when v(cmfb2)=$&half   rise=1 from=3.75u > /dev/null
meas tran b_on6   when v(cmfb2b)=$&half  fall=1 from=3.75u > /dev/null
meas tran top_off when v(top)=$&half     fall=1 from=3.75u > /dev/null

compose a_on  values $&a_on1 $&a_on2 $&a_on3 $&a_on4 $&a_on5 $&a_on6
compose b_off values $&b_off1 $&b_off2 $&b_off3 $&b_off4 $&b_off5 $&b_off6
compose a_off values $&a_off1 $&a_off2 $&a_off3 $&a_off4 $&a_off5 $&a_off6
compose b_on  values $&b_on1 $&b_on2 $&b_on3 $&b_on4 $&b_on5 $&b_on6
let gap_a = vecmin(a_on) - vecmax(b_off)
let gap_b = vecmin(b_on) - vecmax(a_off)
compose gaps values $&gap_a $&gap_b
let nonoverlap = 1e9*vecmin(gaps)
compose sample_off values $&a_off1 $&a_off2
let early = 1e9*(vecmin(sample_off) - top_off)
let skew_off = abs(a_off1 - a_off2)
let skew_on  = abs(b_on1 - b_on2)
compose skews values $&skew_off $&skew_on
let skew = 1e9*vecmax(skews)

* drive levels in calibration (with and without cal_reset) and in normal
* operation, each true drive and its complement against the expected state
compose t_check  values 1.95e-6 2.25e-6 2.35e-6 3.25e-6 3.35e-6
compose e_top    values 1 1 1 0 1
compose e_sample values 0 0 0 0 1
compose e_ref    values 1 1 1 1 0
compose e_flip   values 0 0 0 1 0
compose e_park   values 1 1 1 0 0
compose e_reset  values 1 0 0 0 1
compose e_cmfb1  values 1 0 1 0 1
compose e_cmfb2  values 0 1 0 1 0
let e_sampleb = 1 - e_sample
let e_refb    = 1 - e_ref
let e_flipb   = 1 - e_flip
let e_parkb   = 1 - e_park
let e_resetb  = 1 - e_reset
let e_cmfb1b  = 1 - e_cmfb1
let e_cmfb2b  = 1 - e_cmfb2
let errors = 0
let k = 0
while k < 5
  let t_k = t_check[k]
  foreach drive top sample sampleb ref refb flip flipb park parkb reset resetb cmfb1 cmfb1b cmfb2 cmfb2b
    let pattern = e_$drive
    let expected = pattern[k]
    meas tran level find v($drive) at=$&t_k > /dev/null
    if (level gt half) ne expected
      let errors = errors + 1
    end
  end
  let k = k + 1
end

* edges of the large drives
meas tran e1 trig v(sample)  val=$&low  rise=1 from=3.65u targ v(sample)  val=$&high rise=1 from=3.65u > /dev/null
meas tran e2 trig v(sampleb) val=$&high fall=1 from=3.65u targ v(sampleb) val=$&low  fall=1 from=3.65u > /dev/null
meas tran e3 trig v(flip)    val=$&low  rise=1 from=3.75u targ v(flip)    val=$&high rise=1 from=3.75u > /dev/null
meas tran e4 trig v(flipb)   val=$&high fall=1 from=3.75u targ v(flipb)   val=$&low  fall=1 from=3.75u > /dev/null
meas tran e5 trig v(ref)     val=$&low  rise=1 from=3.75u targ v(ref)     val=$&high rise=1 from=3.75u > /dev/null
meas tran e6 trig v(refb)    val=$&high fall=1 from=3.75u targ v(refb)    val=$&low  fall=1 from=3.75u > /dev/null
compose edges values $&e1 $&e2 $&e3 $&e4 $&e5 $&e6
let edge = 1e9*vecmax(edges)

* stage sign from the amplify phases after +0.4 V and -0.4 V samples
let vout = v(outp) - v(outn)
let vin  = v(inp) - v(inn)
meas tran out_pos find vout at=3.295u > /dev/null
meas tran out_neg find vout at=3.695u > /dev/null
meas tran in_pos  find vin  at=3.19u > /dev/null
meas tran in_neg  find vin  at=3.59u > /dev/null
let gain = (out_pos - out_neg)/(in_pos - in_neg)

* CMFB from power-up, CM error at the end of each amplify phase
let cm_error = (v(outp) + v(outn))/2 - v(vcm)
let settle = 0
let k = 0
while k < 19
  let t_end = 0.2995e-6 + k*0.2e-6
  meas tran cm_k find cm_error at=$&t_end > /dev/null
  if abs(cm_k) gt 0.02
    let settle = t_end
  end
  let k = k + 1
end
meas tran cm_final  find cm_error    at=3.695u > /dev/null
meas tran vbp_final find v(vbp_load) at=3.695u > /dev/null
meas tran ref_final find v(vbp_ref)  at=3.695u > /dev/null
let cm_mv         = 1000*cm_final
let load_shift_mv = 1000*(vbp_final - ref_final)
let settle_us     = 1e6*settle

echo "gate_errors = $&errors"
echo "nonoverlap_ns = $&nonoverlap"
echo "early_ns = $&early"
echo "tg_skew_ns = $&skew"
echo "edge_ns = $&edge"
echo "stage_gain = $&gain"
echo "cm_error_mv = $&cm_mv"
echo "vbp_shift_mv = $&load_shift_mv"
echo "cm_start_us = $&settle_us"
.endc
.end
