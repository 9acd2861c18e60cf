swecal powerup: calibration from a supply ramp, or through a supply dip
* ---------------------------------------------------------------------------
* powerup.sp  Whole-circuit power-up and mid-search supply dip
* ---------------------------------------------------------------------------

.include $ROOT/circuit/swecal_analog.spice
.include $ROOT/bench/powerup_stimulus.inc
.include $ROOT/bench/stage_dut.inc
.include $ROOT/bench/modes_off.inc

.option reltol=1e-4 chgtol=1e-13

* ---------------------------------------------------------------------------
* Supply cases
* ---------------------------------------------------------------------------

* mode 0: AVDD ramps from zero over 10 us with rst_n low, and rst_n is
*         released at 10.5 us, once AVDD has passed 3.0 V at every corner
* mode 1: AVDD is up at 0.4 us and rst_n released at 0.5 us as in the stage
*         bench, then AVDD dips to 1.2 V from 6.5 us to 7.5 us, in the
*         third bit of the search, and recovers
.param ramp_end  = {mode == 0 ? 10.2u : 0.4u}
.param release   = {mode == 0 ? 10.5u : 0.5u}
.param dip_level = {mode == 0 ? vdd : 1.2}

vavdd  avdd_src 0 pwl(0 0 0.2u 0 {ramp_end} {vdd} 6.5u {vdd} 6.55u {dip_level} 7.5u {dip_level} 7.55u {vdd})
ravdd  avdd_src avdd 0.5
vdvdd  dvdd_src 0 pwl(0 0 0.1u {dvdd})
rdvdd  dvdd_src dvdd 0.5
vrstn  rstn_src 0 pwl(0 0 {release - 0.5n} 0 {release + 0.5n} {dvdd})
rrstn  rstn_src rstn 50

.control
save v(outp) v(outn) v(phi2_src) v(clk) v(rstn) v(done) v(avdd_src) v(bias_ok)
+    v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7)

* Same tolerances and step limit as the stage bench
set xtrtol=7
tran 0.5n 23.91u 0 20n uic

let vdiff = v(outp) - v(outn)
let phi2 = v(phi2_src)
let clk = v(clk)
let rstn = v(rstn)
let done = v(done)
let avdd = v(avdd_src)
let ready = v(bias_ok)
let trim0 = v(trim0)
let trim1 = v(trim1)
let trim2 = v(trim2)
let trim3 = v(trim3)
let trim4 = v(trim4)
let trim5 = v(trim5)
let trim6 = v(trim6)
let trim7 = v(trim7)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat vdiff phi2 clk rstn done avdd ready trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
.endc
.end
