swecal stage: calibration, zero-input conversions and a 1 V step
* ---------------------------------------------------------------------------
* stage.sp  Whole circuit with the trim logic in d_cosim
* ---------------------------------------------------------------------------

.include $ROOT/circuit/swecal_analog.spice
.include $ROOT/bench/stage_stimulus.inc
.include $ROOT/bench/stage_dut.inc
.include $ROOT/bench/modes_off.inc

* The charge tolerance is raised tenfold, because the many small internal
* nodes of the kit's MOS models held the step near 0.3 ns at every phase
* edge. reltol=1e-3 stopped the solver at fast_cold and turned the first
* decision of the search at slow_cold; 3e-4 took a fifth off the run time
* with the same codes at typ, slow_cold and the ten samples, and offsets
* within 1.7 uV of those with 1e-4 (design notes, section 10.14).
* Trapezoidal integration in place of gear took about a tenth off the run
* time with the same codes (section 3.8). The KLU solver took a sixth off
* again with the same figures (section 10.8).
.option method=trap reltol=3e-4 chgtol=1e-13 klu

* ---------------------------------------------------------------------------
* Supplies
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
tran 0.5n 15.11u 0 20n uic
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
