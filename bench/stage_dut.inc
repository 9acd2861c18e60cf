* ---------------------------------------------------------------------------
* stage_dut.inc  Stage, trim logic and loads of the whole-circuit benches
* ---------------------------------------------------------------------------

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
amode [code_in7 code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 code_load recal idle]
+     [d_code_in7 d_code_in6 d_code_in5 d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0
+      d_code_load d_recal d_idle] to_logic
actrl [d_code_in7 d_code_in6 d_code_in5 d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0
+      d_code_load d_recal d_idle d_bias_ok d_decision d_rstn d_clk]
+     [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_at_limit d_busy
+      d_done d_bias_pd d_strobe d_cal_reset d_cal d_round
+      d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] ctrl_model
aout  [d_done d_bias_pd d_strobe d_cal_reset d_cal d_round
+      d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+     [done bias_pd strobe cal_reset cal round
+      trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0] from_logic
abusy [d_busy] [busy] from_logic

* ---------------------------------------------------------------------------
* Stage and its next-stage load
* ---------------------------------------------------------------------------

xdut avdd 0 dvdd inp inn outp outn vcm phi1 phi1e phi2
+    trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 round cal cal_reset strobe bias_pd
+    decision bias_ok swecal_analog

* SAR input sampling capacitor of the next stage
xloadp outp 0 cap_cmim w=11.55u l=11.55u
xloadn outn 0 cap_cmim w=11.55u l=11.55u
