swecal untrimmed: zero-input offset with the trim held at mid-scale
* ---------------------------------------------------------------------------
* untrimmed.sp  Stage offset at code 127 with rounding on
* ---------------------------------------------------------------------------

.include $ROOT/circuit/swecal_analog.spice
.include $ROOT/bench/untrimmed_stimulus.inc

* The charge tolerance is raised tenfold, because the many small internal
* nodes of the kit's MOS models hold the step short at every phase edge.
* Trapezoidal integration and reltol=3e-4, as in the stage bench (design
* notes, sections 3.8 and 10.14).
.option method=trap reltol=3e-4 chgtol=1e-13 klu

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------

* The supplies ramp from zero under uic, because ngspice finds no operating
* point for the whole circuit. DVDD is up before AVDD ramps, so that every
* shifter input is defined when its latch gets a supply. Ramping both
* together left the 13 shifters and the latch to resolve from balance, and
* the solver stopped there at three corners.
vavdd  avdd_src 0 pwl(0 0 0.1u 0 0.4u {vdd})
ravdd  avdd_src avdd 0.5
vdvdd  dvdd_src 0 pwl(0 0 0.1u {dvdd})
rdvdd  dvdd_src dvdd 0.5
vvcm   vcm_src  0 1.65
rvcm   vcm_src  vcm 10

einp   inp_src vcm_src vin_diff 0  0.5
einn   inn_src vcm_src vin_diff 0 -0.5
rinp   inp_src inp 500
rinn   inn_src inn 500

* ---------------------------------------------------------------------------
* Logic levels held by the bench: code 127, round on, normal sampling
* ---------------------------------------------------------------------------

rt7   trim7     0        1k
rt6   trim6     dvdd_src 1k
rt5   trim5     dvdd_src 1k
rt4   trim4     dvdd_src 1k
rt3   trim3     dvdd_src 1k
rt2   trim2     dvdd_src 1k
rt1   trim1     dvdd_src 1k
rt0   trim0     dvdd_src 1k
rrnd  round     dvdd_src 1k
rcal  cal       0        1k
rcrst cal_reset 0        1k
rstb  strobe    0        1k
rpd   bias_pd   0        1k

xdut avdd 0 dvdd inp inn outp outn vcm phi1 phi1e phi2
+    trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 round cal cal_reset strobe bias_pd
+    decision bias_ok swecal_analog

xloadp outp 0 cap_cmim w=11.55u l=11.55u
xloadn outn 0 cap_cmim w=11.55u l=11.55u
xdec   decision_load decision dvdd 0 sg13g2_buf_2
xok    bias_ok_load  bias_ok  dvdd 0 sg13g2_buf_2

.control
save v(outp) v(outn) v(phi2_src)
tran 0.5n 3.01u 0 2n uic
let vdiff = v(outp) - v(outn)
let phi2 = v(phi2_src)
set wr_singlescale
set wr_vecnames
wrdata untrimmed.dat vdiff phi2
.endc
.end
