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
* Inputs are tied low through 50 ohm, or high to their own vdd on 2 and 4,
* and oe is tied to the pin's own vdd. Every pin carries the pad cell's ESD
* diodes, 2 pF and a board pull of 100 kohm, up on odd pins and down on even
* ones. A vdd that moves while vddio is up is in the brownout_ramp and
* brownout_loss benches.
rsrc1   a1 0     50
rsrc2   a2 vdd2  50
rsrc3   a3 0     50
rsrc4   a4 vdd4  50
rsrc5   a5 0     50
rsrc6   a6 0     50
rsrc7   a7 0     50
rsrc8   a8 0     50

xdut1   a1 vdd1 0 pad1 ret1 vdd1 vddio1  0 gpio_out
xdut2   a2 vdd2 0 pad2 ret2 vdd2 vddio2  0 gpio_out
xdut3   a3 vdd3 0 pad3 ret3 vdd3 vddio3  0 gpio_out
xdut4   a4 vdd4 0 pad4 ret4 vdd4 vddio4  0 gpio_out
xdut5   a5 vdd5 0 pad5 ret5 vdd5 vddio5  0 gpio_out
xdut6   a6 vdd6 0 pad6 ret6 vdd6 vddio6  0 gpio_out
xdut7   a7 vdd7 0 pad7 ret7 vdd7 vddio7 0 gpio_out
xdut8   a8 vdd8 0 pad8 ret8 vdd8 vddio8  0 gpio_out

cpin1   pad1  0 2p
cpin2   pad2  0 2p
cpin3   pad3  0 2p
cpin4   pad4  0 2p
cpin5   pad5  0 2p
cpin6   pad6  0 2p
cpin7   pad7  0 2p
cpin8   pad8  0 2p

rpull1  pad1  vddio1  100k
rpull2  pad2  0       100k
rpull3  pad3  vddio3  100k
rpull4  pad4  0       100k
rpull5  pad5  vddio5  100k
rpull6  pad6  0       100k
rpull7  pad7  vddio7 100k
rpull8  pad8  0       100k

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
xesdp7  vddio7 pad7  0 diodevdd_2kv
xesdn7  vddio7 pad7  0 diodevss_2kv
xesdp8  vddio8  pad8  0 diodevdd_2kv
xesdn8  vddio8  pad8  0 diodevss_2kv

* ----------------------------------------------------------------------------
* Reference nodes
* ----------------------------------------------------------------------------
* The pin's pull, 2 pF, its 100 fF of wire and the diodes, without the IP
cref1   ref1  0 2.1p
cref2   ref2  0 2.1p
cref3   ref3  0 2.1p
cref4   ref4  0 2.1p
cref5   ref5  0 2.1p
cref6   ref6  0 2.1p
cref7   ref7  0 2.1p
cref8   ref8  0 2.1p

rref1   ref1  vddio1  100k
rref2   ref2  0       100k
rref3   ref3  vddio3  100k
rref4   ref4  0       100k
rref5   ref5  vddio5  100k
rref6   ref6  0       100k
rref7   ref7  vddio7  100k
rref8   ref8  0       100k

xrefp1  vddio1  ref1  0 diodevdd_2kv
xrefn1  vddio1  ref1  0 diodevss_2kv
xrefp2  vddio2  ref2  0 diodevdd_2kv
xrefn2  vddio2  ref2  0 diodevss_2kv
xrefp3  vddio3  ref3  0 diodevdd_2kv
xrefn3  vddio3  ref3  0 diodevss_2kv
xrefp4  vddio4  ref4  0 diodevdd_2kv
xrefn4  vddio4  ref4  0 diodevss_2kv
xrefp5  vddio5  ref5  0 diodevdd_2kv
xrefn5  vddio5  ref5  0 diodevss_2kv
xrefp6  vddio6  ref6  0 diodevdd_2kv
xrefn6  vddio6  ref6  0 diodevss_2kv
xrefp7  vddio7  ref7  0 diodevdd_2kv
xrefn7  vddio7  ref7  0 diodevss_2kv
xrefp8  vddio8  ref8  0 diodevdd_2kv
xrefn8  vddio8  ref8  0 diodevss_2kv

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

* The step is capped at 200 ns while a supply moves, up to 1020 us, and at
* a fiftieth of the run, 24 us, over the settled end. Without TMAX ngspice
* caps the step at TSTEP, and at a fiftieth of the run once nostepsizelimit
* is set, so the run stops at 1020 us and resumes with it set. With the
* 24 us cap from 25 us on, the run at ff_cold stopped on a timestep too small
* at 114 us, inside the 1 ms ramps. Caps of 250 and 500 ns once stopped at
* fs, 1.32 V, -40 C and 3.6 V inside the 10 us vddio ramp, before each time
* point could take 500 Newton iterations and before trtol=1.
*
* Times are written with 16 digits. At the end of the 1 ms ramp ngspice
* takes steps far below a picosecond, which print as one time with the
* default digits and stop the waveform reader.
.control
set numdgt=15
stop when time > 1020u
tran 200n 1200u uic
delete all
set nostepsizelimit
resume

* pg is read only above 1.0 V of vddio. Below it pg lags vddio by up to
* 0.35 V on a 50 ns ramp, while the output PMOS is still off.
let pgdrop1 = (v(vddio1) - v(xdut1.pg)) * (v(vddio1) gt 1.0)
let pgdrop2 = (v(vddio2) - v(xdut2.pg)) * (v(vddio2) gt 1.0)
let pgdrop3 = (v(vddio3) - v(xdut3.pg)) * (v(vddio3) gt 1.0)
let pgdrop4 = (v(vddio4) - v(xdut4.pg)) * (v(vddio4) gt 1.0)
let pgdrop5 = (v(vddio5) - v(xdut5.pg)) * (v(vddio5) gt 1.0)
let pgdrop6 = (v(vddio6) - v(xdut6.pg)) * (v(vddio6) gt 1.0)
let pgdrop7 = (v(vddio7) - v(xdut7.pg)) * (v(vddio7) gt 1.0)
let pgdrop8 = (v(vddio8) - v(xdut8.pg)) * (v(vddio8) gt 1.0)
let ng1 = v(xdut1.ng)
let ng2 = v(xdut2.ng)
let ng3 = v(xdut3.ng)
let ng4 = v(xdut4.ng)
let ng5 = v(xdut5.ng)
let ng6 = v(xdut6.ng)
let ng7 = v(xdut7.ng)
let ng8 = v(xdut8.ng)
let dist1 = abs(v(pad1) - v(ref1))
let dist2 = abs(v(pad2) - v(ref2))
let dist3 = abs(v(pad3) - v(ref3))
let dist4 = abs(v(pad4) - v(ref4))
let dist5 = abs(v(pad5) - v(ref5))
let dist6 = abs(v(pad6) - v(ref6))
let dist7 = abs(v(pad7) - v(ref7))
let dist8 = abs(v(pad8) - v(ref8))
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
let flag4 = v(xdut4.vdd_low) - v(vddio4) / 2
let up4 = v(vddio4) - 0.9 * vddio_level
let below4 = (flag4 + up4 - abs(flag4 - up4)) / 2
let flag5 = v(xdut5.vdd_low) - v(vddio5) / 2
let up5 = v(vddio5) - 0.9 * vddio_level
let below5 = (flag5 + up5 - abs(flag5 - up5)) / 2
let flag6 = v(xdut6.vdd_low) - v(vddio6) / 2
let up6 = v(vddio6) - 0.9 * vddio_level
let below6 = (flag6 + up6 - abs(flag6 - up6)) / 2
let flag7 = v(xdut7.vdd_low) - v(vddio7) / 2
let up7 = v(vddio7) - 0.9 * vddio_level
let below7 = (flag7 + up7 - abs(flag7 - up7)) / 2
let flag8 = v(xdut8.vdd_low) - v(vddio8) / 2
let up8 = v(vddio8) - 0.9 * vddio_level
let below8 = (flag8 + up8 - abs(flag8 - up8)) / 2

* Pins 3 and 4 are read at 600 ns, since the enable follows vdd by up to
* 160 ns (ss_hot). Their pulls are still charging them at the release, so
* their reference nodes are written too.
set wr_singlescale
set wr_vecnames
wrdata startup.dat pad1 pgdrop1 ng1 dist1 below1 pad2 pgdrop2 ng2 dist2 below2
+ pad3 pgdrop3 ng3 dist3 below3 pad4 pgdrop4 ng4 dist4 below4
+ pad5 pgdrop5 ng5 dist5 below5 pad6 pgdrop6 ng6 dist6 below6
+ pad7 pgdrop7 ng7 dist7 below7 pad8 pgdrop8 ng8 dist8 below8
+ ref3 ref4
echo "vdd $&vdd_level" > startup.par
echo "vddio $&vddio_level" >> startup.par
echo "n 8" >> startup.par
echo "expect_1 0"      >> startup.par
echo "at_1_ns 260"     >> startup.par
echo "expect_2 1"      >> startup.par
echo "at_2_ns 260"     >> startup.par
echo "expect_3 0"      >> startup.par
echo "at_3_ns 600"     >> startup.par
echo "released_3_from_ns 0" >> startup.par
echo "released_3_to_ns 110" >> startup.par
echo "moves_3 1"       >> startup.par
echo "expect_4 1"      >> startup.par
echo "at_4_ns 600"     >> startup.par
echo "released_4_from_ns 0" >> startup.par
echo "released_4_to_ns 110" >> startup.par
echo "moves_4 1"       >> startup.par
echo "released_5_from_ns 0" >> startup.par
echo "released_5_to_ns 1200000" >> startup.par
echo "released_6_from_ns 0" >> startup.par
echo "released_6_to_ns 1200000" >> startup.par
echo "released_7_from_ns 0" >> startup.par
echo "released_7_to_ns 1200000" >> startup.par
echo "expect_8 0"      >> startup.par
echo "at_8_ns 1199000" >> startup.par
.endc
.end
