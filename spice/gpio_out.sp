* ============================================================================
* gpio_out.sp  output level shifter, pre-driver and return path
* ============================================================================
.include in_buf.sp
.include oe_buf.sp
.include ls_core.sp
.include out_stage.sp
.include ret_stage.sp

.subckt gpio_out a oe ring_en pad ret vdd vddio vss
xin   a ring_en ret vdd_ok hold dn dp vdd vss in_buf
xoe   oe hold vdd_low oe_p oe_n vdd vss oe_buf
xcore dn dp oe_p oe_n vdd pg ng vdd_low vdd_ok vddio vss ls_core
xout  pg ng pad vddio vss out_stage
xret  pad ret vdd vddio vss ret_stage

* Estimated wire loads
cw_a    a    vss 2f
cw_oe   oe   vss 2f
cw_dn   dn   vss 2f
cw_dp   dp   vss 2f
cw_oe_p oe_p vss 2f
cw_oe_n oe_n vss 2f
cw_pg   pg   vss 30f
cw_ng   ng   vss 30f
cw_pad  pad  vss 100f
cw_ret  ret  vss 10f
.ends gpio_out
