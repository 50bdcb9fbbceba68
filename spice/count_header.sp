* ============================================================================
* count_header.sp  test-only supply switch for the ring counter
* ============================================================================
* The counter's 143 minimum cells leak about 2.1 uA at ff, 105 C, 1.32 V,
* more than the whole static budget. Its supply is therefore switched on only
* while ring_en is high, and its outputs are not valid while ring_en is low.

.subckt count_header ring_en vdd vdd_count vss
xen_p   en_b ring_en vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1   $ static, drives the header gate only
xen_n   en_b ring_en vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
cw_en   en_b vss 2f

* 20 um keeps the drop under the counter's switching current small and leaks
* about 0.16 uA when off at the fast hot corner.
xhdr    vdd_count en_b vdd vdd sg13_lv_pmos w=20.00u l=0.13u ng=4
cw_cnt  vdd_count vss 10f
.ends count_header
