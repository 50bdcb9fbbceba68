* ============================================================================
* out_stage.sp  pad output inverter
* ============================================================================

.subckt out_stage pg ng pad vddio vss
* About 7 mA from each device at ss, 105 C, 3.0 V, to move 3.8 pC in 0.8 ns
xout_p  pad pg vddio vddio sg13_hv_pmos w=75.00u l=0.40u ng=15   $ 5 um fingers
xout_n  pad ng vss   vss   sg13_hv_nmos w=30.00u l=0.45u ng=10   $ 3 um fingers
.ends out_stage
