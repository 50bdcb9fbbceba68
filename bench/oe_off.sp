* oe_off bench: disabled pin leakage and pin moves while a toggles
* ============================================================================
* oe_off.sp  four disabled pins, held and pulled
* ============================================================================
.include ../spice/gpio_out.sp
.include ../spice/count_header.sp

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
* oe is low throughout. a is low until 30 ns, high until 60 ns, and then
* toggles at 100 MHz until 120 ns.
vvdd    vdd   0 {vdd}
vvddio  vddio 0 {vddio}
vsrc    src   0 pwl(0 0 30n 0 30.1n {vdd} 60n {vdd} 60.1n 0)
vclk    clk   src pulse(0 {vdd} 65n 100p 100p 4.9n 10n 6)
rsrc    clk   a   50
roe     oe    0   50
ven     ring_en 0 0

* ----------------------------------------------------------------------------
* Devices and loads
* ----------------------------------------------------------------------------
* Pins 1 and 2 are held at 0 V and at vddio by sources that read the
* leakage, pins 3 and 4 carry 2 pF with 100 kohm to vss and to vddio. Every
* pin has the pad cell's ESD diodes.
xdut1   a oe ring_en pad1 ret1 vdd vddio 0 gpio_out
xdut2   a oe ring_en pad2 ret2 vdd vddio 0 gpio_out
xdut3   a oe ring_en pad3 ret3 vdd vddio 0 gpio_out
xdut4   a oe ring_en pad4 ret4 vdd vddio 0 gpio_out
vhold1  pad1 0     0
vhold2  pad2 vddio 0
cpin3   pad3 0 2p
cpin4   pad4 0 2p
rpull3  pad3 0     100k
rpull4  pad4 vddio 100k
xesdp1  vddio pad1 0 diodevdd_2kv
xesdn1  vddio pad1 0 diodevss_2kv
xesdp2  vddio pad2 0 diodevdd_2kv
xesdn2  vddio pad2 0 diodevss_2kv
xesdp3  vddio pad3 0 diodevdd_2kv
xesdn3  vddio pad3 0 diodevss_2kv
xesdp4  vddio pad4 0 diodevdd_2kv
xesdn4  vddio pad4 0 diodevss_2kv
xhdr    ring_en vdd vcount 0 count_header
xring1  half1 ret1 0 0 vcount 0 sg13g2_dfrbpq_1
xring2  half2 ret2 0 0 vcount 0 sg13g2_dfrbpq_1
xring3  half3 ret3 0 0 vcount 0 sg13g2_dfrbpq_1
xring4  half4 ret4 0 0 vcount 0 sg13g2_dfrbpq_1

* The leakage is a mean over the last 10 ns of each input level, and the
* pin moves are coupled charge from the input's edges, which the step control
* follows, so a cap of 250 ps resolves both.
.control
tran 250p 120n 0 250p
let ileak1 = i(vhold1)
let ileak2 = i(vhold2)
set wr_singlescale
set wr_vecnames
wrdata oe_off.dat a ileak1 ileak2 pad3 pad4
echo "vdd $&vdd_level" > oe_off.par
echo "vddio $&vddio_level" >> oe_off.par
echo "low_from_ns 20" >> oe_off.par
echo "low_to_ns 30" >> oe_off.par
echo "high_from_ns 50" >> oe_off.par
echo "high_to_ns 60" >> oe_off.par
.endc
.end
