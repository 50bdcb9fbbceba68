* ============================================================================
* ret_stage.sp  pin return inverter on the core supply
* ============================================================================
* Thick oxide, because its gate sees the full pin swing.

.subckt ret_stage pad ret vdd vss
xret_p  ret pad vdd vdd sg13_hv_pmos w=2.00u l=0.40u ng=1   $ 1.08 V of drive at most
xret_n  ret pad vss vss sg13_hv_nmos w=1.00u l=0.45u ng=1
.ends ret_stage
