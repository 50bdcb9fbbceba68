* ============================================================================
* in_buf.sp  core-side input mux and pull-down drivers
* ============================================================================
* dn is the AOI22 output, antiphase to the selected input, and pulls sb down.
* dp follows one inverter later, in phase, and pulls sa down.

.subckt in_buf a ring_en ret dn dp vdd vss

* ----------------------------------------------------------------------------
* Ring select, off the signal path
* ----------------------------------------------------------------------------
xen_p   ring_en_b ring_en vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1   $ static, size free
xen_n   ring_en_b ring_en vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
cw_en   ring_en_b vss 2f

* ----------------------------------------------------------------------------
* AOI22: dn = !((a & ring_en_b) | (ret & ring_en))
* ----------------------------------------------------------------------------
xmux_pa  pmid a         vdd  vdd sg13_lv_pmos w=20.00u l=0.13u ng=4  $ two in series, drives a 40 um pull-down and xdp
xmux_pe  pmid ring_en_b vdd  vdd sg13_lv_pmos w=6.00u  l=0.13u ng=2  $ ring only, light load on ret
xmux_pr  dn   ret       pmid vdd sg13_lv_pmos w=6.00u  l=0.13u ng=2
xmux_pf  dn   ring_en   pmid vdd sg13_lv_pmos w=20.00u l=0.13u ng=4
xmux_na  dn   a         nda  vss sg13_lv_nmos w=10.00u l=0.13u ng=2  $ stack of two, half the pmos width
xmux_ne  nda  ring_en_b vss  vss sg13_lv_nmos w=10.00u l=0.13u ng=2
xmux_nr  dn   ret       ndr  vss sg13_lv_nmos w=3.00u  l=0.13u ng=1
xmux_nf  ndr  ring_en   vss  vss sg13_lv_nmos w=3.00u  l=0.13u ng=1
cw_pmid  pmid vss 2f

* ----------------------------------------------------------------------------
* dp inverter
* ----------------------------------------------------------------------------
xdp_p   dp dn vdd vdd sg13_lv_pmos w=16.00u l=0.13u ng=2   $ drives one 40 um hv pull-down gate
xdp_n   dp dn vss vss sg13_lv_nmos w=8.00u l=0.13u ng=2

.ends in_buf
