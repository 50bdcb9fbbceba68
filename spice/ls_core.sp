* ============================================================================
* ls_core.sp  level shifter and pre-driver core
* ============================================================================
.include lvl_up.sp
.include oe_shift.sp
.include predrv.sp
.include vdd_sense.sp
.include vdd_ok.sp

.subckt ls_core dn dp oe_p oe_n vdd pg ng vdd_low vdd_ok vddio vss
xlvl    dp dn vdd_low vdd_low_b sa sb vddio vss lvl_up
xoes    oe_p oe_n vdd_low vdd_low_b en en_b vddio vss oe_shift
xpre    sa sb en en_b vdd_low_b pg ng vddio vss predrv
xsense  vdd vdd_low vdd_low_b vddio vss vdd_sense
xok     vdd_low vdd_ok vddio vss vdd_ok
.ends ls_core
