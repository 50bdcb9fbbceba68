* brownout_fast bench: vdd losses against the detector's response time
* ============================================================================
* brownout_fast.sp  a 40 ns and a 400 ns loss of vdd under vddio
* ============================================================================
.include ../spice/gpio_out.sp

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Both supplies are up by 40 ns, and the pins are enabled by 200 ns at
* every corner. vdd falls to 0 in 5 ns at 250 ns and at 450 ns, stays there
* for 40 ns, which the detector does not see, and for 400 ns, in which it
* fires, and returns in 5 ns.
vvddio  vddio 0 pwl(0 0 20n {vddio})
vvdd    vdd   0 pwl(0 0 20n 0 40n {vdd} 250n {vdd} 255n 0 295n 0 300n {vdd}
+                     450n {vdd} 455n 0 855n 0 860n {vdd})

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------
* oe is tied to vdd, and both pins are pulled up. The input of 1 is high, so
* its pin may never move and its output NMOS may never turn on. The input
* of 2 is low, so its output PMOS may never turn on, and its NMOS must let
* go once the detector has fired.
rsrc1   a1 vdd 50
rsrc2   a2 0   50

xdut1   a1 vdd 0 pad1 ret1 vdd vddio 0 gpio_out
xdut2   a2 vdd 0 pad2 ret2 vdd vddio 0 gpio_out

cpin1   pad1 0 2p
cpin2   pad2 0 2p
rpull1  pad1 vddio 100k
rpull2  pad2 vddio 100k

xesdp1  vddio pad1 0 diodevdd_2kv
xesdn1  vddio pad1 0 diodevss_2kv
xesdp2  vddio pad2 0 diodevdd_2kv
xesdn2  vddio pad2 0 diodevss_2kv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The output gates are read from 230 ns, after power-up, and a glitch on
* them lasts half a nanosecond or more, so the cap is 100 ps.
.option trtol=1

.control
tran 100p 1000n 0 100p
let ng1 = v(xdut1.ng)
let ng2 = v(xdut2.ng)
let pgdrop2 = v(vddio) - v(xdut2.pg)
let vdd_low = v(xdut2.vdd_low)
set wr_singlescale
set wr_vecnames
wrdata brownout_fast.dat vdd vdd_low pad1 ng1 pad2 ng2 pgdrop2
echo "vdd $&vdd_level" > brownout_fast.par
echo "vddio $&vddio_level" >> brownout_fast.par
echo "from_ns 230" >> brownout_fast.par
echo "lost_ns 455" >> brownout_fast.par
echo "back_ns 855" >> brownout_fast.par
.endc
.end
