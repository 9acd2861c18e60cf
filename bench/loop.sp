Gain-of-two loop gain in the amplify phase
* ---------------------------------------------------------------------------
* loop.sp  Differential loop gain and phase margin, flip-around stage
* ---------------------------------------------------------------------------

.include $ROOT/circuit/bias_gen.spice
.include $ROOT/circuit/cmfb.spice

.option method=gear reltol=1e-4

* supplies and references
vavdd   avdd   0      {vdd}
vavss   avss   0      0
vvcm    vcm0   0      1.65
rvcm    vcm0   vcm    100
rpd     bias_pd avss  10k

* bias
xbias   bias_pd vbn_tail vbn_cas vbp_cas vbp_ref vcmi vbn_rep bias_ok_hv avdd avss bias_gen

* DUT, driven at its gates by the loop break
xdut    inp inn outp outn xp xn vbn_cas vbp_cas vbp_load vbn_tail avdd avss ota_core

* Second core as the gate load of the summing nodes, since the driven gates
* of the DUT no longer load them. Its outputs are held at the common mode.
xgate   sump sumn gop gon gxp gxn vbn_cas vbp_cas vbp_ref vbn_tail avdd avss ota_core
vgop    gop    0      1.65
vgon    gon    0      1.65

* feedback network, flip-around in phi2
xcfp    sump   outn   cap_cmim w=25.8u l=25.8u
xcfn    sumn   outp   cap_cmim w=25.8u l=25.8u
xcsp    sump   vcm    cap_cmim w=25.8u l=25.8u
xcsn    sumn   vcm    cap_cmim w=25.8u l=25.8u
ldcp    sump   vcmi   1e6
ldcn    sumn   vcmi   1e6

* CMFB in the amplify phase, phi2 and phi1b high
xcmfb   outp   outn   vcm    vbp_ref vbp_load avss avdd avdd avss avdd avss cmfb

* next stage 200 fF and wiring
xlp     outp   avss   cap_cmim w=11.5u l=11.5u
xln     outn   avss   cap_cmim w=11.5u l=11.5u
cwp     outp   0      50f
cwn     outn   0      50f

* Loop break at the DUT gates. The gates follow the summing nodes at DC
* only, through a filter far below the sweep, and take the test signal in AC.
* A break of large inductors and capacitors left the AC matrix so badly
* scaled that the loop gain depended on the solver and the corner.
esum    sumerr 0      sump   sumn  1
rsum    sumerr sumfilt 1e9
csum    sumfilt 0      1
ecm     sumcm  0      value={(v(sump) + v(sumn))/2}
rcm     sumcm  sumcmf 1e9
ccm     sumcmf 0      1
vtst    tst    0      dc 0 ac 1
eip     inp    0      value={v(sumcmf) + 0.5*(v(sumfilt) + v(tst) + v(dfilt))}
ein     inn    0      value={v(sumcmf) - 0.5*(v(sumfilt) + v(tst) + v(dfilt))}

* Bench-only DC servos. vbp_load only sees capacitors in phi2, so it is set
* to the SC steady state through 1 Gohm. The error is filtered before the
* buffer so that the servo has no gain in the sweep. The offset servo nulls
* the differential output at DC.
ecmerr  cmerr  0      value={v(vbp_ref) + (v(outp) + v(outn))/2 - v(vcm)}
rcmerr  cmerr  cmfilt 1e9
ccmerr  cmfilt 0      1
eservo  servo  0      cmfilt 0 1
rservo  servo  vbp_load 1g
eofs    dferr  0      value={-1*(v(outp)-v(outn))}
rofs    dferr  dfilt  1e9
cofs    dfilt  0      1e-3

.control
op
echo "Operating point"
let tmp = v(outp)
echo "node outp      $&tmp V"
let tmp = v(outn)
echo "node outn      $&tmp V"
let tmp = v(sump)
echo "node sump      $&tmp V"
let tmp = v(sumn)
echo "node sumn      $&tmp V"
let tmp = v(vbp_load)
echo "node vbp_load  $&tmp V"
let tmp = v(xp)
echo "node xp        $&tmp V"

save v(sump) v(sumn) v(tst)
ac dec 40 1k 10g
let tloop = -(v(sump) - v(sumn)) / v(tst)
let loop_re = real(tloop)
let loop_im = imag(tloop)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_re loop_im
let dcgain = vdb(tloop)[0]
echo "loop gain at 1 kHz $&dcgain dB"
.endc

.end
