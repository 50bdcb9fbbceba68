* brownout_loss bench: pin state while vdd is lost under vddio
* ============================================================================
* brownout_loss.sp  vdd loss under a standing vddio
* ============================================================================
.include ../spice/gpio_out.sp

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Both supplies are up by 60 ns and vdd falls to 0 over 40 to 50 us.
vvdd1    vdd1   0 pwl(0 0 10n 0 60n {vdd} 40u {vdd} 50u 0)
vvddio1  vddio1 0 pwl(0 0 10n 0 60n {vddio})
vvdd2    vdd2   0 pwl(0 0 10n 0 60n {vdd} 40u {vdd} 50u 0)
vvddio2  vddio2 0 pwl(0 0 10n 0 60n {vddio})

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------
* oe is tied to each pin's own vdd. The input of 1 is high with a pull-up
* and that of 2 low with a pull-down, so a released pin stays where it was
* driven, and an output device that turns on in the loss moves it.
rsrc1   a1 vdd1 50
rsrc2   a2 0    50

xdut1   a1 vdd1 0 pad1 ret1 vdd1 vddio1 0 gpio_out
xdut2   a2 vdd2 0 pad2 ret2 vdd2 vddio2 0 gpio_out

cpin1   pad1 0 2p
cpin2   pad2 0 2p
rpull1  pad1 vddio1 100k
rpull2  pad2 0      100k

xesdp1  vddio1 pad1 0 diodevdd_2kv
xesdn1  vddio1 pad1 0 diodevss_2kv
xesdp2  vddio2 pad2 0 diodevdd_2kv
xesdn2  vddio2 pad2 0 diodevss_2kv

* Reference nodes: the pin's pull, 2 pF, its 100 fF of wire and the diodes
cref1   ref1 0 2.1p
cref2   ref2 0 2.1p
rref1   ref1 vddio1 100k
rref2   ref2 0      100k
xrefp1  vddio1 ref1 0 diodevdd_2kv
xrefn1  vddio1 ref1 0 diodevss_2kv
xrefp2  vddio2 ref2 0 diodevdd_2kv
xrefn2  vddio2 ref2 0 diodevss_2kv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The shifter flips regeneratively part way up or down the vdd ramp, within
* a nanosecond, and runs stopped there on a timestep too small in a pad
* diode at some corners. Each time point may take 100 Newton iterations
* (ngspice's itl4, 10 by default), the voltage tolerance is 0.1 mV, and
* trtol=1 keeps the step short ahead of a flip. A stop depends on the whole
* sequence of steps. At fs, 1.32 V, -40 C and 3.6 V the loss stopped with a
* 5 ns cap and ran with 10 and 20 ns, and once the step was stretched where
* the supplies stand still, the run at ss_cold stopped at 134 ns until
* trtol=1 was set. The levels judged here are hundreds of millivolts.
.option abstol=1e-10 vntol=1e-4 itl4=100 trtol=1

* The step is capped at 2 ns while a supply moves (to 1 us, and from 39.5
* to 51 us) and at a fiftieth of the run, 2.42 us, where both stand still.
* Without TMAX ngspice caps the step at TSTEP, and at a fiftieth of the run
* once nostepsizelimit is set, so the run stops at each change and resumes
* with the other cap. The pins' 100 kohm pulls settle within 1 us.
.control
* supplies up
stop when time > 1u
tran 2n 121u uic

* vdd standing
delete all
set nostepsizelimit
stop when time > 39.5u
resume

* vdd lost
delete all
unset nostepsizelimit
stop when time > 51u
resume

* pins released
delete all
set nostepsizelimit
resume

* pg is read only above 1.0 V of vddio. Below it pg lags vddio by up to
* 0.35 V on a 50 ns ramp, while the output PMOS is still off.
let pgdrop1 = (v(vddio1) - v(xdut1.pg)) * (v(vddio1) gt 1.0)
let pgdrop2 = (v(vddio2) - v(xdut2.pg)) * (v(vddio2) gt 1.0)
let ng1 = v(xdut1.ng)
let ng2 = v(xdut2.ng)
let dist1 = abs(v(pad1) - v(ref1))
let dist2 = abs(v(pad2) - v(ref2))
* A pin counts as released where vdd_low is high once vddio is up. Below
* 90 % of vddio the detector's output does not yet follow vdd.
let flag1 = v(xdut1.vdd_low) - v(vddio1) / 2
let up1 = v(vddio1) - 0.9 * vddio_level
let below1 = (flag1 + up1 - abs(flag1 - up1)) / 2
let flag2 = v(xdut2.vdd_low) - v(vddio2) / 2
let up2 = v(vddio2) - 0.9 * vddio_level
let below2 = (flag2 + up2 - abs(flag2 - up2)) / 2
set wr_singlescale
set wr_vecnames
wrdata brownout_loss.dat pad1 pgdrop1 ng1 dist1 below1 pad2 pgdrop2 ng2 dist2 below2
echo "vdd $&vdd_level" > brownout_loss.par
echo "vddio $&vddio_level" >> brownout_loss.par
echo "n 2" >> brownout_loss.par
echo "expect_1 1"      >> brownout_loss.par
echo "at_1_ns 39000"   >> brownout_loss.par
echo "released_1_from_ns 50000" >> brownout_loss.par
echo "released_1_to_ns 121000" >> brownout_loss.par
echo "expect_2 0"      >> brownout_loss.par
echo "at_2_ns 39000"   >> brownout_loss.par
echo "released_2_from_ns 50000" >> brownout_loss.par
echo "released_2_to_ns 121000" >> brownout_loss.par
.endc
.end
