Latch decisions for 1 mV inputs at the middle and the ends of the output range
* ---------------------------------------------------------------------------
* latch_check.sp  StrongARM latch decisions and decision delay
* ---------------------------------------------------------------------------

* The KLU solver took about a fifth off the run time with the same figures
* (design notes, section 10.16).
.option method=gear reltol=1e-4 klu

* supplies
vavdd   avdd    0       {vdd}
vdvdd   dvdd    0       {dvdd}
vavss   avss    0       0

* ---------------------------------------------------------------------------
* Strobe through the logic buffer and the shifter
* ---------------------------------------------------------------------------

* strobe rises at 100 ns and every 200 ns after, high for 100 ns
vstb    stbs    0       pulse(0 {dvdd} 100n 0.5n 0.5n 99.5n 200n)
rstb    stbs    stb_d   100
xbuf    stb_b   stb_d   dvdd avss sg13g2_buf_2
xup     stb_b   strobe  strobeb dvdd avdd avss level_up

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------

* One case each period, set as strobe falls: priming -1 mV, then +/-1 mV at
* 1.65 V, at 0.9 V and at 2.4 V common mode, then 2.4 V against 0.9 V both ways.
* The OTA output is modelled as 20 kOhm into its 0.4 pF node.
vinp    inps    0       pwl(0 1.6495 200n 1.6495 201n 1.6505 400n 1.6505 401n 1.6495
+                           600n 1.6495 601n 0.9005 800n 0.9005 801n 0.8995
+                           1000n 0.8995 1001n 2.4005 1200n 2.4005 1201n 2.3995
+                           1400n 2.3995 1401n 2.4 1600n 2.4 1601n 0.9)
vinn    inns    0       pwl(0 1.6505 200n 1.6505 201n 1.6495 400n 1.6495 401n 1.6505
+                           600n 1.6505 601n 0.8995 800n 0.8995 801n 0.9005
+                           1000n 0.9005 1001n 2.3995 1200n 2.3995 1201n 2.4005
+                           1400n 2.4005 1401n 0.9 1600n 0.9 1601n 2.4)
rinp    inps    outp    20k
rinn    inns    outn    20k
xcinp   outp    avss    cap_cmim w=16.3u l=16.3u
xcinn   outn    avss    cap_cmim w=16.3u l=16.3u

* ---------------------------------------------------------------------------
* DUT and its next stage
* ---------------------------------------------------------------------------

xdut    outp outn strobe decision_hv avdd avss latch
xdown   decision_hv decision dvdd avss level_down
xload   decision_nc decision dvdd avss sg13g2_inv_1

.control
save v(strobe) v(decision_hv) v(decision) v(outp) v(outn) v(avdd) v(dvdd)
* The step limit is 100 ps. 20 ps took four times as long and gave the same
* decisions with delays within 2%.
tran 20p 1.8u 0 100p

let vh = v(avdd)[0]/2
let vl = v(dvdd)[0]/2
let lim = 1
let worst = 0
let fails = 0

* case k: strobe rises at 200k + 100 ns, expected decision alternates
foreach k 1 2 3 4 5 6 7 8
  let t0 = $k*200e-9 + 90e-9
  let t1 = $k*200e-9 + 195e-9
  let win = (time ge t0) and (time le t1)
  let ts = vecmin(time + lim*(1 - (win and (v(strobe) ge vh))))
  let expect = $k - 2*floor($k/2)
  if expect = 1
    let td = vecmin(time + lim*(1 - (win and (time ge ts) and (v(decision_hv) ge vh))))
  else
    let td = vecmin(time + lim*(1 - (win and (time ge ts) and (v(decision_hv) le vh))))
  end
  let late = (time ge t1 - 5e-9) and (time le t1)
  let level = vecmax(v(decision_hv)*late)
  let decided = level ge vh
  let delay_ns = (td - ts)*1e9
  if decided ne expect
    let fails = fails + 1
  end
  if delay_ns > worst
    let worst = delay_ns
  end
  if expect = 1
    let tl = vecmin(time + lim*(1 - (win and (time ge td) and (v(decision) ge vl))))
  else
    let tl = vecmin(time + lim*(1 - (win and (time ge td) and (v(decision) le vl))))
  end
  let down_ns = (tl - td)*1e9
  let before = (time ge ts - 1e-9) and (time le ts)
  let dref = mean((v(outp) - v(outn))*before)/mean(before)
  let during = (time ge ts) and (time le td)
  let kick = vecmax(abs(v(outp) - v(outn) - dref)*during)*1e3
  echo "info case $k expected $&expect decided $&decided delay $&delay_ns ns, level_down $&down_ns ns, kickback before the decision $&kick mV"
  set dec$k = "$&decided"
end

* kickback over the whole strobe of the first 1.65 V case
let kwin = (time ge 300e-9) and (time le 395e-9)
let kick = vecmax(abs(v(outp) - v(outn) - 1e-3)*kwin)*1e3
echo "info kickback through the strobe at 1.65 V common mode $&kick mV"

echo "dec_mid_pos = $dec1"
echo "dec_mid_neg = $dec2"
echo "dec_low_pos = $dec3"
echo "dec_low_neg = $dec4"
echo "dec_high_pos = $dec5"
echo "dec_high_neg = $dec6"
echo "dec_wide_pos = $dec7"
echo "dec_wide_neg = $dec8"
echo "wrong_decisions = $&fails"
echo "delay_ns = $&worst"
.endc

.end
