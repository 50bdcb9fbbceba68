Ring counter d_cosim smoke test
* ============================================================================
* cosim_smoke.sp  ring counter run through d_cosim on Icarus
* ============================================================================
* Run from the folder that holds ring_counter_cosim.vvp, because d_cosim
* opens the file relative to the working folder and ngspice lowers the case
* of the path.

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The reset synchroniser releases at the 40 ns clk edge, so start is placed
* around the 60 ns edge.
vclk    clk    0  pulse(0 1.2 0    20p 20p 4.98n 10n)
vrst    rst_n  0  pwl(0 0 25n 0 25.02n 1.2)
vstart  start  0  pwl(0 0 55n 0 55.02n 1.2 65n 1.2 65.02n 0)
vring   ring   0  pulse(0 1.2 0.3n 20p 20p 1.48n 3n)

* ----------------------------------------------------------------------------
* Counter
* ----------------------------------------------------------------------------
* Both adc_bridge thresholds are 0.6 V. A gap between them passes each edge
* through an unknown state, which Verilog takes as a second edge.
.model to_logic   adc_bridge  in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model to_analog  dac_bridge  out_low=0 out_high=1.2 out_undef=0.6 t_rise=1p t_fall=1p
.model counter    d_cosim     simulation="ivlng" sim_args=["ring_counter_cosim.vvp"]
+                             delay=1p

ain   [clk rst_n start ring] [clk_d rst_n_d start_d ring_d] to_logic
adut  [clk_d rst_n_d start_d ring_d]
+     [done_d code11_d code10_d code9_d code8_d code7_d code6_d
+      code5_d code4_d code3_d code2_d code1_d code0_d] counter
aout  [done_d code11_d code10_d code9_d code8_d code7_d code6_d
+      code5_d code4_d code3_d code2_d code1_d code0_d]
+     [done code11 code10 code9 code8 code7 code6
+      code5 code4 code3 code2 code1 code0] to_analog

.control
set num_threads=1
tran 10p 500n

* Code at the rising edge of done
let bits = (v(code0) gt 0.6) + 2 * (v(code1) gt 0.6) + 4 * (v(code2) gt 0.6)
+        + 8 * (v(code3) gt 0.6) + 16 * (v(code4) gt 0.6) + 32 * (v(code5) gt 0.6)
+        + 64 * (v(code6) gt 0.6) + 128 * (v(code7) gt 0.6)
+        + 256 * (v(code8) gt 0.6) + 512 * (v(code9) gt 0.6)
+        + 1024 * (v(code10) gt 0.6) + 2048 * (v(code11) gt 0.6)
meas tran tdone when v(done)=0.6 rise=1
meas tran code find bits when v(done)=0.6 rise=1
echo "code = $&code"
.endc

.end
