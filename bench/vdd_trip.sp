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
* vddio rises over 1 to 11 us, since a 1 us ramp stopped the run on a
* timestep too small at ff_cold. vdd then rises to its corner level over 13
* to 263 us and falls back over 268 to 518 us, about 5 mV/us. The detector's
* load charges det in some 200 ns on a falling vdd, which moves the falling
* trip by about a millivolt at this pace. A ramp of 20 us read 30 to 40 mV
* more hysteresis than this one.
vvdd    vdd   0 pwl(0 0 13u 0 263u {vdd} 268u {vdd} 518u 0)
vvddio  vddio 0 pwl(0 0 1u 0 11u {vddio})

* ----------------------------------------------------------------------------
* Device
* ----------------------------------------------------------------------------
* The input is low through 50 ohm, so the pin never flips and the run has no
* fast edge. The pin's flip at the release is in the vdd_ramp bench.
rsrc    a 0 50
xdut    a vdd 0 pad ret vdd vddio 0 gpio_out
cpin    pad 0 2p
xesdp   vddio pad 0 diodevdd_2kv
xesdn   vddio pad 0 diodevss_2kv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The step is capped at 50 ns, 0.24 mV of vdd, which moves a trip by less
* than a hundredth of the margin of its row. The turn of the trigger is
* regenerative, and the step control shortens the step through it. With a
* 50 ns cap and 100 Newton iterations a point, two of ten mismatch samples at
* ff_cold stopped on a timestep too small near the release. With 500 they
* run. The other tolerances are those of the brown-out benches.
.option abstol=1e-10 vntol=1e-4 itl4=500 trtol=1

.control
tran 10u 520u 0 50n uic
let vdd_low   = v(xdut.vdd_low)
let vdd_low_b = v(xdut.xcore.vdd_low_b)
let hold      = v(xdut.hold)
let dn = v(xdut.dn)
let dp = v(xdut.dp)
set wr_singlescale
set wr_vecnames
wrdata vdd_trip.dat vdd vdd_low vdd_low_b hold dn dp pad
echo "vdd $&vdd_level" > vdd_trip.par
echo "vddio $&vddio_level" >> vdd_trip.par
echo "from_ns 12000" >> vdd_trip.par
echo "top_ns 265000" >> vdd_trip.par
.endc
.end
