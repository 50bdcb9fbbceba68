* ============================================================================
* vdd_sense.sp  core supply detector in the pin domain
* ============================================================================
* vdd_low is high while vdd is absent. The sense stacks are of the shifter
* pull-downs' device on vdd and the load is a long pmos on vddio, like the
* latch it stands for, so the detector trips where a pull-down carries a set
* multiple of the current that flips the latch, at every corner.

.subckt vdd_sense vdd vdd_low vdd_low_b vddio vss

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* The detector's only static current, 0.1 to 0.5 uA. Its gate on vdd makes it
* strongest while vdd is absent and weakest once vdd is up.
xload   det vdd vddio vddio sg13_hv_pmos w=0.30u l=40.00u ng=1

* ----------------------------------------------------------------------------
* Sense stacks
* ----------------------------------------------------------------------------
* Rising, the first stack alone must carry the load current. Once vdd is
* seen the second stack, twice as wide, joins it, and vdd must fall until
* both together carry it. A pull-down then still draws about five times the
* current at which it flips the latch, 40 to 120 mV of vdd above the flip.
xrise1  det   vdd rise1 vss sg13_hv_nmos w=0.30u l=0.45u ng=1
xrise2  rise1 vdd rise2 vss sg13_hv_nmos w=0.30u l=0.45u ng=1
xrise3  rise2 vdd vss   vss sg13_hv_nmos w=0.30u l=0.45u ng=1

xhold1  det   vdd hold1 vss sg13_hv_nmos w=0.70u l=0.45u ng=1
xhold2  hold1 vdd hold2 vss sg13_hv_nmos w=0.70u l=0.45u ng=1
xhold3  hold2 vdd hold3 vss sg13_hv_nmos w=0.70u l=0.45u ng=1
xhold_s hold3 vdd_low_b vss vss sg13_hv_nmos w=2.00u l=0.45u ng=1

* A fast vddio ramp outruns the load, so det is coupled to vddio by a gate
* capacitor, which keeps it high from the start of any ramp.
xcouple vddio det vddio vddio sg13_hv_pmos w=4.00u l=2.00u ng=1

* ----------------------------------------------------------------------------
* Schmitt trigger
* ----------------------------------------------------------------------------
* det moves at the pace of a sub-microamp load. The trigger's feedback turns
* vdd_low_b over in nanoseconds wherever det crosses, so the holding stack
* lets go at once on a falling vdd and vdd_low follows. The feedback devices
* are driven from vdd_low, inverted, which keeps every nmos off vddio in the
* drawn rows. Wired from vdd_low_b with gate and drain together they gave no
* feedback at all, and vdd_low_b took up to 384 ns to turn over at ff, 105 C.
* With short devices the trigger drew up to 180 uA from vddio while det
* crossed, so every device is long. It still draws 40 to 130 uA for a few
* hundred nanoseconds at each trip.
xst_p1  st_p      det       vddio     vddio sg13_hv_pmos w=0.50u l=1.00u ng=1
xst_p2  vdd_low_b det       st_p      vddio sg13_hv_pmos w=0.50u l=1.00u ng=1
xst_pf  st_p      vdd_low   vss       vss   sg13_hv_nmos w=0.30u l=8.00u ng=1   $ long, for a small crowbar while det crosses
xst_n1  st_n      det       vss       vss   sg13_hv_nmos w=0.30u l=1.00u ng=1
xst_n2  vdd_low_b det       st_n      vss   sg13_hv_nmos w=0.30u l=1.00u ng=1
xst_nf  st_n      vdd_low   vddio     vddio sg13_hv_pmos w=0.30u l=8.00u ng=1

xinv_p  vdd_low   vdd_low_b vddio vddio sg13_hv_pmos w=1.00u l=0.40u ng=1
xinv_n  vdd_low   vdd_low_b vss   vss   sg13_hv_nmos w=0.50u l=0.45u ng=1

.ends vdd_sense
