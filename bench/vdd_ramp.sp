* vdd_ramp bench: shifter nodes over slow vdd ramps under a standing vddio
* ============================================================================
* vdd_ramp.sp  vdd up and down over 1, 10 and 100 us
* ============================================================================
.include ../spice/gpio_out.sp

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* vddio is up by 1.5 us. vdd then rises and falls over 1 us from 3 us, over
* 10 us from 15 us and over 100 us from 45 us, and stays up and down for
* 5 us after each ramp.
vvdd    vdd   0 pwl(0 0 3u 0 4u {vdd} 9u {vdd} 10u 0
+                     15u 0 25u {vdd} 30u {vdd} 40u 0
+                     45u 0 145u {vdd} 150u {vdd} 250u 0)
vvddio  vddio 0 pwl(0 0 0.5u 0 1.5u {vddio})

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------
* oe is tied to vdd. The input of 1 is high with a pull-up and that of 2 low
* with a pull-down, so neither pin may move as vdd comes and goes.
rsrc1   a1 vdd 50
rsrc2   a2 0   50

xdut1   a1 vdd 0 pad1 ret1 vdd vddio 0 gpio_out
xdut2   a2 vdd 0 pad2 ret2 vdd vddio 0 gpio_out

cpin1   pad1 0 2p
cpin2   pad2 0 2p
rpull1  pad1 vddio 100k
rpull2  pad2 0     100k

xesdp1  vddio pad1 0 diodevdd_2kv
xesdn1  vddio pad1 0 diodevss_2kv
xesdp2  vddio pad2 0 diodevdd_2kv
xesdn2  vddio pad2 0 diodevss_2kv

* Reference nodes: the pin's pull, 2 pF, its 100 fF of wire and the diodes
cref1   ref1 0 2.1p
cref2   ref2 0 2.1p
rref1   ref1 vddio 100k
rref2   ref2 0     100k
xrefp1  vddio ref1 0 diodevdd_2kv
xrefn1  vddio ref1 0 diodevss_2kv
xrefp2  vddio ref2 0 diodevdd_2kv
xrefn2  vddio ref2 0 diodevss_2kv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* An oscillation of the shifter nodes has a period of a few nanoseconds, and
* the step control follows it once it starts, so the cap only bounds the step
* on the slow parts of the ramps. It is 50 ns, 60 mV of the 1 us ramp.
* Against a 20 ns cap it left the counts unchanged and moved the pin's
* distance from its reference by under 0.01 mV at the five corners. The
* tolerances are those of the brown-out benches, and trtol=1 keeps the step
* short ahead of a flip. With the default of 7 the run stopped on a timestep
* too small at ff_cold.
.option abstol=1e-10 vntol=1e-4 itl4=100 trtol=1

.control
tran 1u 256u 0 50n uic
let sa1 = v(xdut1.xcore.sa)
let sb1 = v(xdut1.xcore.sb)
let hold_a1 = v(xdut1.xcore.xlvl_hold_a)
let hold_b1 = v(xdut1.xcore.xlvl_hold_b)
let sa2 = v(xdut2.xcore.sa)
let sb2 = v(xdut2.xcore.sb)
let hold_a2 = v(xdut2.xcore.xlvl_hold_a)
let hold_b2 = v(xdut2.xcore.xlvl_hold_b)
* pg is read only above 1.0 V of vddio. Below it pg lags vddio by up to
* 0.35 V on a 50 ns ramp, while the output PMOS is still off.
let pgdrop1 = (v(vddio) - v(xdut1.pg)) * (v(vddio) gt 1.0)
let pgdrop2 = (v(vddio) - v(xdut2.pg)) * (v(vddio) gt 1.0)
let ng1 = v(xdut1.ng)
let ng2 = v(xdut2.ng)
let dist1 = abs(v(pad1) - v(ref1))
let dist2 = abs(v(pad2) - v(ref2))
* A pin counts as released where vdd_low is high once vddio is up. Below
* 90 % of vddio the detector's output does not yet follow vdd.
let flag1 = v(xdut1.vdd_low) - v(vddio) / 2
let up1 = v(vddio) - 0.9 * vddio_level
let below1 = (flag1 + up1 - abs(flag1 - up1)) / 2
let flag2 = v(xdut2.vdd_low) - v(vddio) / 2
let up2 = v(vddio) - 0.9 * vddio_level
let below2 = (flag2 + up2 - abs(flag2 - up2)) / 2
set wr_singlescale
set wr_vecnames
wrdata vdd_ramp.dat vdd pad1 sa1 sb1 hold_a1 hold_b1 pgdrop1 ng1 dist1 below1
+ pad2 sa2 sb2 hold_a2 hold_b2 pgdrop2 ng2 dist2 below2
echo "vdd $&vdd_level" > vdd_ramp.par
echo "vddio $&vddio_level" >> vdd_ramp.par
echo "ramps 3" >> vdd_ramp.par
echo "released_1_from_ns 0" >> vdd_ramp.par
echo "released_1_to_ns 3000" >> vdd_ramp.par
echo "released_2_from_ns 0" >> vdd_ramp.par
echo "released_2_to_ns 3000" >> vdd_ramp.par
echo "start_1_ns 3000"   >> vdd_ramp.par
echo "up_1_ns 9000"      >> vdd_ramp.par
echo "down_1_ns 15000"   >> vdd_ramp.par
echo "start_2_ns 15000"  >> vdd_ramp.par
echo "up_2_ns 30000"     >> vdd_ramp.par
echo "down_2_ns 45000"   >> vdd_ramp.par
echo "start_3_ns 45000"  >> vdd_ramp.par
echo "up_3_ns 150000"    >> vdd_ramp.par
echo "down_3_ns 255000"  >> vdd_ramp.par
.endc
.end
