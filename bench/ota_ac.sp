OTA open-loop DC gain with bias generator, CMFB and DC servos
* ---------------------------------------------------------------------------
* ota_ac.sp  Open-loop gain and device headroom of ota_core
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

* next stage and feedback network
xlp1    outp    avss    cap_cmim w=11.5u l=11.5u
xln1    outn    avss    cap_cmim w=11.5u l=11.5u
xlp2    outp    avss    cap_cmim w=25.8u l=25.8u
xln2    outn    avss    cap_cmim w=25.8u l=25.8u

* ---------------------------------------------------------------------------
* Bench-only DC servos
* ---------------------------------------------------------------------------

* vbp_load only sees capacitors in phi2, so it is set to the SC steady state
* through 1 Gohm. The error is filtered before the buffer so that the servo
* has no gain at any analysed frequency. The offset servo nulls the
* differential output at DC.
ecmerr  cmerr   0       value={v(vbp_ref) + (v(outp) + v(outn))/2 - v(vcm)}
rcmerr  cmerr   cmfilt  1e9
ccmerr  cmfilt  0       1
eservo  servo   0       cmfilt 0 1
rservo  servo   vbp_load 1g
eofs    dferr   0       value={-1*(v(outp)-v(outn))}
rofs    dferr   dfilt   1e9
cofs    dfilt   0       1

* inputs at vcmi through the source impedance
eip     ip0     0       value={v(vcmi) + 0.5*v(dfilt)}
ein     in0     0       value={v(vcmi) - 0.5*v(dfilt)}
vacp    ip1     ip0     dc 0 ac 0.5
vacn    in1     in0     dc 0 ac -0.5
rsp     ip1     inp     1k
rsn     in1     inn     1k

.control
op

* node voltages
echo "Operating point"
let tmp = v(vbn_tail)
echo "node vbn_tail  $&tmp V"
let tmp = v(vbn_cas)
echo "node vbn_cas   $&tmp V"
let tmp = v(vbp_cas)
echo "node vbp_cas   $&tmp V"
let tmp = v(vbp_ref)
echo "node vbp_ref   $&tmp V"
let tmp = v(vbp_load)
echo "node vbp_load  $&tmp V"
let tmp = v(vcmi)
echo "node vcmi      $&tmp V"
let tmp = v(vbn_rep)
echo "node vbn_rep   $&tmp V"
let tmp = v(xdut.tail)
echo "node tail      $&tmp V"
let tmp = v(xp)
echo "node xp        $&tmp V"
let tmp = v(xn)
echo "node xn        $&tmp V"
let tmp = v(outp)
echo "node outp      $&tmp V"
let tmp = v(outn)
echo "node outn      $&tmp V"
let tmp = v(xdut.yp)
echo "node yp        $&tmp V"
let tmp = v(xdut.yn)
echo "node yn        $&tmp V"
let iota = -i(vavdd)*1e6
let ibias = -i(vavddb)*1e6
echo "supply current, ota_core $&iota uA, bias_gen $&ibias uA"
let vos = -v(dfilt)*1e3
echo "input-referred offset $&vos mV"

* Every MOS by type, because the extracted core renames its devices and a
* probe by instance name would stop the run.
echo "Device headroom, vds and vdss in V, ids in A, gm in S"
show n : vds vdss ids gm

* differential gain
save v(outp) v(outn)
ac dec 20 1 10g
let adm = (v(outp) - v(outn))
let gain_re = real(adm)
let gain_im = imag(adm)
set wr_singlescale
set wr_vecnames
wrdata ota_ac.dat gain_re gain_im
.endc

.end
