* delay bench: propagation delay, pin edges and dead time into 2 pF
* ============================================================================
* delay.sp  one rising and one falling pin edge into 2 pF
* ============================================================================
.include ../spice/gpio_out.sp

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
* Device and pin load
* ----------------------------------------------------------------------------
xdut    a ring_en pad ret vdd vddio 0 gpio_out
cpin    pad 0 2p

.control
tran 1p 22n
let pg    = v(xdut.pg)
let ng    = v(xdut.ng)
let dp    = v(xdut.dp)
let dn    = v(xdut.dn)
let arm   = v(xdut.xcore.arm)
let arm_b = v(xdut.xcore.arm_b)
let sa    = v(xdut.xcore.sa)
let sb    = v(xdut.xcore.sb)
set wr_singlescale
set wr_vecnames
wrdata delay.dat a pad pg ng dp dn arm arm_b sa sb
echo "vdd $&vdd_level" > delay.par
echo "vddio $&vddio_level" >> delay.par
.endc
.end
