Input-referred noise of the amplify phase and of the calibration decision
* ---------------------------------------------------------------------------
* noise.sp  Noise spectra of the stage in amplify and in calibration
* ---------------------------------------------------------------------------

.include $ROOT/circuit/bias_gen.spice
.include $ROOT/circuit/cmfb.spice
.include $ROOT/circuit/trim_dac.spice
.include $ROOT/circuit/sc_network.spice

.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supplies, references and static switch drives
* ---------------------------------------------------------------------------

vavdd   avdd    0       {vdd}
vavss   avss    0       0
vvcm    vcm0    0       1.65
rvcm    vcm0    vcm     100
vvcma   vcma0   0       dc 1.65 ac 0
rvcma   vcma0   vcma    100
rpd     bias_pd avss    10k
von     on      0       {vdd}
voff    off     0       0

* ---------------------------------------------------------------------------
* Copy A: amplify phase, closed loop
* ---------------------------------------------------------------------------

xbias_a  bias_pd vbn_tail_a vbn_cas_a vbp_cas_a vbp_ref_a vcmi_a vbn_rep_a ok_a avdd avss bias_gen
xota_a   sump_a sumn_a outp_a outn_a xp_a xn_a vbn_cas_a vbp_cas_a vbp_load_a vbn_tail_a avdd avss ota_core

* code 127, round off
xtrim_a  vcma vbn_rep_a off on on on on on on on on off off off off off off off
+        off on xp_a xn_a avdd avss trim_dac

* phi2 state: Cs to vcm, Cf to the crossed output
xsc_a    vcma vcma vcma vcmi_a sump_a sumn_a outp_a outn_a
+        off off on on off on off off on off on avdd avss sc_network
xcmfb_a  outp_a outn_a vcma vbp_ref_a vbp_load_a avss avdd avdd avss avdd avss cmfb

xlp_a    outp_a  avss   cap_cmim w=11.55u l=11.55u
xln_a    outn_a  avss   cap_cmim w=11.55u l=11.55u

* The summing nodes float in phi2, so noiseless 1 Gohm paths give them a DC
* level and close the loop at DC. Their corner is below 1 Hz.
rdcp_a   outn_a  sump_a  1g noisy=0
rdcn_a   outp_a  sumn_a  1g noisy=0
rtp_a    sump_a  vcmi_a  1g noisy=0
rtn_a    sumn_a  vcmi_a  1g noisy=0

* vbp_load only sees capacitors in phi2, so it is set at DC through a
* filtered, noiseless servo as in the open-loop gain bench
ecm_a    cmerr_a 0       value={v(vbp_ref_a) + (v(outp_a) + v(outn_a))/2 - v(vcma)}
rcm_a    cmerr_a cmf_a   1e9 noisy=0
ccm_a    cmf_a   0       1
esv_a    sv_a    0       cmf_a 0 1
rsv_a    sv_a    vbp_load_a 1g noisy=0

* ---------------------------------------------------------------------------
* Copy B: calibration, open loop with the inputs held at vcmi
* ---------------------------------------------------------------------------

xbias_b  bias_pd vbn_tail_b vbn_cas_b vbp_cas_b vbp_ref_b vcmi_b vbn_rep_b ok_b avdd avss bias_gen
xota_b   sump_b sumn_b outp_b outn_b xp_b xn_b vbn_cas_b vbp_cas_b vbp_load_b vbn_tail_b avdd avss ota_core
xtrim_b  vcm vbn_rep_b off on on on on on on on on off off off off off off off
+        on off xp_b xn_b avdd avss trim_dac
xcmfb_b  outp_b outn_b vcm vbp_ref_b vbp_load_b avss avdd avdd avss avdd avss cmfb
xlp_b    outp_b  avss   cap_cmim w=11.55u l=11.55u
xln_b    outn_b  avss   cap_cmim w=11.55u l=11.55u

* Top-plate switches of the sampling network, each to its own level so that
* a noiseless servo can null the open-loop output at DC
xtopp_b  sump_b  on      hold_p  avss  sg13_hv_nmos w=0.5u l=0.45u
xtopn_b  sumn_b  on      hold_n  avss  sg13_hv_nmos w=0.5u l=0.45u
ehp_b    hold_p  0       value={v(vcmi_b) + 0.5*(v(df_b) + v(tst_b))}
ehn_b    hold_n  0       value={v(vcmi_b) - 0.5*(v(df_b) + v(tst_b))}
eof_b    dferr_b 0       value={-1*(v(outp_b) - v(outn_b))}
rof_b    dferr_b df_b    1e9 noisy=0
cof_b    df_b    0       1
ecm_b    cmerr_b 0       value={v(vbp_ref_b) + (v(outp_b) + v(outn_b))/2 - v(vcm)}
rcm_b    cmerr_b cmf_b   1e9 noisy=0
ccm_b    cmf_b   0       1
esv_b    sv_b    0       cmf_b 0 1
rsv_b    sv_b    vbp_load_b 1g noisy=0

* differential test input of copy B
vtst_b   tst_b   0       dc 0 ac 1

.control
* Copy B first, because a noise analysis that follows an op from gmin
* stepping started from that point and did not converge
noise v(outp_b, outn_b) vtst_b dec 20 1 10g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_calibrate.dat inoise_spectrum onoise_spectrum

* Copy A is judged by its output spectrum alone. Its own reference source is
* named as the input only because the analysis needs one.
noise v(outp_a, outn_a) vvcma dec 20 1 10g
setplot noise3
wrdata noise_amplify.dat onoise_spectrum
let total_a = noise4.onoise_total
echo "info amplify copy output noise $&total_a V rms from 1 Hz to 10 GHz"

op
let out_a = v(outp_a) - v(outn_a)
let out_b = v(outp_b) - v(outn_b)
echo "info amplify copy output $&out_a V, calibration copy output $&out_b V"
.endc

.end
