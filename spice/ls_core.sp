* ============================================================================
* ls_core.sp  level shifter and pre-driver core
* ============================================================================

.subckt ls_core dn dp pg ng vddio vss
xlvl  dp dn arm arm_b sa sb vddio vss lvl_up
xpre  sa sb pg ng arm arm_b vddio vss predrv

* Estimated wire loads, kept while the core is simulated as a schematic
cw_sa    sa    vss 5f
cw_sb    sb    vss 5f
cw_arm   arm   vss 5f
cw_armb  arm_b vss 5f
.ends ls_core
