Gain-of-two loop gain in the amplify phase
* ---------------------------------------------------------------------------
* loop.sp  Differential loop gain and phase margin, flip-around stage
* ---------------------------------------------------------------------------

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

* loads, next stage 200 fF and CMFB with wiring 0.1 pF
xlp     outp   avss   cap_cmim w=11.5u l=11.5u
xln     outn   avss   cap_cmim w=11.5u l=11.5u
xwp     outp   avss   cap_cmim w=8.1u  l=8.1u
xwn     outn   avss   cap_cmim w=8.1u  l=8.1u

* Loop break. The inductors close the loop at DC only and the capacitors
* inject the test signal. Both are sized for a sweep from 1 kHz.
lbp     sump   brp    1e6
lbn     sumn   brn    1e6
cbp     brp    tstp   1e-3
cbn     brn    tstn   1e-3
vtp     tstp   0      dc 0 ac 0.5
vtn     tstn   0      dc 0 ac -0.5

* Bench-only servos. The common-mode one stands in for the CMFB at every
* frequency, because an open output common mode leaves the AC matrix close
* to singular at the hot corners. The offset one acts at DC only.
ecm     vbp_load 0    value={v(vbp_ref) + 20*((v(outp)+v(outn))/2 - 1.65)}
eofs    dferr  0      value={-1*(v(outp)-v(outn))}
rofs    dferr  dfilt  1e9
cofs    dfilt  0      1e-3
eip     inp    0      value={v(brp) + 0.5*v(dfilt)}
ein     inn    0      value={v(brn) - 0.5*v(dfilt)}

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

save v(sump) v(sumn) v(brp) v(brn)
ac dec 40 1k 10g
let tloop = -(v(sump) - v(sumn)) / (v(brp) - v(brn))
let loop_re = real(tloop)
let loop_im = imag(tloop)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_re loop_im
let dcgain = vdb(tloop)[0]
echo "loop gain at 1 kHz $&dcgain dB"
.endc

.end
