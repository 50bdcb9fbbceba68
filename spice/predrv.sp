* ============================================================================
* predrv.sp  break-before-make pre-driver
* ============================================================================
* ng = AND(sa, pg, en) and pg = OR(sb_b, ng, en_b). Each output gate waits for
* the other to cross its feedback gate's threshold, so the output devices
* never conduct together, on data and enable edges alike.

.subckt predrv sa sb en en_b vdd_low_b pg ng vddio vss

* ----------------------------------------------------------------------------
* sb inverter
* ----------------------------------------------------------------------------
* Its trip point must stay below that of the restore detector (xdb in
* lvl_up). With 10 um over 3 um it tripped first, so a short low pulse turned
* the output PMOS off without arming sb's restore, and both output devices
* stayed off for 1.08 ns at ss, 105 C.
xsbb_p  sb_b sb vddio vddio sg13_hv_pmos w=10.00u l=0.40u ng=2   $ drives one NOR2 input
xsbb_n  sb_b sb vss   vss   sg13_hv_nmos w=6.00u l=0.45u ng=1    $ trip point as at 5/3

* ----------------------------------------------------------------------------
* NMOS gate: NAND3 and inverter
* ----------------------------------------------------------------------------
* The NAND's pg pmos is wide and the ng pull-up modest, so ng rises well after
* pg has turned the output PMOS off. With the drawn core's smaller wiring the
* dead time at the fast cold corner had fallen to 46 ps.
* The enable device sits at the foot of the stack, three times as wide as the
* others, since it is on throughout every data edge and only its resistance
* counts there.
xnd_pa  nd_out sa    vddio vddio sg13_hv_pmos w=8.00u l=0.40u ng=2    $ turn-off of a rising pin
xnd_pg  nd_out pg    vddio vddio sg13_hv_pmos w=20.00u l=0.40u ng=2   $ holds nd_out until pg is high
xnd_pe  nd_out en    vddio vddio sg13_hv_pmos w=6.00u l=0.40u ng=1    $ disable only
xnd_na  nd_out sa    nd_mid vss sg13_hv_nmos w=6.00u l=0.45u ng=1   $ stack of three
xnd_ng  nd_mid pg    nd_en  vss sg13_hv_nmos w=6.00u l=0.45u ng=1
xnd_ne  nd_en  en    vss    vss sg13_hv_nmos w=24.00u l=0.45u ng=4

xng_p   ng nd_out vddio vddio sg13_hv_pmos w=9.00u  l=0.40u ng=2   $ widest that keeps 60 ps dead time at ff, -40 C
xng_n   ng nd_out vss   vss   sg13_hv_nmos w=8.00u  l=0.45u ng=2   $ fast turn-off, off the critical path at ss

* ----------------------------------------------------------------------------
* PMOS gate: NOR3 and inverter
* ----------------------------------------------------------------------------
* The enable device sits at the head of the stack, as wide as the other two
* together, for the same reason as in the NAND.
xnr_pe  nr_en  en_b vddio  vddio sg13_hv_pmos w=56.00u l=0.40u ng=8
xnr_pb  nr_mid sb_b nr_en  vddio sg13_hv_pmos w=14.00u l=0.40u ng=2   $ stack of three, the rising pin's slowest gate
xnr_pn  nr_out ng   nr_mid vddio sg13_hv_pmos w=14.00u l=0.40u ng=2
xnr_nb  nr_out sb_b vss    vss   sg13_hv_nmos w=6.00u l=0.45u ng=1
xnr_nn  nr_out ng   vss    vss   sg13_hv_nmos w=6.00u l=0.45u ng=1
xnr_ne  nr_out en_b vss    vss   sg13_hv_nmos w=4.00u l=0.45u ng=1    $ disable only

xpg_p   pg nr_out vddio vddio sg13_hv_pmos w=28.00u l=0.40u ng=4   $ fan-out near 3 into 0.32 pF
xpg_n   pg nr_out vss   vss   sg13_hv_nmos w=14.00u l=0.45u ng=2

* ----------------------------------------------------------------------------
* Output gates held off while vdd is absent
* ----------------------------------------------------------------------------
* On a fast vddio ramp every node starts at ground, which is the pin-high
* state of the gates, and at sf, -40 C the shifter's forcing took hold only
* near 1.9 V of vddio. vdd_low_b is low from the start of the ramp, so this
* pmos keeps the output PMOS off from its own threshold upwards.
xfix_pg pg vdd_low_b vddio vddio sg13_hv_pmos w=4.00u l=0.40u ng=1

* ng is held low the same way, through the NAND's output. The enable cuts
* the NAND stack while vdd is absent, so this pmos fights nothing then.
xfix_nd nd_out vdd_low_b vddio vddio sg13_hv_pmos w=2.00u l=0.40u ng=1

.ends predrv
