* ============================================================================
* oe_shift.sp  output enable shifter with its forced off state
* ============================================================================
* en is high and en_b low while the pin is enabled.

.subckt oe_shift oe_p oe_n vdd_low vdd_low_b en en_b vddio vss

* ----------------------------------------------------------------------------
* Pull-downs
* ----------------------------------------------------------------------------
* The enabling pull-down is cut while vdd is absent, so at a vdd just below
* the falling trip it never fights the forced off state.
xopd_on  oa   oe_p      ocut  vss   sg13_hv_nmos w=20.00u l=0.45u ng=4
xocut_on ocut vdd_low_b vss   vss   sg13_hv_nmos w=40.00u l=0.45u ng=4   $ twice the pull-down, little loss
xopd_off ob   oe_n      vss   vss   sg13_hv_nmos w=20.00u l=0.45u ng=4

* ----------------------------------------------------------------------------
* Latch and restore assists
* ----------------------------------------------------------------------------
* As in the data shifter, a pull-down meets only the weak latch pmos, and
* the node is restored by an assist once the opposite node falls. Each cut
* device follows its own node through two inverters, the first being the
* node's output inverter, so it conducts only while that node has been low.
xolat_a  oa   ob        vddio vddio sg13_hv_pmos w=1.00u  l=1.00u ng=1
xolat_b  ob   oa        vddio vddio sg13_hv_pmos w=1.00u  l=1.00u ng=1
xocut_a  oca  ha        vddio vddio sg13_hv_pmos w=8.00u  l=0.40u ng=1
xoas_a   oa   ob        oca   vddio sg13_hv_pmos w=8.00u  l=0.40u ng=1
xocut_b  ocb  hb        vddio vddio sg13_hv_pmos w=8.00u  l=0.40u ng=1
xoas_b   ob   oa        ocb   vddio sg13_hv_pmos w=8.00u  l=0.40u ng=1

* ----------------------------------------------------------------------------
* Off while vdd is absent
* ----------------------------------------------------------------------------
xofix_a  oa   vdd_low_b vddio vddio sg13_hv_pmos w=1.00u  l=0.40u ng=1
xofix_b  ob   vdd_low   vss   vss   sg13_hv_nmos w=1.00u  l=0.45u ng=1

* ----------------------------------------------------------------------------
* Enable outputs
* ----------------------------------------------------------------------------
xoen_p   en   oa        vddio vddio sg13_hv_pmos w=4.00u  l=0.40u ng=1   $ NAND3 series gate
xoen_n   en   oa        vss   vss   sg13_hv_nmos w=2.00u  l=0.45u ng=1
xoenb_p  en_b ob        vddio vddio sg13_hv_pmos w=12.00u l=0.40u ng=2   $ NOR3 series gate
xoenb_n  en_b ob        vss   vss   sg13_hv_nmos w=8.00u  l=0.45u ng=2

xoha_p   ha   en        vddio vddio sg13_hv_pmos w=1.00u  l=0.40u ng=1   $ drives one cut gate
xoha_n   ha   en        vss   vss   sg13_hv_nmos w=0.50u  l=0.45u ng=1
xohb_p   hb   en_b      vddio vddio sg13_hv_pmos w=1.00u  l=0.40u ng=1
xohb_n   hb   en_b      vss   vss   sg13_hv_nmos w=0.50u  l=0.45u ng=1

.ends oe_shift
