* counter bench: kit-cell counter behind its header against the d_cosim counter
* ============================================================================
* counter_cells.sp  one 32-cycle window at the fastest ring
* ============================================================================
* The counter's cells are synthesised with a 32-cycle window for this run, so
* its count and synchroniser paths are those of the product and its window
* counter is 5 bits narrower. The same stimulus drives the Icarus counter.
.include ../spice/count_header.sp
.include ../build/ring_counter_cells_w32.sp

.param vdd=1.2 vddio=3.3 ring_ns=2.2
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
* ring_en powers the counter at 5 ns and reset is released at 22 ns. start
* is taken by the clk edge at 45 ns, so the window runs from 55 to 375 ns and
* done rises at 415 ns.
vvdd    vdd     0 {vdd}
ven     en_src  0 pwl(0 0 5n 0 5.1n {vdd})
ren     en_src  ring_en 50
vclk    clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk    clk_src clk 50
vrst    rst_src 0 pwl(0 0 22n 0 22.1n {vdd})
rrst    rst_src rst_n 50
vstart  st_src  0 pwl(0 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0)
rstart  st_src  start 50
vring   ring_src 0 pulse(0 {vdd} 3n 100p 100p {ring_ns*0.5n - 100p} {ring_ns*1n})
rring   ring_src ring 50

* ----------------------------------------------------------------------------
* Counter on the kit's cells behind count_header
* ----------------------------------------------------------------------------
xhdr    ring_en vdd vcount 0 count_header
xcount  clk rst_n start ring
+       c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 cdone vcount 0 ring_counter_cells

* ----------------------------------------------------------------------------
* The same counter in Icarus
* ----------------------------------------------------------------------------
.model to_logic  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1p t_fall=1p
.model counter   d_cosim simulation="ivlng" sim_args=["$ROOT/build/ring_counter_cosim.vvp"] delay=1p
ain     [clk rst_n start ring] [clk_d rst_n_d start_d ring_d] to_logic
acount  [clk_d rst_n_d start_d ring_d]
+       [done_d k11_d k10_d k9_d k8_d k7_d k6_d k5_d k4_d k3_d k2_d k1_d k0_d] counter
aout    [done_d k11_d k10_d k9_d k8_d k7_d k6_d k5_d k4_d k3_d k2_d k1_d k0_d]
+       [kdone k11 k10 k9 k8 k7 k6 k5 k4 k3 k2 k1 k0] to_analog

.control
tran 50p 430n
set wr_singlescale
set wr_vecnames
wrdata counter.dat cdone kdone c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11
echo "vdd $&vdd_level" > counter.par
echo "vddio $&vddio_level" >> counter.par
echo "read_ns 425" >> counter.par
.endc
.end
