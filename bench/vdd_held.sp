* vdd_held bench: pin current and state with vdd held still under a standing vddio
* ============================================================================
* vdd_held.sp  vdd in 50 mV steps and beside each detector trip
* ============================================================================
.include ../spice/gpio_out.sp

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* vddio is up by 1.5 us. From 2 us vdd takes 41 levels of 2 us, 0 to 1.0 V
* and back in 50 mV steps, then levels of 5 us beside the trips: 3, 1 and
* 0.1 mV under the rising trip, reached from 0 V, then 1.0 V, then 3, 1 and
* 0.1 mV over the falling trip, and 10, 30 and 60 mV under it. The detector
* draws most with vdd just short of a trip on the side it comes from, which
* for the falling trip is above it. Past a trip it has turned over and draws
* nothing more, but close to the fold it takes microseconds to decide.
* vdd is vstair plus vtrip, and vtrip carries the trips that the control
* script measures first. Each pin has its own vddio source, and the board
* pulls and the reference nodes have theirs.
* The points below were typed out by bench/vdd_held_levels.tcl.
vvddio1 vddio1 0 dc {vddio} pwl(0 0 0.5u 0 1.5u {vddio})
vvddio2 vddio2 0 dc {vddio} pwl(0 0 0.5u 0 1.5u {vddio})
vvddiob vddiob 0 dc {vddio} pwl(0 0 0.5u 0 1.5u {vddio})
vtrip   stair  0 dc 0 pwl(0 0)
vstair  vdd stair dc 0 pwl(0 0 2u 0
+ 2.01u 0 4.00u 0  4.01u 0.05 6.00u 0.05  6.01u 0.1 8.00u 0.1
+ 8.01u 0.15 10.00u 0.15  10.01u 0.2 12.00u 0.2  12.01u 0.25 14.00u 0.25
+ 14.01u 0.3 16.00u 0.3  16.01u 0.35 18.00u 0.35  18.01u 0.4 20.00u 0.4
+ 20.01u 0.45 22.00u 0.45  22.01u 0.5 24.00u 0.5  24.01u 0.55 26.00u 0.55
+ 26.01u 0.6 28.00u 0.6  28.01u 0.65 30.00u 0.65  30.01u 0.7 32.00u 0.7
+ 32.01u 0.75 34.00u 0.75  34.01u 0.8 36.00u 0.8  36.01u 0.85 38.00u 0.85
+ 38.01u 0.9 40.00u 0.9  40.01u 0.95 42.00u 0.95  42.01u 1 44.00u 1
+ 44.01u 0.95 46.00u 0.95  46.01u 0.9 48.00u 0.9  48.01u 0.85 50.00u 0.85
+ 50.01u 0.8 52.00u 0.8  52.01u 0.75 54.00u 0.75  54.01u 0.7 56.00u 0.7
+ 56.01u 0.65 58.00u 0.65  58.01u 0.6 60.00u 0.6  60.01u 0.55 62.00u 0.55
+ 62.01u 0.5 64.00u 0.5  64.01u 0.45 66.00u 0.45  66.01u 0.4 68.00u 0.4
+ 68.01u 0.35 70.00u 0.35  70.01u 0.3 72.00u 0.3  72.01u 0.25 74.00u 0.25
+ 74.01u 0.2 76.00u 0.2  76.01u 0.15 78.00u 0.15  78.01u 0.1 80.00u 0.1
+ 80.01u 0.05 82.00u 0.05  82.01u 0 84.00u 0  84.01u -0.003 89.00u -0.003
+ 89.01u -0.001 94.00u -0.001  94.01u -0.0001 99.00u -0.0001  99.01u 1 104.00u 1
+ 104.01u 0.003 109.00u 0.003  109.01u 0.001 114.00u 0.001  114.01u 0.0001 119.00u 0.0001
+ 119.01u -0.01 124.00u -0.01  124.01u -0.03 129.00u -0.03  129.01u -0.06 134.00u -0.06
+ )

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------
* The input of 1 is high, at vdd, and its pin is pulled to vddio. The input
* of 2 is low through 50 ohm, and its pin is pulled to vss. oe is at vdd on
* both.
rsrc1   a1 high 50
rsrc2   a2 0    50

xdut1   a1 high 0 pad1 ret1 vdd vddio1 0 gpio_out
xdut2   a2 high 0 pad2 ret2 vdd vddio2 0 gpio_out

* high follows vdd in the run and stays at 0 V in the sweeps that find the
* trips, so there the pins stay disabled and pin 1's shifter does not flip
* at the release. The sweeps then converge through both folds.
vlive   live 0 dc 0 pwl(0 1)
bhigh   high 0 v = v(vdd) * v(live)

cpin1   pad1 0 2p
cpin2   pad2 0 2p
xesdp1  vddio1 pad1 0 diodevdd_2kv
xesdn1  vddio1 pad1 0 diodevss_2kv
xesdp2  vddio2 pad2 0 diodevdd_2kv
xesdn2  vddio2 pad2 0 diodevss_2kv
rpull1  pad1 vddiob 100k
rpull2  pad2 0      100k

* ----------------------------------------------------------------------------
* Reference nodes
* ----------------------------------------------------------------------------
* Each pin's load without the IP, with the 100 fF of pin wire that gpio_out
* carries inside
cref1   ref1 0 2p
cwire1  ref1 0 100f
xesdpr1 vddiob ref1 0 diodevdd_2kv
xesdnr1 vddiob ref1 0 diodevss_2kv
rpullr1 ref1 vddiob 100k

cref2   ref2 0 2p
cwire2  ref2 0 100f
xesdpr2 vddiob ref2 0 diodevdd_2kv
xesdnr2 vddiob ref2 0 diodevss_2kv
rpullr2 ref2 0      100k

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The trips are found first, from sweeps of operating points of vdd, up
* from 0.4 V and down from 1.0 V, read where pin 1's vdd_low crosses
* vddio/2. Each trip is the last vdd of the fine sweep, 0.1 mV a step, that
* still held the state, so the fold lies less than one step beyond it. A
* ramp in time lags the fold by millivolts. At a fold the state jumps, and
* with the default of 50 iterations a point (itl2) the sweeps fell back on a
* transient that stopped on a timestep too small at tt and ff_hot.
* The step is capped at 50 ns, so that every settled span holds eight
* points or more. The tolerances are those of the brown-out benches, and
* trtol=1 keeps the step short ahead of a flip. With the default of 7 the run stopped on a
* timestep too small at ss_cold.
.option abstol=1e-10 vntol=1e-4 itl4=100 trtol=1 itl2=500

.control
let half = $&vddio_level / 2

* trips to 5 mV
* Every sweep starts from a reset circuit. After a sweep that had stopped at
* a fold every later analysis failed at ff_cold.
dc vstair 0.4 1.0 5m
let held = v(xdut1.vdd_low) gt $&half
let top = vecmax(v(vdd) * held)
set rise_top = "$&top"
reset
dc vstair 1.0 0.4 -5m
let held = (v(xdut1.vdd_low) lt $&half) * (v(vdd) gt 0.3)
let bottom = 2 - vecmax((2 - v(vdd)) * held)
set fall_bottom = "$&bottom"

* trips to 0.1 mV
* vtrip steps once, from the start of the coarse sweep, where the state is
* certain, to a window of 8 mV round the coarse trip, and vstair sweeps both
* windows. A point at which no operating point was found comes back as
* zeros, and is left out by its vdd.
let last  = $rise_top - 1.5e-3
let first = 0.4
let step  = last - first
let stop  = last + step / 2
set rise_low  = "$&last"
let high = last + 8e-3
set rise_high = "$&high"
set rise_from = "$&first"
set rise_step = "$&step"
set rise_stop = "$&stop"
let last  = $fall_bottom + 1.5e-3
let first = 1.0
let step  = last - first
let stop  = last + step / 2
set fall_high = "$&last"
let low = last - 8e-3
set fall_low  = "$&low"
set fall_from = "$&first"
set fall_step = "$&step"
set fall_stop = "$&stop"

reset
dc vstair 0 8m 0.1m vtrip $rise_from $rise_stop $rise_step
let held = v(xdut1.vdd_low) gt $&half
let trip = vecmax(v(vdd) * held)
set trip_rise = "$&trip"
reset
dc vstair 0 -8m -0.1m vtrip $fall_from $fall_stop $fall_step
let held = (v(xdut1.vdd_low) lt $&half) * (v(vdd) gt 0.3)
let trip = 2 - vecmax((2 - v(vdd)) * held)
set trip_fall = "$&trip"

* held levels
reset
alter @vtrip[pwl] = [ 0 0 84.00u 0 84.01u $trip_rise 99.00u $trip_rise 99.01u 0 104.00u 0 104.01u $trip_fall 134.00u $trip_fall ]
tran 1u 134.00u 0 50n uic
let ivddio1 = i(vvddio1)
let ivddio2 = i(vvddio2)
let pg1 = v(xdut1.pg)
let ng1 = v(xdut1.ng)
let pg2 = v(xdut2.pg)
let ng2 = v(xdut2.ng)
set wr_singlescale
set wr_vecnames
wrdata vdd_held.dat vdd ivddio1 ivddio2 pad1 pad2 ref1 ref2 pg1 ng1 pg2 ng2
echo "vdd $&vdd_level" > vdd_held.par
echo "vddio $&vddio_level" >> vdd_held.par
echo "trip_rise $trip_rise" >> vdd_held.par
echo "trip_rise_low $rise_low" >> vdd_held.par
echo "trip_rise_high $rise_high" >> vdd_held.par
echo "trip_fall $trip_fall" >> vdd_held.par
echo "trip_fall_low $fall_low" >> vdd_held.par
echo "trip_fall_high $fall_high" >> vdd_held.par
echo "settled_ns 400" >> vdd_held.par
echo "tail_settled_ns 1000" >> vdd_held.par
echo "start_ns 2000" >> vdd_held.par
echo "step_ns 2000" >> vdd_held.par
echo "steps 41" >> vdd_held.par
echo "tail_start_ns 84000" >> vdd_held.par
echo "tail_step_ns 5000" >> vdd_held.par
echo "tail_steps 10" >> vdd_held.par
echo "tail_1_trip 1" >> vdd_held.par
echo "tail_1_offset_mv -3" >> vdd_held.par
echo "tail_2_trip 1" >> vdd_held.par
echo "tail_2_offset_mv -1" >> vdd_held.par
echo "tail_3_trip 1" >> vdd_held.par
echo "tail_3_offset_mv -0.1" >> vdd_held.par
echo "tail_4_trip 0" >> vdd_held.par
echo "tail_4_offset_mv 1000" >> vdd_held.par
echo "tail_5_trip 2" >> vdd_held.par
echo "tail_5_offset_mv 3" >> vdd_held.par
echo "tail_6_trip 2" >> vdd_held.par
echo "tail_6_offset_mv 1" >> vdd_held.par
echo "tail_7_trip 2" >> vdd_held.par
echo "tail_7_offset_mv 0.1" >> vdd_held.par
echo "tail_8_trip 2" >> vdd_held.par
echo "tail_8_offset_mv -10" >> vdd_held.par
echo "tail_9_trip 2" >> vdd_held.par
echo "tail_9_offset_mv -30" >> vdd_held.par
echo "tail_10_trip 2" >> vdd_held.par
echo "tail_10_offset_mv -60" >> vdd_held.par
.endc
.end
