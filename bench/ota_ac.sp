OTA open-loop DC gain with bias generator and DC servo
* ---------------------------------------------------------------------------
* ota_ac.sp  Open-loop gain and device headroom of ota_core
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* supplies
vavdd   avdd   0      {vdd}
vavddb  avddb  0      {vdd}
vavss   avss   0      0
rpd     bias_pd avss  10k

* bias
xbias   bias_pd vbn_tail vbn_cas vbp_cas vbp_ref vcmi vbn_rep bias_ok_hv avddb avss bias_gen

* DUT
xdut    inp inn outp outn xp xn vbn_cas vbp_cas vbp_load vbn_tail avdd avss ota_core

* DUT loads, next stage and feedback network
xlp1    outp   avss   cap_cmim w=11.5u l=11.5u
xln1    outn   avss   cap_cmim w=11.5u l=11.5u
xlp2    outp   avss   cap_cmim w=25.8u l=25.8u
xln2    outn   avss   cap_cmim w=25.8u l=25.8u

* Bench-only servos. The common-mode one stands in for the CMFB at every
* frequency, because an open output common mode leaves the AC matrix close
* to singular at the hot corners. The offset one acts at DC only.
ecm     vbp_load 0    value={v(vbp_ref) + 20*((v(outp)+v(outn))/2 - 1.65)}
eofs    dferr  0      value={-1*(v(outp)-v(outn))}
rofs    dferr  dfilt  1e9
cofs    dfilt  0      1

* inputs at vcmi through the source impedance
eip     ip0    0      value={v(vcmi) + 0.5*v(dfilt)}
ein     in0    0      value={v(vcmi) - 0.5*v(dfilt)}
vacp    ip1    ip0    dc 0 ac 0.5
vacn    in1    in0    dc 0 ac -0.5
rsp     ip1    inp    1k
rsn     in1    inn    1k

.control
op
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

echo "Device headroom, vds and vdsat in volts"
let vds = abs(@n.xdut.xtail.nsg13_hv_nmos[vds])
let vdss = abs(@n.xdut.xtail.nsg13_hv_nmos[vdss])
let marg = vds - vdss
let ids = abs(@n.xdut.xtail.nsg13_hv_nmos[ids]) * 1e6
let gm = @n.xdut.xtail.nsg13_hv_nmos[gm] * 1e3
echo "headroom xtail     vds $&vds vdsat $&vdss margin $&marg ids_ua $&ids gm_ms $&gm"
let vds = abs(@n.xdut.xin_p.nsg13_hv_nmos[vds])
let vdss = abs(@n.xdut.xin_p.nsg13_hv_nmos[vdss])
let marg = vds - vdss
let ids = abs(@n.xdut.xin_p.nsg13_hv_nmos[ids]) * 1e6
let gm = @n.xdut.xin_p.nsg13_hv_nmos[gm] * 1e3
echo "headroom xin_p     vds $&vds vdsat $&vdss margin $&marg ids_ua $&ids gm_ms $&gm"
let vds = abs(@n.xdut.xin_n.nsg13_hv_nmos[vds])
let vdss = abs(@n.xdut.xin_n.nsg13_hv_nmos[vdss])
let marg = vds - vdss
let ids = abs(@n.xdut.xin_n.nsg13_hv_nmos[ids]) * 1e6
let gm = @n.xdut.xin_n.nsg13_hv_nmos[gm] * 1e3
echo "headroom xin_n     vds $&vds vdsat $&vdss margin $&marg ids_ua $&ids gm_ms $&gm"
let vds = abs(@n.xdut.xncas_n.nsg13_hv_nmos[vds])
let vdss = abs(@n.xdut.xncas_n.nsg13_hv_nmos[vdss])
let marg = vds - vdss
let ids = abs(@n.xdut.xncas_n.nsg13_hv_nmos[ids]) * 1e6
let gm = @n.xdut.xncas_n.nsg13_hv_nmos[gm] * 1e3
echo "headroom xncas_n   vds $&vds vdsat $&vdss margin $&marg ids_ua $&ids gm_ms $&gm"
let vds = abs(@n.xdut.xncas_p.nsg13_hv_nmos[vds])
let vdss = abs(@n.xdut.xncas_p.nsg13_hv_nmos[vdss])
let marg = vds - vdss
let ids = abs(@n.xdut.xncas_p.nsg13_hv_nmos[ids]) * 1e6
let gm = @n.xdut.xncas_p.nsg13_hv_nmos[gm] * 1e3
echo "headroom xncas_p   vds $&vds vdsat $&vdss margin $&marg ids_ua $&ids gm_ms $&gm"
let vds = abs(@n.xdut.xpcas_n.nsg13_hv_pmos[vds])
let vdss = abs(@n.xdut.xpcas_n.nsg13_hv_pmos[vdss])
let marg = vds - vdss
let ids = abs(@n.xdut.xpcas_n.nsg13_hv_pmos[ids]) * 1e6
let gm = @n.xdut.xpcas_n.nsg13_hv_pmos[gm] * 1e3
echo "headroom xpcas_n   vds $&vds vdsat $&vdss margin $&marg ids_ua $&ids gm_ms $&gm"
let vds = abs(@n.xdut.xpcas_p.nsg13_hv_pmos[vds])
let vdss = abs(@n.xdut.xpcas_p.nsg13_hv_pmos[vdss])
let marg = vds - vdss
let ids = abs(@n.xdut.xpcas_p.nsg13_hv_pmos[ids]) * 1e6
let gm = @n.xdut.xpcas_p.nsg13_hv_pmos[gm] * 1e3
echo "headroom xpcas_p   vds $&vds vdsat $&vdss margin $&marg ids_ua $&ids gm_ms $&gm"
let vds = abs(@n.xdut.xpload_n.nsg13_hv_pmos[vds])
let vdss = abs(@n.xdut.xpload_n.nsg13_hv_pmos[vdss])
let marg = vds - vdss
let ids = abs(@n.xdut.xpload_n.nsg13_hv_pmos[ids]) * 1e6
let gm = @n.xdut.xpload_n.nsg13_hv_pmos[gm] * 1e3
echo "headroom xpload_n  vds $&vds vdsat $&vdss margin $&marg ids_ua $&ids gm_ms $&gm"
let vds = abs(@n.xdut.xpload_p.nsg13_hv_pmos[vds])
let vdss = abs(@n.xdut.xpload_p.nsg13_hv_pmos[vdss])
let marg = vds - vdss
let ids = abs(@n.xdut.xpload_p.nsg13_hv_pmos[ids]) * 1e6
let gm = @n.xdut.xpload_p.nsg13_hv_pmos[gm] * 1e3
echo "headroom xpload_p  vds $&vds vdsat $&vdss margin $&marg ids_ua $&ids gm_ms $&gm"

let vlow = v(xp) + abs(@n.xdut.xncas_p.nsg13_hv_nmos[vdss])
let vhigh = v(xdut.yp) - abs(@n.xdut.xpcas_p.nsg13_hv_pmos[vdss])
echo "swing limits, lowest output $&vlow V, highest output $&vhigh V"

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
