* vdd_trip bench: trip levels of the vdd detector under a standing vddio
* ============================================================================
* vdd_trip.sp  vdd up and down slowly through the detector
* ============================================================================
.include ../spice/gpio_out.sp

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* vddio is up by 2 us. vdd then rises to its corner level over 3 to 23 us and
* falls back over 28 to 48 us, about 0.06 V/us, so the detector's few
* nanoseconds of regeneration move a trip level by well under a millivolt.
vvdd    vdd   0 pwl(0 0 3u 0 23u {vdd} 28u {vdd} 48u 0)
vvddio  vddio 0 pwl(0 0 1u 0 2u {vddio})

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------
* The input of 1 is low through 50 ohm and that of 2 is high, tied to vdd, so
* both in_buf outputs are read at the trip in both states.
rsrc1   a1 0   50
rsrc2   a2 vdd 50

xdut1   a1 0 pad1 ret1 vdd vddio 0 gpio_out
xdut2   a2 0 pad2 ret2 vdd vddio 0 gpio_out

cpin1   pad1 0 2p
cpin2   pad2 0 2p

xesdp1  vddio pad1 0 diodevdd_2kv
xesdn1  vddio pad1 0 diodevss_2kv
xesdp2  vddio pad2 0 diodevdd_2kv
xesdn2  vddio pad2 0 diodevss_2kv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The pin of 2 flips part way up and down the ramp. The tolerances are those
* of the brown-out benches, whose pins flip the same way, and trtol=1 keeps
* the step short ahead of the flip. The 5 ns cap moves vdd by 0.3 mV. With
* a 10 ns cap two of ten mismatch samples at ff_cold stopped on a timestep
* too small.
.option abstol=1e-10 vntol=1e-4 itl4=100 trtol=1

.control
tran 1u 50u 0 5n uic
let vdd_low1 = v(xdut1.xcore.vdd_low)
let vdd_low2 = v(xdut2.xcore.vdd_low)
let vdd_low_b1 = v(xdut1.xcore.vdd_low_b)
let vdd_low_b2 = v(xdut2.xcore.vdd_low_b)
let dn1 = v(xdut1.dn)
let dp1 = v(xdut1.dp)
let dn2 = v(xdut2.dn)
let dp2 = v(xdut2.dp)
set wr_singlescale
set wr_vecnames
wrdata vdd_trip.dat vdd vdd_low1 vdd_low2 vdd_low_b1 vdd_low_b2 dn1 dp1 dn2 dp2 pad1 pad2
echo "vdd $&vdd_level" > vdd_trip.par
echo "vddio $&vddio_level" >> vdd_trip.par
echo "from_ns 2500" >> vdd_trip.par
echo "top_ns 23000" >> vdd_trip.par
.endc
.end
