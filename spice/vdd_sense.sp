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
* With vdd held still just short of a trip, det parks between the rails and
* both sides of the trigger conduct. Every path through it from vddio to vss
* therefore passes a long device gated by det: the outer device of a stack,
* or the foot or head under a feedback switch. The feedback weakens as det
* moves on towards the turn, so the trigger always turns over. Each foot and
* head is twice as strong as the outer device of the other side, which puts
* the two turns on either side of the det at which xst_p1 and xst_n1
* balance. In a DC sweep of vdd at ff, -40 C the detector alone drew at most
* 5.0 uA near a trip, against 27.8 uA with the earlier trigger, whose
* feedback ran from the rails.
*
* The switches are long to slow the loop. With 1 um switches the trigger
* turned over within a nanosecond, and a run of the vdd_held bench at tt
* stopped on a timestep too small at the turn. With 8 um the same run went
* through.
xst_p1    st_p  det     vddio vddio sg13_hv_pmos w=0.30u l=4.00u  ng=1   $ long, bounds the crowbar
xst_p2    seen  det     st_p  vddio sg13_hv_pmos w=0.50u l=1.00u  ng=1
xst_pf    st_p  vdd_low pfoot vss   sg13_hv_nmos w=0.30u l=8.00u  ng=1   $ long, slows the loop
xst_pfoot pfoot det     vss   vss   sg13_hv_nmos w=0.30u l=5.00u  ng=1   $ long, twice xst_n1
xst_n1    st_n  det     vss   vss   sg13_hv_nmos w=0.30u l=10.00u ng=1   $ long, bounds the crowbar
xst_n2    seen  det     st_n  vss   sg13_hv_nmos w=0.30u l=1.00u  ng=1
xst_nf    st_n  vdd_low nhead vddio sg13_hv_pmos w=0.30u l=8.00u  ng=1   $ long, slows the loop
xst_nhead nhead det     vddio vddio sg13_hv_pmos w=0.30u l=2.00u  ng=1   $ long, twice xst_p1

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* seen leaves its rail a little before the trigger turns over, so the first
* inverter is long too. vdd_low_b carries the wide cut gate of oe_shift.
xlag_p    unseen    seen      vddio vddio sg13_hv_pmos w=0.30u l=4.00u  ng=1   $ long, seen may sit off its rail
xlag_n    unseen    seen      vss   vss   sg13_hv_nmos w=0.30u l=10.00u ng=1
xdrv_p    vdd_low_b unseen    vddio vddio sg13_hv_pmos w=2.00u l=0.40u  ng=1
xdrv_n    vdd_low_b unseen    vss   vss   sg13_hv_nmos w=1.00u l=0.45u  ng=1
xinv_p    vdd_low   vdd_low_b vddio vddio sg13_hv_pmos w=1.00u l=0.40u  ng=1
xinv_n    vdd_low   vdd_low_b vss   vss   sg13_hv_nmos w=0.50u l=0.45u  ng=1

.ends vdd_sense
