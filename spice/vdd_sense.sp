* ============================================================================
* vdd_sense.sp  core supply detector in the pin domain
* ============================================================================
* vdd_low is high while vdd is absent. The sense devices are thick-oxide
* nmos of the shifter pull-downs' length on vdd, so the detector trips where
* the pull-downs carry a set multiple of the load current at every corner.

.subckt vdd_sense vdd vdd_low vdd_low_b vddio vss

* ----------------------------------------------------------------------------
* Sense and load
* ----------------------------------------------------------------------------
* The load is the only static path of the core, about 0.3 uA at the fast hot
* corner. Its gate on vdd makes it strongest while vdd is absent.
xload   det vdd vddio vddio sg13_hv_pmos w=0.30u l=40.00u ng=1
xsense  det vdd vss   vss   sg13_hv_nmos w=2.00u l=0.45u  ng=1   $ rising trip at a twentieth of one pull-down's current

* ----------------------------------------------------------------------------
* Hysteresis
* ----------------------------------------------------------------------------
* Once vdd is seen, a second sense device fourteen times the first joins it,
* so vdd must fall to a fifteenth of the current density before vdd_low rises
* again. With ten times the hysteresis at ff, -40 C was 73 mV, with a sigma of
* 6 mV over mismatch samples.
xhys    det vdd hys  vss sg13_hv_nmos w=28.00u l=0.45u ng=4
xhys_sw hys vdd_low_b vss vss sg13_hv_nmos w=4.00u l=0.45u ng=1

* A fast vddio ramp outruns the load, so det is coupled to vddio by a gate
* capacitor, which keeps it high from the start of any ramp.
xcouple vddio det vddio vddio sg13_hv_pmos w=4.00u l=2.00u ng=1

* ----------------------------------------------------------------------------
* Regeneration
* ----------------------------------------------------------------------------
xinv1_p vdd_low_b det       vddio vddio sg13_hv_pmos w=0.30u l=1.00u ng=1
xinv1_n vdd_low_b det       vss   vss   sg13_hv_nmos w=0.30u l=1.00u ng=1
xinv2_p vdd_low   vdd_low_b vddio vddio sg13_hv_pmos w=1.00u l=0.40u ng=1
xinv2_n vdd_low   vdd_low_b vss   vss   sg13_hv_nmos w=0.50u l=0.45u ng=1

.ends vdd_sense
