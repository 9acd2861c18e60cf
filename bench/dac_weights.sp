Trim DAC bit weights and rounding shift, input-referred through the OTA
* ---------------------------------------------------------------------------
* dac_weights.sp  Trim DAC bit weights through an OTA DC servo
* ---------------------------------------------------------------------------

.include $ROOT/circuit/bias_gen.spice

* The KLU solver took about a fifth off the run time with the same figures
* (design notes, section 10.16).
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14 klu
.param code=0 rnd=0
.func bit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

* supplies and references
vavdd   avdd    0       {vdd}
vdacdd  dacdd   0       {vdd}
vavss   avss    0       0
rpd     bias_pd avss    10k
vcmref  vcmr    0       1.65
rcm     vcmr    vcm     100

* bias and amplifier
xbias   bias_pd vbn_tail vbn_cas vbp_cas vbp_ref vcmi vbn_rep bias_ok_hv avdd avss bias_gen
xota    inp inn outp outn xp xn vbn_cas vbp_cas vbp_load vbn_tail avdd avss ota_core

* DUT on its own supply source so that its current can be read
xdut    vcm vbn_rep b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0
+       round roundb xp xn dacdd avss trim_dac

* Bench-only DC servos. One holds the output common mode at 1.65 V through
* the load gates, the other nulls the differential output from the inputs,
* so -v(dfilt) is the input-referred shift of (outp - outn).
ecm     cmerr   0       value={v(vbp_ref) + 20*((v(outp)+v(outn))/2 - 1.65)}
rcm1    cmerr   vbp_load 1e9
ccm     vbp_load 0      1
eofs    dferr   0       value={-10*(v(outp)-v(outn))}
rofs    dferr   dfilt   1e9
cofs    dfilt   0       1
eip     ip0     0       value={v(vcmi) + 0.5*v(dfilt)}
ein     in0     0       value={v(vcmi) - 0.5*v(dfilt)}
rsp     ip0     inp     1k
rsn     in0     inn     1k

* code drivers at AVDD level
vb7     b7s     0       {vdd*bit(code, 7)}
vb6     b6s     0       {vdd*bit(code, 6)}
vb5     b5s     0       {vdd*bit(code, 5)}
vb4     b4s     0       {vdd*bit(code, 4)}
vb3     b3s     0       {vdd*bit(code, 3)}
vb2     b2s     0       {vdd*bit(code, 2)}
vb1     b1s     0       {vdd*bit(code, 1)}
vb0     b0s     0       {vdd*bit(code, 0)}
vbb7    bb7s    0       {vdd*(1 - bit(code, 7))}
vbb6    bb6s    0       {vdd*(1 - bit(code, 6))}
vbb5    bb5s    0       {vdd*(1 - bit(code, 5))}
vbb4    bb4s    0       {vdd*(1 - bit(code, 4))}
vbb3    bb3s    0       {vdd*(1 - bit(code, 3))}
vbb2    bb2s    0       {vdd*(1 - bit(code, 2))}
vbb1    bb1s    0       {vdd*(1 - bit(code, 1))}
vbb0    bb0s    0       {vdd*(1 - bit(code, 0))}
vrnd    rnds    0       {vdd*rnd}
vrndb   rndbs   0       {vdd*(1 - rnd)}
rb7     b7s     b7      200
rb6     b6s     b6      200
rb5     b5s     b5      200
rb4     b4s     b4      200
rb3     b3s     b3      200
rb2     b2s     b2      200
rb1     b1s     b1      200
rb0     b0s     b0      200
rbb7    bb7s    bb7     200
rbb6    bb6s    bb6     200
rbb5    bb5s    bb5     200
rbb4    bb4s    bb4     200
rbb3    bb3s    bb3     200
rbb2    bb2s    bb2     200
rbb1    bb1s    bb1     200
rbb0    bb0s    bb0     200
rrnd    rnds    round   200
rrndb   rndbs   roundb  200

.control
let valid = 1

* operating point at code 0
op
* Nodes only, because the drawn DAC's devices are renumbered in its
* extraction. The model bench finds the replica by its terminals.
let vbp = v(xdut.vbp)
let vtail = v(xdut.rtail)
let span = v(xdut.vhi) - v(xdut.vlo)
let idac = -i(vdacdd) * 1e6
let idiv = -i(vcmref) * 1e6
let vxp = v(xp)
echo "info replica tail $&vtail V"
echo "info vbp $&vbp V, divider span $&span V, xp $&vxp V"
echo "info trim supply $&idac uA, divider $&idiv uA"

* input-referred shift of (outp - outn) at each code
foreach c 0 1 2 4 8 16 32 64 128 255 31 63 95 96 127 159 160 191 192 223 224
  alterparam code=$c
  alterparam rnd=0
  reset
  op
  let shift = -v(dfilt)*1e6
  set t$c = "$&shift"
  if abs(v(outp) - v(outn)) > 2e-2
    let valid = 0
  end
  if abs((v(outp) + v(outn))/2 - 1.65) > 1e-2
    let valid = 0
  end
end
alterparam code=128
alterparam rnd=1
reset
op
let shift = -v(dfilt)*1e6
set t128r = "$&shift"

* weights in LSB of the full-scale step
let lsb = ($t0 - $t255)/255
let lsb_uv = lsb
let w0 = ($t0 - $t1)/lsb
let w1 = ($t0 - $t2)/lsb
let w2 = ($t0 - $t4)/lsb
let w3 = ($t0 - $t8)/lsb
let w4 = ($t0 - $t16)/lsb
let w5 = ($t0 - $t32)/lsb
let w6 = ($t0 - $t64)/lsb
let w7 = ($t0 - $t128)/lsb
let rshift = ($t128r - $t128)/lsb

* DNL at the carries of the three upper bits, worst by magnitude
let d1 = ($t31 - $t32)/lsb - 1
let d2 = ($t63 - $t64)/lsb - 1
let d3 = ($t95 - $t96)/lsb - 1
let d4 = ($t127 - $t128)/lsb - 1
let d5 = ($t159 - $t160)/lsb - 1
let d6 = ($t191 - $t192)/lsb - 1
let d7 = ($t223 - $t224)/lsb - 1
let dnl = d4
foreach d d1 d2 d3 d5 d6 d7
  if abs($d) > abs(dnl)
    let dnl = $d
  end
end
echo "info carry dnl 32 $&d1, 64 $&d2, 96 $&d3, 128 $&d4, 160 $&d5, 192 $&d6, 224 $&d7"

if valid = 1
  echo "lsb_uv = $&lsb_uv"
  echo "t0_uv = $t0"
  echo "dnl_lsb = $&dnl"
  echo "round_lsb = $&rshift"
  echo "bit_0_lsb = $&w0"
  echo "bit_1_lsb = $&w1"
  echo "bit_2_lsb = $&w2"
  echo "bit_3_lsb = $&w3"
  echo "bit_4_lsb = $&w4"
  echo "bit_5_lsb = $&w5"
  echo "bit_6_lsb = $&w6"
  echo "bit_7_lsb = $&w7"
else
  echo "error: the output servo did not settle, no figures"
end
.endc

.end
