Bias start-up after power-down release and after a supply ramp
* ---------------------------------------------------------------------------
* bias_startup.sp  Tail current start-up time and ready flag order
* ---------------------------------------------------------------------------

* The KLU solver took about a fifth off the run time with the same figures
* (design notes, section 10.16).
.option method=gear reltol=1e-4 klu

* ---------------------------------------------------------------------------
* Bias generator with its loads
* ---------------------------------------------------------------------------

.subckt startup_copy avdd bias_pd phi1 phi2 vcm itail bias_ok_hv
xbias   bias_pd vbn_tail vbn_cas vbp_cas vbp_ref vcmi vbn_rep bias_ok_hv avdd 0 bias_gen
xdut    inp inn outp outn xp xn vbn_cas vbp_cas vbp_load vbn_tail avdd itail ota_core
rip     vcmi   inp    1k
rin     vcmi   inn    1k
rload   vbp_ref vbp_load 10k
rop     outp   vcm    50k
ron     outn   vcm    50k
xlp     outp   0      cap_cmim w=25.8u l=25.8u
xln     outn   0      cap_cmim w=25.8u l=25.8u

* DAC replica tail on vbn_rep
xrep    reptail vbn_rep 0    0     sg13_hv_nmos w=10u l=2u ng=4
rrep    avdd   reptail 10k

* Switched top-plate load of vcmi. In phi2 the plates are left 100 mV above
* vcmi, a pessimistic common-mode error of the summing nodes.
ekick   kick0  0      value={v(vcmi) + 0.1}
rkick   kick0  kick   1k
xs1     ctop   phi1   vcmi   0     sg13_hv_nmos w=4u l=0.45u
xs2     ctop   phi2   kick   0     sg13_hv_nmos w=4u l=0.45u
xctop   ctop   0      cap_cmim w=36.5u l=36.5u

* Both switches are open at the operating point, where the phase sources
* are still low, so the top plate gets a DC path of its own.
rctop   ctop   vcmi   1g
.ends startup_copy

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* references and clocks
vvcm    vcm0   0      1.65
rvcm    vcm0   vcm    100
vphi2   ph2s   0      pulse(0 {vdd} 0      1n 1n 98n 200n)
vphi1   ph1s   0      pulse(0 {vdd} 102.5n 1n 1n 93n 200n)
rph1    ph1s   phi1   1k
rph2    ph2s   phi2   1k

* copy A: steady supply, power-down released at 1 us
vavdda  avdda  0      {vdd}
vpda    pdas   0      pulse({vdd} 0 1u 2n 2n 1 2)
rpda    pdas   pda    1k
vtaila  itaila 0      0
xa      avdda pda phi1 phi2 vcm itaila oka startup_copy

* copy B: supply ramped over 10 us with power-down low
vavddb  avddb  0      pwl(0 0 10u {vdd})
rpdb    pdb    0      1k
vtailb  itailb 0      0
xb      avddb pdb phi1 phi2 vcm itailb okb startup_copy

* Copy C: supply dip to 1.2 V from 3 us to 4 us, the bias must collapse and
* restart. It leaves power-down at 0.5 us, because the operating point of a
* running copy does not converge at the cold corners.
vavddc  avddc  0      pwl(0 {vdd} 3u {vdd} 3.05u 1.2 4u 1.2 4.05u {vdd})
vpdc    pdcs   0      pulse({vdd} 0 0.5u 2n 2n 1 2)
rpdc    pdcs   pdc    1k
vtailc  itailc 0      0
xc      avddc pdc phi1 phi2 vcm itailc okc startup_copy

.control
save i(vtaila) i(vtailb) i(vavdda) v(oka) v(okb) v(okc) v(avdda) v(avddb) v(xa.vcmi)
* A 1 ns print step would also cap the time step at 1 ns, so the step limit
* is set to 20 ns. The phase edges still get short steps from the error control.
tran 1n 14u 0 20n
let ia = i(vtaila)
let ib = i(vtailb)
let t = time
let n = length(t)
let vdd = v(avdda)[n-1]

* Power-down current at the operating point. Later in the run the shared vcm
* drifts as the other copies start, and the output capacitance to the n-well
* passes that drift into the supply of copy A at the nA level.
let ipd = -i(vavdda)[0]

* final tail currents, mean of the last microsecond
let k = n - 1
let sa = 0
let sb = 0
let cnt = 0
while t[k] > 13e-6
  let sa = sa + ia[k]
  let sb = sb + ib[k]
  let cnt = cnt + 1
  let k = k - 1
end
let fina = sa/cnt
let finb = sb/cnt

* first crossings after each event
let ta = 0
let tb = 0
let tok_a = 0
let tok_b = 0
let tramp = 0
let vdd_tb = 0
let vdd_okb = 0
let tpd = 0
let okpd = 0
let okdip = 0
let k = 0
while k < n
  if t[k] > 1e-6
    if ta = 0
      if ia[k] > 0.95*fina
        let ta = t[k]
      end
    end
    if tok_a = 0
      if v(oka)[k] > 0.5*vdd
        let tok_a = t[k]
      end
    end
  end
  if tpd = 0
    if t[k] > 0.9e-6
      let tpd = t[k]
      let okpd = v(oka)[k]
    end
  end
  if okdip = 0
    if t[k] > 3.95e-6
      let okdip = v(okc)[k]
    end
  end
  if tramp = 0
    if v(avddb)[k] > 0.95*vdd
      let tramp = t[k]
    end
  end
  if tb = 0
    if ib[k] > 0.95*finb
      let tb = t[k]
      let vdd_tb = v(avddb)[k]
    end
  end
  if tok_b = 0
    if v(avddb)[k] > 1.5
      if v(okb)[k] > 0.5*v(avddb)[k]
        let tok_b = t[k]
        let vdd_okb = v(avddb)[k]
      end
    end
  end
  let k = k + 1
end

* report
let rel_ns = (ta - 1e-6)*1e9
let ramp_ns = (tb - tramp)*1e9
if ramp_ns < 0
  let ramp_ns = 0
end
let su = rel_ns
if ramp_ns > su
  let su = ramp_ns
end
if ta = 0
  let su = 1e6
end
if tb = 0
  let su = 1e6
end
let fina_ua = fina*1e6
let finb_ua = finb*1e6
let oka_ns = (tok_a - 1e-6)*1e9
let lead_a = (tok_a - ta)*1e9
let lead_b = (tok_b - tb)*1e9
let ipd_na = ipd*1e9
let okend = v(okc)[n-1]
echo "release: tail $&fina_ua uA final, 95% at $&rel_ns ns, bias_ok at $&oka_ns ns, $&lead_a ns after the current"
echo "ramp: tail $&finb_ua uA final, 95% at $&ramp_ns ns after AVDD reaches 95%, bias_ok $&lead_b ns after the current"
echo "ramp: AVDD $&vdd_tb V when the tail reaches 95%, $&vdd_okb V when bias_ok rises"
echo "power-down: supply current $&ipd_na nA, bias_ok at $&okpd V"
echo "supply dip: bias_ok at $&okdip V at the end of the dip, $&okend V at the end"
if tok_a < ta
  echo "error: bias_ok rose before the tail current after release"
end
if tok_b < tb
  echo "error: bias_ok rose before the tail current on the ramp"
end
if okpd > 0.1
  echo "error: bias_ok high in power-down"
end
if okdip > 0.3
  echo "error: bias_ok stayed high through the supply dip"
end
if okend < 0.9*vdd
  echo "error: bias_ok did not return after the supply dip"
end
* bias_ok never rose on the ramp: a level far above any supply, so that
* the row fails
if tok_b = 0
  let vdd_okb = 99
end
echo "startup_ns = $&su"
echo "ok_avdd_v = $&vdd_okb"

* vcmi settling after the last phi1 rising edge, to 1 mV of its value at the end of phi1
let tr1 = 13.9025e-6
let tend = 13.995e-6
let k = n - 1
while t[k] > tend
  let k = k - 1
end
let vfin = v(xa.vcmi)[k]
let tset = tr1
let vpk = 0
while t[k] > tr1
  let dv = abs(v(xa.vcmi)[k] - vfin)
  if dv > vpk
    let vpk = dv
  end
  if tset = tr1
    if dv > 1e-3
      let tset = t[k]
    end
  end
  let k = k - 1
end
let set_ns = (tset - tr1)*1e9
let vpk_mv = vpk*1e3
echo "vcmi with the switched 2 pF load, 100 mV kick: peak step $&vpk_mv mV, settled to 1 mV in $&set_ns ns"
.endc

.end
