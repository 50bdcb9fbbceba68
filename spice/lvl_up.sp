* ============================================================================
* lvl_up.sp  cross-coupled shifter with self-timed restore assist
* ============================================================================

.subckt lvl_up dp dn vdd_low vdd_low_b sa sb vddio vss

* ----------------------------------------------------------------------------
* Pull-downs
* ----------------------------------------------------------------------------
* Sized for speed at ss, 105 C with 1.08 V of gate drive, where the node
* edge sets a fifth of the path. Four fingers keep the drain on each node
* small. Against the latch at ss, -40 C and 3.6 V they hold the ratio of the
* first cut (14 um against 0.3/1.0).
xpd_a   sa dp vss vss sg13_hv_nmos w=40.00u l=0.45u ng=4
xpd_b   sb dn vss vss sg13_hv_nmos w=40.00u l=0.45u ng=4

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* A node left part-way down by a short pulse, with its cut device still off,
* is restored by its latch pmos alone. At 0.3/1.0 that took 4.7 ns at ss,
* 105 C with the wider pull-downs, so the latch grew with them.
xlat_a  sa sb vddio vddio sg13_hv_pmos w=1.00u l=1.00u ng=1   $ weakest that restores in time
xlat_b  sb sa vddio vddio sg13_hv_pmos w=1.00u l=1.00u ng=1

* ----------------------------------------------------------------------------
* Restore assists, each through its cut device
* ----------------------------------------------------------------------------
* A node's cut device follows that node through two inverters. It is off
* while the node has been high, so a pull-down starts against the latch pmos
* alone, and it turns on once the node has been low for the two inverter
* delays. A node that fell is then restored strongly as soon as the opposite
* node falls, whether or not the pin transition completed.
xcut_a  ca hold_a vddio vddio sg13_hv_pmos w=10.00u l=0.40u ng=1   $ restore sets the sb_b arrival
xas_a   sa sb     ca    vddio sg13_hv_pmos w=10.00u l=0.40u ng=1
xcut_b  cb hold_b vddio vddio sg13_hv_pmos w=10.00u l=0.40u ng=1
xas_b   sb sa     cb    vddio sg13_hv_pmos w=10.00u l=0.40u ng=1

xda_p   sa_n sa     vddio vddio sg13_hv_pmos w=0.60u l=0.40u ng=1   $ light load on sa
xda_n   sa_n sa     vss   vss   sg13_hv_nmos w=0.30u l=0.45u ng=1
xha_p   hold_a sa_n vddio vddio sg13_hv_pmos w=1.00u l=0.40u ng=1   $ drives one cut gate
xha_n   hold_a sa_n vss   vss   sg13_hv_nmos w=0.50u l=0.45u ng=1
xdb_s   db_s vdd_low vddio vddio sg13_hv_pmos w=1.20u l=0.40u ng=1   $ twice xdb_p, in series
xdb_p   sb_n sb     db_s  vddio sg13_hv_pmos w=0.60u l=0.40u ng=1
xdb_n   sb_n sb     vss   vss   sg13_hv_nmos w=0.30u l=0.45u ng=1
xhb_p   hold_b sb_n vddio vddio sg13_hv_pmos w=1.00u l=0.40u ng=1
xhb_n   hold_b sb_n vss   vss   sg13_hv_nmos w=0.50u l=0.45u ng=1


* ----------------------------------------------------------------------------
* State while vdd is absent
* ----------------------------------------------------------------------------
* Both pull-downs are off then. sa is held high and sb low, the state of a
* low pin, and neither device conducts while vdd is up.
xfix_a  sa vdd_low_b vddio vddio sg13_hv_pmos w=1.00u l=0.40u ng=1
xfix_b  sb vdd_low   vss   vss   sg13_hv_nmos w=1.00u l=0.45u ng=1

* sb's restore assist is held cut while vdd is absent, so sb_n is a NOR of sb
* and vdd_low (xdb_s above). Without this, a slow loss of vdd let xfix_b pull
* sb down against the assist that sa low still enabled, and sb and its cut
* gate oscillated for about 20 ns. xdb_s stays on until vdd_low nears vddio,
* so xfix_c is five times xfix_b, to hold sb_n low against the pmos pair
* while xfix_b pulls sb down. On a slow loss at ff hold_b can still dip once,
* after sa is high and sb's assist is off. With vdd_low at vddio xdb_s is
* off, so the forced state draws no current through xfix_c.
xfix_c  sb_n vdd_low vss   vss   sg13_hv_nmos w=5.00u l=0.45u ng=1

.ends lvl_up
