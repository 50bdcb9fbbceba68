* vdd_held bench: pin current with vdd held still under a standing vddio
* ============================================================================
* vdd_held.sp  vdd in 50 mV steps from 0 to 1.0 V and back
* ============================================================================
.include ../spice/gpio_out.sp

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* vddio is up by 1.5 us. From 2 us vdd takes each level for 2 us, up from 0
* to 1.0 V and down again, 41 levels in all, so both sides of the detector's
* hysteresis are held. Each pin has its own vddio source.
* The staircase's points below were typed out by bench/vdd_held_levels.tcl.
vvddio1 vddio1 0 pwl(0 0 0.5u 0 1.5u {vddio})
vvddio2 vddio2 0 pwl(0 0 0.5u 0 1.5u {vddio})
vvdd    vdd    0 pwl(0 0 2u 0
+ 2.01u 0.00 4.00u 0.00  4.01u 0.05 6.00u 0.05  6.01u 0.10 8.00u 0.10
+ 8.01u 0.15 10.00u 0.15  10.01u 0.20 12.00u 0.20  12.01u 0.25 14.00u 0.25
+ 14.01u 0.30 16.00u 0.30  16.01u 0.35 18.00u 0.35  18.01u 0.40 20.00u 0.40
+ 20.01u 0.45 22.00u 0.45  22.01u 0.50 24.00u 0.50  24.01u 0.55 26.00u 0.55
+ 26.01u 0.60 28.00u 0.60  28.01u 0.65 30.00u 0.65  30.01u 0.70 32.00u 0.70
+ 32.01u 0.75 34.00u 0.75  34.01u 0.80 36.00u 0.80  36.01u 0.85 38.00u 0.85
+ 38.01u 0.90 40.00u 0.90  40.01u 0.95 42.00u 0.95  42.01u 1.00 44.00u 1.00
+ 44.01u 0.95 46.00u 0.95  46.01u 0.90 48.00u 0.90  48.01u 0.85 50.00u 0.85
+ 50.01u 0.80 52.00u 0.80  52.01u 0.75 54.00u 0.75  54.01u 0.70 56.00u 0.70
+ 56.01u 0.65 58.00u 0.65  58.01u 0.60 60.00u 0.60  60.01u 0.55 62.00u 0.55
+ 62.01u 0.50 64.00u 0.50  64.01u 0.45 66.00u 0.45  66.01u 0.40 68.00u 0.40
+ 68.01u 0.35 70.00u 0.35  70.01u 0.30 72.00u 0.30  72.01u 0.25 74.00u 0.25
+ 74.01u 0.20 76.00u 0.20  76.01u 0.15 78.00u 0.15  78.01u 0.10 80.00u 0.10
+ 80.01u 0.05 82.00u 0.05  82.01u 0.00 84.00u 0.00
+ )

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------
* The input of 1 is high, tied to vdd, and that of 2 is low through 50 ohm.
rsrc1   a1 vdd 50
rsrc2   a2 0   50

xdut1   a1 vdd 0 pad1 ret1 vdd vddio1 0 gpio_out
xdut2   a2 vdd 0 pad2 ret2 vdd vddio2 0 gpio_out

cpin1   pad1 0 2p
cpin2   pad2 0 2p

xesdp1  vddio1 pad1 0 diodevdd_2kv
xesdn1  vddio1 pad1 0 diodevss_2kv
xesdp2  vddio2 pad2 0 diodevdd_2kv
xesdn2  vddio2 pad2 0 diodevss_2kv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The pin of 1 flips part way up and down. The currents are means over the
* last 400 ns of each level, so the step is capped only at 5 ns. The
* tolerances are those of the brown-out benches, and trtol=1 keeps the step
* short ahead of the flip. With the default of 7 the run stopped on a
* timestep too small at ss_cold.
.option abstol=1e-10 vntol=1e-4 itl4=100 trtol=1

.control
tran 1u 85u 0 5n uic
let ivddio1 = i(vvddio1)
let ivddio2 = i(vvddio2)
set wr_singlescale
set wr_vecnames
wrdata vdd_held.dat vdd ivddio1 ivddio2 pad1 pad2
echo "vdd $&vdd_level" > vdd_held.par
echo "vddio $&vddio_level" >> vdd_held.par
echo "start_ns 2000" >> vdd_held.par
echo "step_ns 2000" >> vdd_held.par
echo "steps 41" >> vdd_held.par
echo "settled_ns 400" >> vdd_held.par
.endc
.end
