* brownout_ramp bench: pin state while vdd ramps up under vddio
* ============================================================================
* brownout_ramp.sp  vdd ramp under a standing vddio
* ============================================================================
.include ../spice/gpio_out.sp

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* vddio ramps over 1 to 11 us and vdd over 20 to 30 us.
vvdd1    vdd1   0 pwl(0 0 20u 0 30u {vdd})
vvddio1  vddio1 0 pwl(0 0 1u 0 11u {vddio})
vvdd2    vdd2   0 pwl(0 0 20u 0 30u {vdd})
vvddio2  vddio2 0 pwl(0 0 1u 0 11u {vddio})
vvdd3    vdd3   0 pwl(0 0 20u 0 30u {vdd})
vvddio3  vddio3 0 pwl(0 0 1u 0 11u {vddio})

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------
* oe is tied to each pin's own vdd. The input of 1 is high with a pull-up,
* so the pin must not dip when the detector releases it, and that of 2 low
* with a pull-down, the mirror case. That of 3 is low with a pull-up, so the
* pin must fall once at the release.
rsrc1   a1 vdd1 50
rsrc2   a2 0    50
rsrc3   a3 0    50

xdut1   a1 vdd1 0 pad1 ret1 vdd1 vddio1 0 gpio_out
xdut2   a2 vdd2 0 pad2 ret2 vdd2 vddio2 0 gpio_out
xdut3   a3 vdd3 0 pad3 ret3 vdd3 vddio3 0 gpio_out

cpin1   pad1 0 2p
cpin2   pad2 0 2p
cpin3   pad3 0 2p
rpull1  pad1 vddio1 100k
rpull2  pad2 0      100k
rpull3  pad3 vddio3 100k

xesdp1  vddio1 pad1 0 diodevdd_2kv
xesdn1  vddio1 pad1 0 diodevss_2kv
xesdp2  vddio2 pad2 0 diodevdd_2kv
xesdn2  vddio2 pad2 0 diodevss_2kv
xesdp3  vddio3 pad3 0 diodevdd_2kv
xesdn3  vddio3 pad3 0 diodevss_2kv

* Reference nodes: the pin's pull, 2 pF, its 100 fF of wire and the diodes
cref1   ref1 0 2.1p
cref2   ref2 0 2.1p
cref3   ref3 0 2.1p
rref1   ref1 vddio1 100k
rref2   ref2 0      100k
rref3   ref3 vddio3 100k
xrefp1  vddio1 ref1 0 diodevdd_2kv
xrefn1  vddio1 ref1 0 diodevss_2kv
xrefp2  vddio2 ref2 0 diodevdd_2kv
xrefn2  vddio2 ref2 0 diodevss_2kv
xrefp3  vddio3 ref3 0 diodevdd_2kv
xrefn3  vddio3 ref3 0 diodevss_2kv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The shifter flips regeneratively part way up or down the vdd ramp, within
* a nanosecond, and runs stopped there on a timestep too small in a pad
* diode at some corners. Each time point may take 100 Newton iterations
* (ngspice's itl4, 10 by default) and the voltage tolerance is 0.1 mV. A
* stop depends on the whole sequence of steps. At fs, 1.32 V, -40 C and
* 3.6 V the ramp stopped with a 20 ns cap, and at ss_cold with 10 ns. With
* the hysteretic detector it stopped at ff_cold, and trtol=1, which keeps the
* step short ahead of the flip, lets it run. The levels judged here are
* hundreds of millivolts.
.option abstol=1e-10 vntol=1e-4 itl4=100 trtol=1

* The step is capped at 2 ns while a supply moves (to 11.5 us, and from
* 19.5 to 31 us) and at a fiftieth of the run, 2.42 us, where both stand
* still. Without TMAX ngspice caps the step at TSTEP, and at a fiftieth of
* the run once nostepsizelimit is set, so the run stops at each change and
* resumes with the other cap.
.control
* vddio up
stop when time > 11.5u
tran 2n 121u uic

* vddio standing
delete all
set nostepsizelimit
stop when time > 19.5u
resume

* vdd up
delete all
unset nostepsizelimit
stop when time > 31u
resume

* both standing
delete all
set nostepsizelimit
resume

* pg is read only above 1.0 V of vddio. Below it pg lags vddio by up to
* 0.35 V on a 50 ns ramp, while the output PMOS is still off.
let pgdrop1 = (v(vddio1) - v(xdut1.pg)) * (v(vddio1) gt 1.0)
let pgdrop2 = (v(vddio2) - v(xdut2.pg)) * (v(vddio2) gt 1.0)
let pgdrop3 = (v(vddio3) - v(xdut3.pg)) * (v(vddio3) gt 1.0)
let ng1 = v(xdut1.ng)
let ng2 = v(xdut2.ng)
let ng3 = v(xdut3.ng)
let dist1 = abs(v(pad1) - v(ref1))
let dist2 = abs(v(pad2) - v(ref2))
let dist3 = abs(v(pad3) - v(ref3))
* A pin counts as released where vdd_low is high once vddio is up. Below
* 90 % of vddio the detector's output does not yet follow vdd.
let flag1 = v(xdut1.vdd_low) - v(vddio1) / 2
let up1 = v(vddio1) - 0.9 * vddio_level
let below1 = (flag1 + up1 - abs(flag1 - up1)) / 2
let flag2 = v(xdut2.vdd_low) - v(vddio2) / 2
let up2 = v(vddio2) - 0.9 * vddio_level
let below2 = (flag2 + up2 - abs(flag2 - up2)) / 2
let flag3 = v(xdut3.vdd_low) - v(vddio3) / 2
let up3 = v(vddio3) - 0.9 * vddio_level
let below3 = (flag3 + up3 - abs(flag3 - up3)) / 2
set wr_singlescale
set wr_vecnames
wrdata brownout_ramp.dat pad1 pgdrop1 ng1 dist1 below1 pad2 pgdrop2 ng2 dist2 below2
+ pad3 pgdrop3 ng3 dist3 below3
echo "vdd $&vdd_level" > brownout_ramp.par
echo "vddio $&vddio_level" >> brownout_ramp.par
echo "n 3" >> brownout_ramp.par
echo "expect_1 1"      >> brownout_ramp.par
echo "at_1_ns 120000"  >> brownout_ramp.par
echo "moves_1 1"       >> brownout_ramp.par
echo "released_1_from_ns 0" >> brownout_ramp.par
echo "released_1_to_ns 20000" >> brownout_ramp.par
echo "expect_2 0"      >> brownout_ramp.par
echo "at_2_ns 120000"  >> brownout_ramp.par
echo "moves_2 1"       >> brownout_ramp.par
echo "released_2_from_ns 0" >> brownout_ramp.par
echo "released_2_to_ns 20000" >> brownout_ramp.par
echo "expect_3 0"      >> brownout_ramp.par
echo "at_3_ns 120000"  >> brownout_ramp.par
echo "moves_3 1"       >> brownout_ramp.par
echo "released_3_from_ns 0" >> brownout_ramp.par
echo "released_3_to_ns 20000" >> brownout_ramp.par
.endc
.end
