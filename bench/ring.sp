* ring bench: free-running ring period and the derived delay code
* ============================================================================
* ring.sp  ring oscillator alone, period and ret_stage share
* ============================================================================
.include ../spice/gpio_out.sp
.include ../spice/count_header.sp

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* The ring closes at 2 ns from the pin-low state. Closing it at time zero
* would start the odd loop from its balanced operating point, where it can
* rest in the transient.
vvdd    vdd   0 {vdd}
vvddio  vddio 0 {vddio}
va      a     0 0
ven     en_src  0 pwl(0 0 2n 0 2.1n {vdd})
ren     en_src  ring_en 50

* ----------------------------------------------------------------------------
* Device, pin load and counter input
* ----------------------------------------------------------------------------
xdut    a vdd ring_en pad ret vdd vddio 0 gpio_out
cpin    pad 0 2p
xesd_p  vddio pad 0 diodevdd_2kv
xesd_n  vddio pad 0 diodevss_2kv
xhdr    ring_en vdd vcount 0 count_header
xring   half ret 0 0 vcount 0 sg13g2_dfrbpq_1

* The first two periods are left out of the measurement, and the rest give
* at least 20 periods of the slowest ring at the tester's condition.
.control
tran 10p 125n 0 10p
set wr_singlescale
set wr_vecnames
wrdata ring.dat pad ret
echo "vdd $&vdd_level" > ring.par
echo "vddio $&vddio_level" >> ring.par
echo "ring_from_ns 15" >> ring.par
echo "ring_to_ns 125" >> ring.par
echo "window_ns 10240" >> ring.par
.endc
.end
