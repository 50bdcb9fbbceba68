* func bench: 32-bit pattern at 200 Mb/s, then the ring and its counter
* ============================================================================
* func.sp  pattern test and ring-oscillator delay code
* ============================================================================
.include ../spice/gpio_out.sp
.include ../spice/count_header.sp

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdd    vdd   0 {vdd}
vvddio  vddio 0 {vddio}

* ----------------------------------------------------------------------------
* Data: pattern 0xB3C5A18E, bit 0 first, 5 ns bits from 5 ns
* ----------------------------------------------------------------------------
vsrc    src   0 pwl( 0 0 10n 0 10.1n {vdd} 25n {vdd} 25.1n 0 40n 0 40.1n {vdd}
+       50n {vdd} 50.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0 80n 0 80.1n {vdd}
+       90n {vdd} 90.1n 0 95n 0 95.1n {vdd} 100n {vdd} 100.1n 0 115n 0 115.1n {vdd}
+       135n {vdd} 135.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0 160n 0
+       160.1n {vdd} 165n {vdd} 165.1n 0)
rsrc    src   a 50

* ----------------------------------------------------------------------------
* Ring test controls
* ----------------------------------------------------------------------------
* oe is low from 166 to 186 ns, so the ring closes at 170 ns on a released
* pin and must stay still until oe rises. Closing the ring also powers the
* counter, and reset is released at 172 ns. The reset synchroniser lets go at the clk edge at
* 185 ns, start is taken by the edge at 195 ns, so the 32-cycle window runs
* from 205 to 525 ns and done rises at 565 ns.
ven     en_src  0 pwl(0 0 170n 0 170.1n {vdd})
ren     en_src  ring_en 50
voe     oe_src  0 pwl(0 {vdd} 166n {vdd} 166.1n 0 186n 0 186.1n {vdd})
roe     oe_src  oe 50
vclk    clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk    clk_src clk 50
vrst    rst_src 0 pwl(0 0 172n 0 172.1n {vdd})
rrst    rst_src rst_n 50
vstart  st_src  0 pwl(0 0 191n 0 191.1n {vdd} 201n {vdd} 201.1n 0)
rstart  st_src  start 50

* ----------------------------------------------------------------------------
* Device, pin load and counter input
* ----------------------------------------------------------------------------
* The counter's logic runs in Icarus below, and ret also drives the first
* flip-flop of the kit's cells behind the counter's supply header as its load.
* A board pull sets the released pin.
xdut    a oe ring_en pad ret vdd vddio 0 gpio_out
cpin    pad 0 2p
rpull   pad 0 100k
xesd_p  vddio pad 0 diodevdd_2kv
xesd_n  vddio pad 0 diodevss_2kv
xhdr    ring_en vdd vcount 0 count_header
xring   half ret 0 0 vcount 0 sg13g2_dfrbpq_1

* ----------------------------------------------------------------------------
* Ring counter in Icarus
* ----------------------------------------------------------------------------
* Equal bridge thresholds, because an unknown state between two thresholds
* reaches the counter as an extra edge. Every delay is set, since XSPICE
* defaults to 1 ns.
.model to_logic  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1p t_fall=1p
.model counter   d_cosim simulation="ivlng" sim_args=["$ROOT/build/ring_counter_cosim.vvp"] delay=1p
ain     [clk rst_n start ret] [clk_d rst_n_d start_d ring_d] to_logic
acount  [clk_d rst_n_d start_d ring_d]
+       [done_d code11_d code10_d code9_d code8_d code7_d code6_d
+        code5_d code4_d code3_d code2_d code1_d code0_d] counter
aout    [done_d code11_d code10_d code9_d code8_d code7_d code6_d
+        code5_d code4_d code3_d code2_d code1_d code0_d]
+       [done code11 code10 code9 code8 code7 code6
+        code5 code4 code3 code2 code1 code0] to_analog

.control
tran 10p 580n
set wr_singlescale
set wr_vecnames
wrdata func.dat a pad ret done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
echo "vdd $&vdd_level" > func.par
echo "vddio $&vddio_level" >> func.par
echo "bit_ns 5" >> func.par
echo "t0_ns 5" >> func.par
echo "nbits 32" >> func.par
echo "pattern 3016073614" >> func.par
echo "still_from_ns 172" >> func.par
echo "still_to_ns 186" >> func.par
echo "ring_from_ns 210" >> func.par
echo "ring_to_ns 520" >> func.par
echo "window_ns 320" >> func.par
echo "read_ns 575" >> func.par
.endc
.end
