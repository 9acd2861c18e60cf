OTA DC transfer with bias generator, CMFB and DC servos
* ---------------------------------------------------------------------------
* ota_transfer.sp  Differential input against output of ota_core
* ---------------------------------------------------------------------------

.include $ROOT/circuit/bias_gen.spice
.include $ROOT/circuit/cmfb.spice

.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------

vavdd   avdd    0       {vdd}
vavddb  avddb   0       {vdd}
vavss   avss    0       0
vvcm    vcm0    0       1.65
rvcm    vcm0    vcm     100
rpd     bias_pd avss    10k

* ---------------------------------------------------------------------------
* Bias, DUT and CMFB
* ---------------------------------------------------------------------------

xbias   bias_pd vbn_tail vbn_cas vbp_cas vbp_ref vcmi vbn_rep bias_ok_hv avddb avss bias_gen
xdut    inp inn outp outn xp xn vbn_cas vbp_cas vbp_load vbn_tail avdd avss ota_core

* amplify phase, phi2 and phi1b high
xcmfb   outp outn vcm vbp_ref vbp_load avss avdd avdd avss avdd avss cmfb

* ---------------------------------------------------------------------------
* Bench-only DC servos
* ---------------------------------------------------------------------------

* The common-mode servo is that of ota_ac.sp. The offset servo drives the
* inputs until the differential output meets the swept target, so v(dfilt)
* is the input that holds each output. With its gain of 10 the output
* stays within 30 uV of the target at typ.
ecmerr  cmerr   0       value={v(vbp_ref) + (v(outp) + v(outn))/2 - v(vcm)}
rcmerr  cmerr   cmfilt  1e9
ccmerr  cmfilt  0       1
eservo  servo   0       cmfilt 0 1
rservo  servo   vbp_load 1g
vtarget target  0       0
eofs    dferr   0       value={10*(v(target) - (v(outp) - v(outn)))}
rofs    dferr   dfilt   1e9
cofs    dfilt   0       1

* inputs at vcmi through the source impedance
eip     ip0     0       value={v(vcmi) + 0.5*v(dfilt)}
ein     in0     0       value={v(vcmi) - 0.5*v(dfilt)}
rsp     ip0     inp     1k
rsn     in0     inn     1k

.control
save v(outp) v(outn) v(dfilt)
dc vtarget -1.3 1.3 0.025
let vout = v(outp) - v(outn)
let ve = v(dfilt)
set wr_singlescale
set wr_vecnames
wrdata ota_transfer.dat vout ve
.endc

.end
