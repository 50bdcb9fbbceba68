* brownout bench: pin state while vdd ramps or is lost with vddio up
* ============================================================================
* brownout.sp  four vdd sequences under a standing vddio
* ============================================================================
.include ../spice/gpio_out.sp

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* On 1 and 2 vddio ramps over 1 to 11 us and vdd over 20 to 30 us. On 3 and 4
* both are up by 60 ns and vdd falls to 0 over 40 to 50 us. Pins are read at
* 120 us.
vvdd1    vdd1   0 pwl(0 0 20u 0 30u {vdd})
vvddio1  vddio1 0 pwl(0 0 1u 0 11u {vddio})
vvdd2    vdd2   0 pwl(0 0 20u 0 30u {vdd})
vvddio2  vddio2 0 pwl(0 0 1u 0 11u {vddio})
vvdd3    vdd3   0 pwl(0 0 10n 0 60n {vdd} 40u {vdd} 50u 0)
vvddio3  vddio3 0 pwl(0 0 10n 0 60n {vddio})
vvdd4    vdd4   0 pwl(0 0 10n 0 60n {vdd} 40u {vdd} 50u 0)
vvddio4  vddio4 0 pwl(0 0 10n 0 60n {vddio})

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------
* Inputs are high, tied to their own vdd, on 1 and 3, and low through 50 ohm
* on 2 and 4.
rsrc1   a1 vdd1 50
rsrc2   a2 0    50
rsrc3   a3 vdd3 50
rsrc4   a4 0    50

xdut1   a1 0 pad1 ret1 vdd1 vddio1 0 gpio_out
xdut2   a2 0 pad2 ret2 vdd2 vddio2 0 gpio_out
xdut3   a3 0 pad3 ret3 vdd3 vddio3 0 gpio_out
xdut4   a4 0 pad4 ret4 vdd4 vddio4 0 gpio_out

cpin1   pad1 0 2p
cpin2   pad2 0 2p
cpin3   pad3 0 2p
cpin4   pad4 0 2p

xesdp1  vddio1 pad1 0 diodevdd_2kv
xesdn1  vddio1 pad1 0 diodevss_2kv
xesdp2  vddio2 pad2 0 diodevdd_2kv
xesdn2  vddio2 pad2 0 diodevss_2kv
xesdp3  vddio3 pad3 0 diodevdd_2kv
xesdn3  vddio3 pad3 0 diodevss_2kv
xesdp4  vddio4 pad4 0 diodevdd_2kv
xesdn4  vddio4 pad4 0 diodevss_2kv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The shifter flips regeneratively part way up or down the vdd ramp, within
* a nanosecond, and runs stopped there on a timestep too small at some
* corners. The step is capped at 10 ns, the voltage tolerance is 0.1 mV and
* every node has 1 Tohm to ground, which carries 3.6 pA at most. The levels
* judged here are hundreds of millivolts.
.option abstol=1e-10 vntol=1e-4 rshunt=1e12

.control
tran 1u 121u 0 10n uic
set wr_singlescale
set wr_vecnames
wrdata brownout.dat pad1 pad2 pad3 pad4
echo "vdd $&vdd_level" > brownout.par
echo "vddio $&vddio_level" >> brownout.par
echo "n 4" >> brownout.par
echo "expect_1 1"    >> brownout.par
echo "at_1_ns 120000" >> brownout.par
echo "low_1 0"       >> brownout.par
echo "expect_2 0"    >> brownout.par
echo "at_2_ns 120000" >> brownout.par
echo "low_2 1"       >> brownout.par
echo "expect_3 0"    >> brownout.par
echo "at_3_ns 120000" >> brownout.par
echo "low_3 0"       >> brownout.par
echo "expect_4 0"    >> brownout.par
echo "at_4_ns 120000" >> brownout.par
echo "low_4 1"       >> brownout.par
.endc
.end
