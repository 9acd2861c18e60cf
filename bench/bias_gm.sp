Input pair transconductance set by the bias generator
* ---------------------------------------------------------------------------
* bias_gm.sp  Input pair gm of the OTA under the constant-gm bias
* ---------------------------------------------------------------------------

.include $ROOT/circuit/ota_core.spice

.option method=gear reltol=1e-5 abstol=1e-13

* supplies
vavdd   avdd    0       {vdd}
vavss   avss    0       0
vtail   avss_ota 0      0
rpd     bias_pd avss    10k

* DUT and the OTA it biases, loads on the CMFB reference
xdut    bias_pd vbn_tail vbn_cas vbp_cas vbp_ref vcmi vbn_rep bias_ok_hv avdd avss bias_gen
xota    inp inn outp outn xp xn vbn_cas vbp_cas vbp_ref vbn_tail avdd avss_ota ota_core

* DAC replica tail on vbn_rep
xrep    reptail vbn_rep avss avss sg13_hv_nmos w=16u l=2u ng=4
rrep    avdd    reptail 10k

* Outputs held at the common mode, so the output sources take the
* differential current of the pair
vop     outp    0       1.65
von     outn    0       1.65

* inputs at vcmi, split by vdiff
vdiff   diff    0       0
eip     inp     0       value={v(vcmi) + 0.5*v(diff)}
ein     inn     0       value={v(vcmi) - 0.5*v(diff)}

.control
op
let itail = i(vtail)*1e6
let vcmi = v(vcmi)
let vtd = v(xota.tail)
echo "info vcmi $&vcmi V, tail drain $&vtd V"
echo "tail_ua = $&itail"

dc vdiff -0.005 0.005 0.01
let idiff = i(von) - i(vop)
let gm = abs(idiff[1] - idiff[0])/0.01
let gm_ms = gm*1e3
echo "gm_ms = $&gm_ms"
.endc

.end
