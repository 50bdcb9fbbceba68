* ============================================================================
* in_buf.sp  core-side input mux and pull-down drivers
* ============================================================================
* dn is the AOI22 output, antiphase to the selected input, and pulls sb down.
* dp follows one inverter later, in phase, and pulls sa down.

.subckt in_buf a ring_en ret vdd_ok hold dn dp vdd vss

* ----------------------------------------------------------------------------
* vdd seen by the pin domain
* ----------------------------------------------------------------------------
* Thick oxide, because vdd_ok swings to vddio. hold is high while vdd_ok is
* low, and holds the state of a low input.
xhold_p hold   vdd_ok  vdd vdd sg13_hv_pmos w=1.00u l=0.40u ng=1
xhold_n hold   vdd_ok  vss vss sg13_hv_nmos w=0.50u l=0.45u ng=1

* ----------------------------------------------------------------------------
* Ring select, off the signal path
* ----------------------------------------------------------------------------
* While hold is high both select lines are low, which turns both AOI22
* branches off and pulls dn high, the state of a low input. The pull-downs
* then never fight the shifter's forcing devices.
xen_p   ring_en_n ring_en vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
xen_n   ring_en_n ring_en vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1

xeb_p1  eb_mid    ring_en vdd    vdd sg13_lv_pmos w=2.40u l=0.13u ng=1   $ holds the xmux_ne gate against its drain
xeb_p2  ring_en_b hold    eb_mid vdd sg13_lv_pmos w=2.40u l=0.13u ng=1
xeb_n1  ring_en_b ring_en vss    vss sg13_lv_nmos w=0.30u l=0.13u ng=1
xeb_n2  ring_en_b hold    vss    vss sg13_lv_nmos w=0.30u l=0.13u ng=1
cw_eb   ring_en_b vss 2f

xei_p1  ei_mid    ring_en_n vdd    vdd sg13_lv_pmos w=2.00u l=0.13u ng=1
xei_p2  ring_en_i hold      ei_mid vdd sg13_lv_pmos w=2.00u l=0.13u ng=1
xei_n1  ring_en_i ring_en_n vss    vss sg13_lv_nmos w=4.00u l=0.13u ng=1   $ holds the 20 um xmux_pf gate against dn
xei_n2  ring_en_i hold      vss    vss sg13_lv_nmos w=0.50u l=0.13u ng=1
cw_ei   ring_en_i vss 2f

* ----------------------------------------------------------------------------
* AOI22: dn = !((a & ring_en_b) | (ret & ring_en_i))
* ----------------------------------------------------------------------------
xmux_pa  pmid a         vdd  vdd sg13_lv_pmos w=28.00u l=0.13u ng=4  $ two in series, drives a 40 um pull-down and xdp, the falling pin's first stage
xmux_pe  pmid ring_en_b vdd  vdd sg13_lv_pmos w=6.00u  l=0.13u ng=2  $ ring only, light load on ret
xmux_pr  dn   ret       pmid vdd sg13_lv_pmos w=6.00u  l=0.13u ng=2
xmux_pf  dn   ring_en_i pmid vdd sg13_lv_pmos w=28.00u l=0.13u ng=4
xmux_na  dn   a         nda  vss sg13_lv_nmos w=13.00u l=0.13u ng=2  $ stack of two, half the pmos width
xmux_ne  nda  ring_en_b vss  vss sg13_lv_nmos w=13.00u l=0.13u ng=2
xmux_nr  dn   ret       ndr  vss sg13_lv_nmos w=3.00u  l=0.13u ng=1
xmux_nf  ndr  ring_en_i vss  vss sg13_lv_nmos w=3.00u  l=0.13u ng=1
cw_pmid  pmid vss 2f

* ----------------------------------------------------------------------------
* dp inverter
* ----------------------------------------------------------------------------
xdp_p   dp dn vdd vdd sg13_lv_pmos w=16.00u l=0.13u ng=2   $ drives one 40 um hv pull-down gate
xdp_n   dp dn vss vss sg13_lv_nmos w=8.00u l=0.13u ng=2

.ends in_buf
