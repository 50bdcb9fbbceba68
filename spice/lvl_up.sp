* ============================================================================
* lvl_up.sp  cross-coupled shifter with self-timed restore assist
* ============================================================================

.subckt lvl_up dp dn arm arm_b sa sb vddio vss

* ----------------------------------------------------------------------------
* Pull-downs
* ----------------------------------------------------------------------------
* Sized by contention at ss, -40 C, 1.08 V gate drive and 3.6 V on the latch:
* about 320 uA against 43 uA from the minimum latch pmos.
xpd_a   sa dp vss vss sg13_hv_nmos w=14.00u l=0.45u ng=2
xpd_b   sb dn vss vss sg13_hv_nmos w=14.00u l=0.45u ng=2

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
xlat_a  sa sb vddio vddio sg13_hv_pmos w=0.30u l=1.00u ng=1   $ minimum holding strength
xlat_b  sb sa vddio vddio sg13_hv_pmos w=0.30u l=1.00u ng=1

* ----------------------------------------------------------------------------
* Restore assists, each through its cut device
* ----------------------------------------------------------------------------
* arm_b low arms the sa assist, arm low arms the sb assist. The arming latch
* keeps each one off while its own node is being pulled down, so the assists
* can be strong without loading the contention.
xcut_a  ca arm_b vddio vddio sg13_hv_pmos w=4.00u l=0.40u ng=1
xas_a   sa sb    ca    vddio sg13_hv_pmos w=4.00u l=0.40u ng=1
xcut_b  cb arm   vddio vddio sg13_hv_pmos w=4.00u l=0.40u ng=1
xas_b   sb sa    cb    vddio sg13_hv_pmos w=4.00u l=0.40u ng=1
cw_ca   ca vss 1f
cw_cb   cb vss 1f

* ----------------------------------------------------------------------------
* Bias for vdd absent
* ----------------------------------------------------------------------------
* With both pull-downs off the latch would settle by mismatch. This pulls sb
* low once sa rises, so the pin settles low. It never conducts in a steady
* state with vdd up, because sb is already low whenever sa is high.
xbias   sb sa vss vss sg13_hv_nmos w=0.50u l=0.45u ng=1

.ends lvl_up
