swecal background: warm start, one background search and the conversions after it
* ---------------------------------------------------------------------------
* background.sp  Whole circuit through one background search
* ---------------------------------------------------------------------------

.include $ROOT/circuit/swecal_analog.spice
.include $ROOT/bench/background_stimulus.inc
.include $ROOT/bench/stage_dut.inc

* Solver settings of the stage bench (design notes, sections 3.8 and 10.14)
.option method=trap reltol=3e-4 chgtol=1e-13 klu

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

vavdd  avdd_src 0 pwl(0 0 0.1u 0 0.4u {vdd})
ravdd  avdd_src avdd 0.5
vdvdd  dvdd_src 0 pwl(0 0 0.1u {dvdd})
rdvdd  dvdd_src dvdd 0.5

* ---------------------------------------------------------------------------
* Mode inputs
* ---------------------------------------------------------------------------

* Loaded code 126 (0111 1110), one step below the start-up code
rcode7 code_in7 0        1k
rcode6 code_in6 dvdd_src 1k
rcode5 code_in5 dvdd_src 1k
rcode4 code_in4 dvdd_src 1k
rcode3 code_in3 dvdd_src 1k
rcode2 code_in2 dvdd_src 1k
rcode1 code_in1 dvdd_src 1k
rcode0 code_in0 0        1k
rrecal recal    0        1k

.control
save v(outp) v(outn) v(phi2_src) v(clk) v(rstn) v(done) v(busy) v(cal) v(idle) v(decision)
+    v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7)
* XSPICE devices cut trtol to 1. The default is restored, because d_cosim
* takes its inputs on accepted steps only.
set xtrtol=7

* A 5 ns step limit, a quarter of the stage bench's. At fast_hot the 20 ns
* limit stopped with three drawn blocks (timestep too small at 11.35 us) and
* the 10 ns limit with five (at 9.35 us, on phi2).
tran 0.5n 15.11u 0 5n uic
let vdiff = v(outp) - v(outn)
let common = 0.5 * (v(outp) + v(outn))
let phi2 = v(phi2_src)
let clk = v(clk)
let rstn = v(rstn)
let done = v(done)
let busy = v(busy)
let cal = v(cal)
let idle = v(idle)
let decision = v(decision)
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
wrdata background.dat vdiff common phi2 clk rstn done busy cal idle decision trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
.endc
.end
