* ============================================================================
* predrv.sp  break-before-make pre-driver and arming latch
* ============================================================================
* ng = AND(sa, pg) and pg = OR(sb_b, ng). Each output gate waits for the other
* to cross its feedback gate's threshold, so the output devices never conduct
* together.

.subckt predrv sa sb pg ng arm arm_b vddio vss

* ----------------------------------------------------------------------------
* sb inverter
* ----------------------------------------------------------------------------
xsbb_p  sb_b sb vddio vddio sg13_hv_pmos w=5.00u l=0.40u ng=1   $ drives one NOR2 input
xsbb_n  sb_b sb vss   vss   sg13_hv_nmos w=3.00u l=0.45u ng=1
cw_sbb  sb_b vss 5f

* ----------------------------------------------------------------------------
* NMOS gate: NAND2 and inverter
* ----------------------------------------------------------------------------
xnd_pa  nd_out sa    vddio vddio sg13_hv_pmos w=4.00u l=0.40u ng=1
xnd_pg  nd_out pg    vddio vddio sg13_hv_pmos w=8.00u l=0.40u ng=1
xnd_na  nd_out sa    nd_mid vss sg13_hv_nmos w=4.00u l=0.45u ng=1   $ stack of two
xnd_ng  nd_mid pg    vss    vss sg13_hv_nmos w=4.00u l=0.45u ng=1
cw_nd   nd_out vss 5f
cw_ndm  nd_mid vss 1f

xng_p   ng nd_out vddio vddio sg13_hv_pmos w=10.00u l=0.40u ng=2   $ fan-out near 4 into 0.15 pF
xng_n   ng nd_out vss   vss   sg13_hv_nmos w=5.00u  l=0.45u ng=1

* ----------------------------------------------------------------------------
* PMOS gate: NOR2 and inverter
* ----------------------------------------------------------------------------
xnr_pb  nr_mid sb_b vddio  vddio sg13_hv_pmos w=8.00u l=0.40u ng=2   $ stack of two
xnr_pn  nr_out ng   nr_mid vddio sg13_hv_pmos w=8.00u l=0.40u ng=2
xnr_nb  nr_out sb_b vss    vss   sg13_hv_nmos w=4.00u l=0.45u ng=1
xnr_nn  nr_out ng   vss    vss   sg13_hv_nmos w=4.00u l=0.45u ng=1
cw_nr   nr_out vss 5f
cw_nrm  nr_mid vss 1f

xpg_p   pg nr_out vddio vddio sg13_hv_pmos w=20.00u l=0.40u ng=4   $ fan-out near 4 into 0.32 pF
xpg_n   pg nr_out vss   vss   sg13_hv_nmos w=10.00u l=0.45u ng=2

* ----------------------------------------------------------------------------
* Arming latch
* ----------------------------------------------------------------------------
* pg low sets arm, ng high resets it. The two can never act together, since
* ng high needs pg high. Between them a weak keeper holds the state.
xset    arm pg vddio vddio sg13_hv_pmos w=1.00u l=0.40u ng=1
xreset  arm ng vss   vss   sg13_hv_nmos w=1.00u l=0.45u ng=1
xarm_p  arm_b arm vddio vddio sg13_hv_pmos w=2.00u l=0.40u ng=1   $ drives the sa cut gate
xarm_n  arm_b arm vss   vss   sg13_hv_nmos w=1.00u l=0.45u ng=1
xkeep_p arm arm_b vddio vddio sg13_hv_pmos w=0.30u l=1.00u ng=1   $ weak, overdriven by set and reset
xkeep_n arm arm_b vss   vss   sg13_hv_nmos w=0.30u l=1.00u ng=1

* Same bias as the shifter: arm settles low while vdd is absent, which is the
* state that ng high forces once the pin is low.
xbias   arm arm_b vss vss sg13_hv_nmos w=0.30u l=1.00u ng=1

.ends predrv
