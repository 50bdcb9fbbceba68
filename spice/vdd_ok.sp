* ============================================================================
* vdd_ok.sp  delayed complement of vdd_low in the pin domain
* ============================================================================
* vdd_ok moves tens of nanoseconds after vdd_low both ways, so the shifter's
* forcing devices take hold before in_buf does and let go before it. With
* vdd_ok fast, a falling vdd at ff, 105 C flipped the shifter through
* in_buf before the NOR took hold, and hold_b pulsed. The delay lies on
* vddio, where a vdd loss too short for the detector leaves it charged, so
* in_buf comes back from such a loss driving its input, not the forced low
* input that would flip the shifter of an enabled pin.

.subckt vdd_ok vdd_low vdd_ok vddio vss
xokd_p  vdd_ok vdd_low vddio vddio sg13_hv_pmos w=0.30u l=20.00u ng=1
xokd_n  vdd_ok vdd_low vss   vss   sg13_hv_nmos w=0.30u l=10.00u ng=1
xokd_c  vss    vdd_ok  vss   vss   sg13_hv_nmos w=4.00u l=4.00u  ng=1   $ gate capacitor
.ends vdd_ok
