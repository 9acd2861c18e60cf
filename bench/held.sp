swecal held: two conversions at a held trim code, -vin then +vin
* ---------------------------------------------------------------------------
* held.sp  Settled output at code 127 with rounding off
* ---------------------------------------------------------------------------

.include $ROOT/circuit/swecal_analog.spice
.include $ROOT/bench/held_stimulus.inc

.param vin=0.5

* The charge tolerance is raised tenfold, because the many small internal
* nodes of the kit's MOS models hold the step short at every phase edge.
* Trapezoidal integration and reltol=3e-4, as in the stage bench (design
* notes, sections 3.8 and 10.14).
.option method=trap reltol=3e-4 chgtol=1e-13 klu

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------

* DVDD is up before AVDD ramps, so that every shifter input is defined when
* its latch gets a supply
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
* Logic levels held by the bench: code 127, round off, normal sampling
* ---------------------------------------------------------------------------

rt7   trim7     0        1k
rt6   trim6     dvdd_src 1k
rt5   trim5     dvdd_src 1k
rt4   trim4     dvdd_src 1k
rt3   trim3     dvdd_src 1k
rt2   trim2     dvdd_src 1k
rt1   trim1     dvdd_src 1k
rt0   trim0     dvdd_src 1k
rrnd  round     0        1k
rcal  cal       0        1k
rcrst cal_reset 0        1k
rstb  strobe    0        1k
rpd   bias_pd   0        1k

xdut avdd 0 dvdd inp inn outp outn vcm phi1 phi1e phi2
+    trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 round cal cal_reset strobe bias_pd
+    decision bias_ok swecal_analog

* SAR input sampling capacitor of the next stage
xloadp outp 0 cap_cmim w=11.55u l=11.55u
xloadn outn 0 cap_cmim w=11.55u l=11.55u
xdec   decision_load decision dvdd 0 sg13g2_buf_2
xok    bias_ok_load  bias_ok  dvdd 0 sg13g2_buf_2

* The step limit stays at 2 ns for the whole record, because 10 ns stopped
* the solver at 0.68 us while the bias and the common mode start
.control
save v(outp) v(outn) v(phi2_src)
tran 0.5n 2.61u 0 2n uic
let vdiff = v(outp) - v(outn)
let phi2 = v(phi2_src)
set wr_singlescale
set wr_vecnames
wrdata held.dat vdiff phi2
.endc
.end
