* delay bench: propagation delay, pin edges and dead time into 2 pF
* ============================================================================
* delay.sp  one rising and one falling pin edge into 2 pF
* ============================================================================
.include ../spice/gpio_out.sp
.include ../spice/count_header.sp

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Supplies and source
* ----------------------------------------------------------------------------
vvdd    vdd   0 {vdd}
vvddio  vddio 0 {vddio}
vsrc    src   0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
rsrc    src   a 50
ven     ring_en 0 0

* ----------------------------------------------------------------------------
* Device, pin load and counter input
* ----------------------------------------------------------------------------
* The pin carries the pad cell's ESD diodes besides the 2 pF load, and ret
* the counter's first flip-flop on its switched-off supply.
xdut    a vdd ring_en pad ret vdd vddio 0 gpio_out
cpin    pad 0 2p
xesd_p  vddio pad 0 diodevdd_2kv
xesd_n  vddio pad 0 diodevss_2kv
xhdr    ring_en vdd vcount 0 count_header
xring   half ret 0 0 vcount 0 sg13g2_dfrbpq_1

* The core is drawn, so its inner nets carry their extracted, flattened names.
* The step is capped at 10 ps, since dead time is read from gate crossings
* interpolated linearly between time points. Against 5 ps it moved the dead
* times at ff_cold by under 0.1 ps.
.control
tran 10p 22n 0 10p
let pg    = v(xdut.pg)
let ng    = v(xdut.ng)
let dp    = v(xdut.dp)
let dn    = v(xdut.dn)
let hold_a = v(xdut.xcore.xlvl_hold_a)
let hold_b = v(xdut.xcore.xlvl_hold_b)
let sa     = v(xdut.xcore.sa)
let sb     = v(xdut.xcore.sb)
set wr_singlescale
set wr_vecnames
wrdata delay.dat a pad pg ng dp dn hold_a hold_b sa sb
echo "vdd $&vdd_level" > delay.par
echo "vddio $&vddio_level" >> delay.par
.endc
.end
