* startup bench: pin state after each supply order
* ============================================================================
* startup.sp  five supply sequences, one device each
* ============================================================================
.include ../spice/gpio_out.sp

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Supply ramps
* ----------------------------------------------------------------------------
* Early supplies ramp over 10 to 60 ns and late ones over 110 to 160 ns. Pins
* are read 100 ns after both are up. The fifth device never gets vdd and is
* read 1 us after its vddio is up.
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
* Devices: input low on 1, 3 and 5, high on 2 and 4
* ----------------------------------------------------------------------------
rsrc1  a1 0    50
rsrc2  a2 vdd2 50
rsrc3  a3 0    50
rsrc4  a4 vdd4 50
rsrc5  a5 0    50
xdut1  a1 0 pad1 ret1 vdd1 vddio1 0 gpio_out
xdut2  a2 0 pad2 ret2 vdd2 vddio2 0 gpio_out
xdut3  a3 0 pad3 ret3 vdd3 vddio3 0 gpio_out
xdut4  a4 0 pad4 ret4 vdd4 vddio4 0 gpio_out
xdut5  a5 0 pad5 ret5 vdd5 vddio5 0 gpio_out
cpin1  pad1 0 2p
cpin2  pad2 0 2p
cpin3  pad3 0 2p
cpin4  pad4 0 2p
cpin5  pad5 0 2p

.control
tran 50p 1070n uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat pad1 pad2 pad3 pad4 pad5
echo "vdd $&vdd_level" > startup.par
echo "vddio $&vddio_level" >> startup.par
echo "n 5" >> startup.par
echo "expect_1 0" >> startup.par
echo "at_1_ns 260" >> startup.par
echo "expect_2 1" >> startup.par
echo "at_2_ns 260" >> startup.par
echo "expect_3 0" >> startup.par
echo "at_3_ns 260" >> startup.par
echo "expect_4 1" >> startup.par
echo "at_4_ns 260" >> startup.par
echo "expect_5 0" >> startup.par
echo "at_5_ns 1060" >> startup.par
.endc
.end
