* ============================================================================
* ls_core.sp  level shifter and pre-driver core
* ============================================================================
.include lvl_up.sp
.include predrv.sp
.include vdd_sense.sp

.subckt ls_core dn dp vdd pg ng vdd_low vddio vss
xlvl    dp dn vdd_low vdd_low_b sa sb vddio vss lvl_up
xpre    sa sb vdd_low_b pg ng vddio vss predrv
xsense  vdd vdd_low vdd_low_b vddio vss vdd_sense
.ends ls_core
