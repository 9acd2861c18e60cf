swecal stage: calibration, zero-input conversions and a 1 V step
* ---------------------------------------------------------------------------
* stage.sp  Whole circuit with the trim logic in d_cosim
* ---------------------------------------------------------------------------

.include $ROOT/circuit/swecal_analog.spice
.include $ROOT/bench/stage_stimulus.inc

* The charge tolerance is raised tenfold, because the many small internal
* nodes of the kit's MOS models held the step near 0.3 ns at every phase
* edge. reltol stays at 1e-4, since 1e-3 stopped the solver at fast_cold.
.option reltol=1e-4 chgtol=1e-13

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------

* The supplies ramp from zero under uic, because ngspice finds no operating
* point for the whole circuit. DVDD is up before AVDD ramps, so that every
* shifter input is defined when its latch gets a supply. Ramping both
* together left the 13 shifters and the latch to resolve from balance, and
* the solver stopped there at three corners.
* rst_n stays low until AVDD is at its final value.
vavdd  avdd_src 0 pwl(0 0 0.1u 0 0.4u {vdd})
ravdd  avdd_src avdd 0.5
vdvdd  dvdd_src 0 pwl(0 0 0.1u {dvdd})
rdvdd  dvdd_src dvdd 0.5
vvcm   vcm_src  0 1.65
rvcm   vcm_src  vcm 10

* ---------------------------------------------------------------------------
* Differential input around the reference
* ---------------------------------------------------------------------------

einp   inp_src vcm_src vin_diff 0  0.5
einn   inn_src vcm_src vin_diff 0 -0.5
rinp   inp_src inp 500
rinn   inn_src inn 500

* ---------------------------------------------------------------------------
* Trim logic
* ---------------------------------------------------------------------------

.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/swecal_ctrl_cosim"]
.model to_logic   adc_bridge in_low={0.3*dvdd} in_high={0.7*dvdd} rise_delay=0.1n fall_delay=0.1n
.model from_logic dac_bridge out_low=0 out_high={dvdd} t_rise=0.3n t_fall=0.3n

ain   [bias_ok decision rstn clk] [d_bias_ok d_decision d_rstn d_clk] to_logic
actrl [d_bias_ok d_decision d_rstn d_clk]
+     [d_done d_bias_pd d_strobe d_cal_reset d_cal d_round
+      d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] ctrl_model
aout  [d_done d_bias_pd d_strobe d_cal_reset d_cal d_round
+      d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+     [done bias_pd strobe cal_reset cal round
+      trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0] from_logic

* ---------------------------------------------------------------------------
* Stage and its next-stage load
* ---------------------------------------------------------------------------

xdut avdd 0 dvdd inp inn outp outn vcm phi1 phi1e phi2
+    trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 round cal cal_reset strobe bias_pd
+    decision bias_ok swecal_analog

* SAR input sampling capacitor of the next stage
xloadp outp 0 cap_cmim w=11.55u l=11.55u
xloadn outn 0 cap_cmim w=11.55u l=11.55u

.control
save v(outp) v(outn) v(phi2_src) v(clk) v(rstn) v(done) v(avdd_src) v(dvdd_src) v(vcm_src)
+    i(vavdd) i(vdvdd) i(vvcm) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7)
+    v(round) v(cal) v(bias_ok)
* XSPICE devices make ngspice cut trtol from 7 to 1, which more than
* doubles the run time. d_cosim hands inputs to the logic on accepted steps
* only, so the default is restored.
set xtrtol=7

* The step limit is 20 ns. The grid source of the stimulus holds it to 2 ns
* while the bias and the common mode start, where longer steps stopped the
* solver in a mismatch sample, and to 0.5 ns while the last step settles.
tran 0.5n 16.11u 0 20n uic
let vdiff = v(outp) - v(outn)
let phi2 = v(phi2_src)
let clk = v(clk)
let rstn = v(rstn)
let done = v(done)
let power = -(v(avdd_src)*i(vavdd) + v(dvdd_src)*i(vdvdd) + v(vcm_src)*i(vvcm))
let trim0 = v(trim0)
let trim1 = v(trim1)
let trim2 = v(trim2)
let trim3 = v(trim3)
let trim4 = v(trim4)
let trim5 = v(trim5)
let trim6 = v(trim6)
let trim7 = v(trim7)
let ready = v(bias_ok)
set wr_singlescale
set wr_vecnames
wrdata stage.dat vdiff phi2 clk rstn done power ready trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
.endc
.end
