Level shifter up, delay and swing into the latch strobe load
* ---------------------------------------------------------------------------
* shifter_delay.sp  level_up delay and output swing
* ---------------------------------------------------------------------------

* The KLU solver took about a fifth off the run time with the same figures
* (design notes, section 10.16).
.option method=gear reltol=1e-4 klu

* supplies
vavdd   avdd    0       {vdd}
vdvdd   dvdd    0       {dvdd}
vavss   avss    0       0

* logic edge through the standard-cell driver
vin     ins     0       pulse(0 {dvdd} 10n 0.2n 0.2n 20n 60n)
rin     ins     in_a    100
xbuf    in      in_a    dvdd avss sg13g2_buf_2

xdut    in      out     outb dvdd avdd avss level_up

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

* The latch strobe is the heaviest gate load on a shifter output. The
* complement gets an equal latch so that both edges see the same load.
vcm     cms     0       1.65
rcmp    cms     lin_p   10k
rcmn    cms     lin_n   10k
xlat_t  lin_p lin_n out  dec_t avdd avss latch
xlat_c  lin_p lin_n outb dec_c avdd avss latch
cw_out  out     avss    6f
cw_outb outb    avss    6f

.control
save v(in) v(out) v(outb) v(avdd) v(dvdd)
tran 5p 50n 0 5p

let vh = v(avdd)[0]/2
let vl = v(dvdd)[0]/2
let lim = 1

* input crossings
let tir = vecmin(time + lim*(1 - (v(in) ge vl)))
let tif = vecmin(time + lim*(1 - ((time ge tir + 1n) and (v(in) le vl))))

* output crossings after each input edge
let tor = vecmin(time + lim*(1 - ((time ge tir) and (v(out) ge vh))))
let tof = vecmin(time + lim*(1 - ((time ge tif) and (v(out) le vh))))
let tbf = vecmin(time + lim*(1 - ((time ge tir) and (v(outb) le vh))))
let tbr = vecmin(time + lim*(1 - ((time ge tif) and (v(outb) ge vh))))
let d1 = (tor - tir)*1e9
let d2 = (tof - tif)*1e9
let d3 = (tbf - tir)*1e9
let d4 = (tbr - tif)*1e9
echo "info out rise $&d1 ns, out fall $&d2 ns, outb fall $&d3 ns, outb rise $&d4 ns"
let worst = d1
if d2 > worst
  let worst = d2
end
if d3 > worst
  let worst = d3
end
if d4 > worst
  let worst = d4
end

* settled levels late in each half period
let high = (time ge 28n) and (time le 30n)
let low = (time ge 48n) and (time le 50n)
let vhigh = vecmin(v(out) + 10*(1 - high))
let vlow = vecmax(v(out) - 10*(1 - low))
let swing = vhigh - vlow

echo "delay_ns = $&worst"
echo "swing_v = $&swing"
.endc

.end
