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

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------
* The input of 1 is high, tied to its own vdd, and that of 2 is low through
* 50 ohm.
rsrc1   a1 vdd1 50
rsrc2   a2 0    50

xdut1   a1 vdd1 0 pad1 ret1 vdd1 vddio1 0 gpio_out
xdut2   a2 vdd2 0 pad2 ret2 vdd2 vddio2 0 gpio_out

cpin1   pad1 0 2p
cpin2   pad2 0 2p

xesdp1  vddio1 pad1 0 diodevdd_2kv
xesdn1  vddio1 pad1 0 diodevss_2kv
xesdp2  vddio2 pad2 0 diodevdd_2kv
xesdn2  vddio2 pad2 0 diodevss_2kv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The shifter flips regeneratively part way up or down the vdd ramp, within
* a nanosecond, and runs stopped there on a timestep too small in a pad
* diode at some corners. The step is capped at 2 ns, each time point may take
* 100 Newton iterations (ngspice's itl4, 10 by default), and the voltage
* tolerance is 0.1 mV. With the ramp and the loss in one deck the run
* stopped at sf, -40 C, 1.08 V and 3.6 V. A longer cap saves time but makes
* the stops unpredictable, because a stop depends on the whole sequence of
* steps. At fs, 1.32 V, -40 C and 3.6 V the vdd loss stopped with a 5 ns cap
* and ran with 10 and 20 ns, the ramp stopped with 20 ns, and at ss_cold the
* ramp stopped with 10 ns. The levels judged here are hundreds of millivolts.
* With the hysteretic detector the ramp stopped at ff_cold, and trtol=1,
* which keeps the step short ahead of the flip, lets it run.
.option abstol=1e-10 vntol=1e-4 itl4=100 trtol=1

.control
tran 1u 121u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata brownout_ramp.dat pad1 pad2
echo "vdd $&vdd_level" > brownout_ramp.par
echo "vddio $&vddio_level" >> brownout_ramp.par
echo "n 2" >> brownout_ramp.par
echo "expect_1 1"    >> brownout_ramp.par
echo "at_1_ns 120000" >> brownout_ramp.par
echo "low_1 0"       >> brownout_ramp.par
echo "expect_2 0"    >> brownout_ramp.par
echo "at_2_ns 120000" >> brownout_ramp.par
echo "low_2 1"       >> brownout_ramp.par
.endc
.end
