* startup bench: pin state over supply ramps in every order
* ============================================================================
* startup.sp  eight supply sequences, one device each
* ============================================================================
.include ../spice/gpio_out.sp

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Fast ramps, 50 ns
* ----------------------------------------------------------------------------
* Early supplies ramp over 10 to 60 ns and late ones over 110 to 160 ns.
.param early=10n late=110n ramp=50n
vvdd1    vdd1   0 pwl(0 0 {early} 0 {early+ramp} {vdd})
vvddio1  vddio1 0 pwl(0 0 {late}  0 {late+ramp}  {vddio})
vvdd2    vdd2   0 pwl(0 0 {early} 0 {early+ramp} {vdd})
vvddio2  vddio2 0 pwl(0 0 {late}  0 {late+ramp}  {vddio})
vvdd3    vdd3   0 pwl(0 0 {late}  0 {late+ramp}  {vdd})
vvddio3  vddio3 0 pwl(0 0 {early} 0 {early+ramp} {vddio})
vvdd4    vdd4   0 pwl(0 0 {late}  0 {late+ramp}  {vdd})
vvddio4  vddio4 0 pwl(0 0 {early} 0 {early+ramp} {vddio})
vvdd5    vdd5   0 0
vvddio5  vddio5 0 pwl(0 0 {early} 0 {early+ramp} {vddio})

* ----------------------------------------------------------------------------
* Slow ramps, 10 us and 1 ms
* ----------------------------------------------------------------------------
vvdd6    vdd6   0 0
vvddio6  vddio6 0 pwl(0 0 1u 0 11u {vddio})
vvdd7    vdd7   0 0
vvddio7  vddio7 0 pwl(0 0 1u 0 1001u {vddio})
vvdd8    vdd8   0 pwl(0 0 1u 0 11u {vdd})
vvddio8  vddio8 0 pwl(0 0 20u 0 1020u {vddio})

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------
* Inputs are tied low through 50 ohm, or high to their own vdd on 2 and 4.
* Every pin carries the pad cell's ESD diodes and 2 pF. A vdd that moves while
* vddio is up is in the brownout_ramp and brownout_loss benches.
rsrc1   a1 0     50
rsrc2   a2 vdd2  50
rsrc3   a3 0     50
rsrc4   a4 vdd4  50
rsrc5   a5 0     50
rsrc6   a6 0     50
rsrc7   a7 0     50
rsrc8   a8 0     50

xdut1   a1 vdd1 0 pad1 ret1 vdd1 vddio1 0 gpio_out
xdut2   a2 vdd2 0 pad2 ret2 vdd2 vddio2 0 gpio_out
xdut3   a3 vdd3 0 pad3 ret3 vdd3 vddio3 0 gpio_out
xdut4   a4 vdd4 0 pad4 ret4 vdd4 vddio4 0 gpio_out
xdut5   a5 vdd5 0 pad5 ret5 vdd5 vddio5 0 gpio_out
xdut6   a6 vdd6 0 pad6 ret6 vdd6 vddio6 0 gpio_out
xdut7   a7 vdd7 0 pad7 ret7 vdd7 vddio7 0 gpio_out
xdut8   a8 vdd8 0 pad8 ret8 vdd8 vddio8 0 gpio_out

cpin1   pad1  0 2p
cpin2   pad2  0 2p
cpin3   pad3  0 2p
cpin4   pad4  0 2p
cpin5   pad5  0 2p
cpin6   pad6  0 2p
cpin7   pad7  0 2p
cpin8   pad8  0 2p

xesdp1  vddio1  pad1  0 diodevdd_2kv
xesdn1  vddio1  pad1  0 diodevss_2kv
xesdp2  vddio2  pad2  0 diodevdd_2kv
xesdn2  vddio2  pad2  0 diodevss_2kv
xesdp3  vddio3  pad3  0 diodevdd_2kv
xesdn3  vddio3  pad3  0 diodevss_2kv
xesdp4  vddio4  pad4  0 diodevdd_2kv
xesdn4  vddio4  pad4  0 diodevss_2kv
xesdp5  vddio5  pad5  0 diodevdd_2kv
xesdn5  vddio5  pad5  0 diodevss_2kv
xesdp6  vddio6  pad6  0 diodevdd_2kv
xesdn6  vddio6  pad6  0 diodevss_2kv
xesdp7  vddio7  pad7  0 diodevdd_2kv
xesdn7  vddio7  pad7  0 diodevss_2kv
xesdp8  vddio8  pad8  0 diodevdd_2kv
xesdn8  vddio8  pad8  0 diodevss_2kv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* With the default tolerances runs stopped on a timestep too small in a pad
* diode at fs, -40 C. The tolerances are 0.1 nA and 0.1 mV, and every node
* has 1 Tohm to ground, which carries 3.6 pA at most. Each time point may
* take 500 Newton iterations (ngspice's itl4, 10 by default). With the
* hysteretic detector the planted fault nor_series_missing stopped at tt and
* ss_cold again, and trtol=1, which keeps the step short ahead of a flip,
* lets it run.
.option abstol=1e-10 vntol=1e-4 rshunt=1e12 itl4=500 trtol=1

* The step is capped at 80 ns. With a cap of 1 us, events inside the slow
* ramps arrived within one long step and the run stopped on a timestep too
* small. Caps of 250 and 500 ns stopped the same way at fs, 1.32 V, -40 C and
* 3.6 V, inside the 10 us vddio ramp. With 100 ns and 100 iterations a point,
* the planted fault nor_series_missing stopped in a pad diode inside that
* ramp at tt and ss_cold.
*
* Times are written with 16 digits. At the end of the 1 ms ramp ngspice
* takes steps far below a picosecond, which print as one time with the
* default digits and stop the waveform reader.
.control
set numdgt=15
tran 1u 1200u 0 80n uic

* vddio current of a pin left without vdd
meas tran iq_vdd_off find i(vvddio7) at=1199u
let iq_vdd_off_ua = -iq_vdd_off * 1e6
print iq_vdd_off_ua

set wr_singlescale
set wr_vecnames
wrdata startup.dat pad1 pad2 pad3 pad4 pad5 pad6 pad7 pad8
echo "vdd $&vdd_level" > startup.par
echo "vddio $&vddio_level" >> startup.par
echo "n 8" >> startup.par
echo "expect_1 0"      >> startup.par
echo "at_1_ns 260"     >> startup.par
echo "low_1 1"         >> startup.par
echo "expect_2 1"      >> startup.par
echo "at_2_ns 260"     >> startup.par
echo "low_2 0"         >> startup.par
echo "expect_3 0"      >> startup.par
echo "at_3_ns 260"     >> startup.par
echo "low_3 1"         >> startup.par
echo "expect_4 1"      >> startup.par
echo "at_4_ns 260"     >> startup.par
echo "low_4 0"         >> startup.par
echo "expect_5 0"      >> startup.par
echo "at_5_ns 1199000" >> startup.par
echo "low_5 1"         >> startup.par
echo "expect_6 0"      >> startup.par
echo "at_6_ns 1199000" >> startup.par
echo "low_6 1"         >> startup.par
echo "expect_7 0"      >> startup.par
echo "at_7_ns 1199000" >> startup.par
echo "low_7 1"         >> startup.par
echo "expect_8 0"      >> startup.par
echo "at_8_ns 1199000" >> startup.par
echo "low_8 1"         >> startup.par
.endc
.end
