* ============================================================================
* oe_buf.sp  output enable drivers on the core supply
* ============================================================================
* oe_p follows oe and pulls the enabled side of the oe shifter down, oe_n is
* its complement. Both hold the disabled state until oe_ok, a second delay
* after in_buf's hold, has risen.

.subckt oe_buf oe hold vdd_low oe_p oe_n vdd vss

* ----------------------------------------------------------------------------
* Release delay
* ----------------------------------------------------------------------------
* A rising vdd releases in_buf when hold falls, and the data shifter then
* settles within a few nanoseconds. oe_ok rises only after that, through a
* weak long pmos into a gate capacitor, so the pin is never enabled while
* the shifter still holds the state of a low input. It falls at once when
* hold rises, so the enable is taken away first.
xrel_p  oe_ok hold vdd vdd sg13_lv_pmos w=0.15u l=4.00u ng=1   $ slow release
xrel_n  oe_ok hold vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1   $ fast hold
xrel_c  vss   oe_ok vss vss sg13_lv_nmos w=2.00u l=2.00u ng=1   $ gate capacitor

* The detector also empties oe_ok, so the release delay starts again after
* every detector event. A vdd loss that ended just after the detector fired
* brought in_buf's delayed hold as the forcing let go, while oe_ok had
* stayed charged and the pin enabled, and the pin was pulled against its
* input. Thick oxide, because vdd_low swings to vddio.
xrel_d  oe_ok vdd_low vss vss sg13_hv_nmos w=0.50u l=0.45u ng=1

* ----------------------------------------------------------------------------
* Gate and drivers
* ----------------------------------------------------------------------------
xnd_pa  oe_n oe    vdd  vdd sg13_lv_pmos w=3.00u l=0.13u ng=1
xnd_pk  oe_n oe_ok vdd  vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xnd_na  oe_n oe    nmid vss sg13_lv_nmos w=3.00u l=0.13u ng=1   $ stack of two
xnd_nk  nmid oe_ok vss  vss sg13_lv_nmos w=3.00u l=0.13u ng=1

xoe_p   oe_p oe_n vdd vdd sg13_lv_pmos w=8.00u l=0.13u ng=2   $ one hv pull-down gate
xoe_n   oe_p oe_n vss vss sg13_lv_nmos w=4.00u l=0.13u ng=1

.ends oe_buf
