* ============================================================================
* predrv.sp  break-before-make pre-driver
* ============================================================================
* ng = AND(sa, pg) and pg = OR(sb_b, ng). Each output gate waits for the other
* to cross its feedback gate's threshold, so the output devices never conduct
* together.

.subckt predrv sa sb pg ng vddio vss

* ----------------------------------------------------------------------------
* sb inverter
* ----------------------------------------------------------------------------
xsbb_p  sb_b sb vddio vddio sg13_hv_pmos w=5.00u l=0.40u ng=1   $ drives one NOR2 input
xsbb_n  sb_b sb vss   vss   sg13_hv_nmos w=3.00u l=0.45u ng=1

* ----------------------------------------------------------------------------
* NMOS gate: NAND2 and inverter
* ----------------------------------------------------------------------------
xnd_pa  nd_out sa    vddio vddio sg13_hv_pmos w=4.00u l=0.40u ng=1
xnd_pg  nd_out pg    vddio vddio sg13_hv_pmos w=8.00u l=0.40u ng=1
xnd_na  nd_out sa    nd_mid vss sg13_hv_nmos w=4.00u l=0.45u ng=1   $ stack of two
xnd_ng  nd_mid pg    vss    vss sg13_hv_nmos w=4.00u l=0.45u ng=1

xng_p   ng nd_out vddio vddio sg13_hv_pmos w=10.00u l=0.40u ng=2   $ fan-out near 4 into 0.15 pF
xng_n   ng nd_out vss   vss   sg13_hv_nmos w=5.00u  l=0.45u ng=1

* ----------------------------------------------------------------------------
* PMOS gate: NOR2 and inverter
* ----------------------------------------------------------------------------
xnr_pb  nr_mid sb_b vddio  vddio sg13_hv_pmos w=8.00u l=0.40u ng=2   $ stack of two
xnr_pn  nr_out ng   nr_mid vddio sg13_hv_pmos w=8.00u l=0.40u ng=2
xnr_nb  nr_out sb_b vss    vss   sg13_hv_nmos w=4.00u l=0.45u ng=1
xnr_nn  nr_out ng   vss    vss   sg13_hv_nmos w=4.00u l=0.45u ng=1

xpg_p   pg nr_out vddio vddio sg13_hv_pmos w=20.00u l=0.40u ng=4   $ fan-out near 4 into 0.32 pF
xpg_n   pg nr_out vss   vss   sg13_hv_nmos w=10.00u l=0.45u ng=2

.ends predrv
