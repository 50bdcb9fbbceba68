* oe_timing bench: enable and disable times of the pin, high and low
* ============================================================================
* oe_timing.sp  oe edges into 2 pF with 1 kohm to the opposite rail
* ============================================================================
.include ../spice/gpio_out.sp
.include ../spice/count_header.sp

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
* oe rises at 5 ns and falls at 15 ns through 50 ohm with 100 ps edges. The
* input of 1 is high and that of 2 low, each through 50 ohm.
vvdd    vdd   0 {vdd}
vvddio  vddio 0 {vddio}
vsrc    src   0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
rsrc    src   oe 50
ra1     a1 vdd 50
ra2     a2 0   50
ven     ring_en 0 0

* ----------------------------------------------------------------------------
* Devices and loads
* ----------------------------------------------------------------------------
* Logic datasheets state these times into 2 pF with 1 kohm to the rail
* opposite the driven level, which the pad cell's ESD diodes join here.
xdut1   a1 oe ring_en pad1 ret1 vdd vddio 0 gpio_out
xdut2   a2 oe ring_en pad2 ret2 vdd vddio 0 gpio_out
cpin1   pad1 0 2p
cpin2   pad2 0 2p
rpull1  pad1 0     1k
rpull2  pad2 vddio 1k
xesdp1  vddio pad1 0 diodevdd_2kv
xesdn1  vddio pad1 0 diodevss_2kv
xesdp2  vddio pad2 0 diodevdd_2kv
xesdn2  vddio pad2 0 diodevss_2kv
xhdr    ring_en vdd vcount 0 count_header
xring1  half1 ret1 0 0 vcount 0 sg13g2_dfrbpq_1
xring2  half2 ret2 0 0 vcount 0 sg13g2_dfrbpq_1

* The times are read from pin crossings interpolated between time points,
* which lie along a smooth edge. Against a 10 ps cap, 20 ps moved none of
* them by more than 2 ps at tt.
.control
tran 20p 25n 0 20p
set wr_singlescale
set wr_vecnames
wrdata oe_timing.dat oe pad1 pad2
echo "vdd $&vdd_level" > oe_timing.par
echo "vddio $&vddio_level" >> oe_timing.par
.endc
.end
