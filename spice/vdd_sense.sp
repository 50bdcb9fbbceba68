* ============================================================================
* vdd_sense.sp  core supply detector in the pin domain
* ============================================================================
* vdd_low is high while vdd is absent. The sense stack is of the shifter
* pull-downs' device on vdd and the load of the latch pmos's kind at full
* gate drive, so the detector trips where a pull-down carries a fixed
* multiple of the current that flips the latch, at every corner.

.subckt vdd_sense vdd vdd_low vdd_low_b vddio vss

* ----------------------------------------------------------------------------
* Sense and load
* ----------------------------------------------------------------------------
* The falling trip lies where the stack carries the load current. There a
* pull-down draws about five times the current at which it flips the latch,
* 70 to 160 mV of vdd above the flip. The load is the detector's only
* static current, 0.4 to 1.2 uA.
xsense1 det vdd s1  vss sg13_hv_nmos w=1.00u l=0.45u ng=1
xsense2 s1  vdd s2  vss sg13_hv_nmos w=1.00u l=0.45u ng=1
xsense3 s2  vdd vss vss sg13_hv_nmos w=1.00u l=0.45u ng=1
xload   det vss vddio vddio sg13_hv_pmos w=0.30u l=40.00u ng=1

* ----------------------------------------------------------------------------
* Hysteresis
* ----------------------------------------------------------------------------
* Two more loads join while vdd_low_b is low, so vdd must rise until the
* stack carries three times the load current. Their switch turns on as soon
* as vdd_low_b leaves vddio, which regenerates a falling vdd from the start.
xhys_sw hys  vdd_low_b vddio vddio sg13_hv_pmos w=1.00u l=0.40u ng=1
xhys1   det  vss       hys   vddio sg13_hv_pmos w=0.30u l=40.00u ng=1
xhys2   det  vss       hys   vddio sg13_hv_pmos w=0.30u l=40.00u ng=1

* A fast vddio ramp outruns the loads, so det is coupled to vddio by a gate
* capacitor, which keeps it high from the start of any ramp.
xcouple vddio det vddio vddio sg13_hv_pmos w=4.00u l=2.00u ng=1

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
xinv1_p vdd_low_b det       vddio vddio sg13_hv_pmos w=1.00u l=0.50u ng=1
xinv1_n vdd_low_b det       vss   vss   sg13_hv_nmos w=0.50u l=1.00u ng=1   $ trip above mid-rail, where det moves fastest
xinv2_p vdd_low   vdd_low_b vddio vddio sg13_hv_pmos w=1.00u l=0.40u ng=1
xinv2_n vdd_low   vdd_low_b vss   vss   sg13_hv_nmos w=0.50u l=0.45u ng=1

.ends vdd_sense
