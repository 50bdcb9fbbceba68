* ============================================================================
* vdd_sense.sp  core supply detector in the pin domain
* ============================================================================
* vdd_low is high while vdd is absent. It is ratioed, with no latch, so it
* settles the same way at any vddio and follows a loss of vdd too.

.subckt vdd_sense vdd vdd_low vdd_low_b vddio vss

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
* The pull-up is the only static path of the core, about 0.3 uA at the fast
* hot corner. Its gate on vdd makes it strongest while vdd is absent.
xload   vdd_low vdd vddio vddio sg13_hv_pmos w=0.30u l=40.00u ng=1
xsense  vdd_low vdd vss   vss   sg13_hv_nmos w=1.00u l=0.45u ng=1

* A fast vddio ramp outruns the pull-up, so vdd_low is coupled to vddio by a
* gate capacitor, which keeps it high from the start of any ramp.
xcouple vddio vdd_low vddio vddio sg13_hv_pmos w=4.00u l=2.00u ng=1

* ----------------------------------------------------------------------------
* Inverter
* ----------------------------------------------------------------------------
* Long devices, to keep the crowbar current small while a failing vdd sits
* at the trip point. The load is two forcing gates.
xinv_p  vdd_low_b vdd_low vddio vddio sg13_hv_pmos w=0.30u l=2.00u ng=1
xinv_n  vdd_low_b vdd_low vss   vss   sg13_hv_nmos w=0.30u l=2.00u ng=1

.ends vdd_sense
