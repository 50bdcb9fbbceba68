* core delay bench: pin edges and dead time through the drawn level shifter core
* ============================================================================
* core_delay.sp  one rising and one falling pin edge into 2 pF
* ============================================================================
.include ../spice/in_buf.sp
.include ../spice/out_stage.sp

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Supplies and source
* ----------------------------------------------------------------------------
vvdd    vdd   0 {vdd}
vvddio  vddio 0 {vddio}
vsrc    src   0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
rsrc    src   a 50
ven     ring_en 0 0
vret    ret   0 0

* ----------------------------------------------------------------------------
* Input buffer, core and output stage as in gpio_out
* ----------------------------------------------------------------------------
xin     a ring_en ret vdd_ok hold dn dp vdd 0 in_buf
xcore   dn dp vdd 0 vdd pg ng vdd_low vdd_ok vddio 0 ls_core
xout    pg ng pad vddio 0 out_stage

* Estimated wire loads between the blocks
cw_a    a   0 2f
cw_dn   dn  0 2f
cw_dp   dp  0 2f
cw_pg   pg  0 30f
cw_ng   ng  0 30f
cw_pad  pad 0 100f

* ----------------------------------------------------------------------------
* Pin load
* ----------------------------------------------------------------------------
cpin    pad 0 2p
xesd_p  vddio pad 0 diodevdd_2kv
xesd_n  vddio pad 0 diodevss_2kv

* The step is capped at 10 ps, since dead time is read from gate crossings
* interpolated linearly between time points. Against 5 ps it moved the dead
* times at ff_cold by under 0.2 ps.
.control
tran 10p 22n 0 10p
let hold_a = v(xcore.xlvl.hold_a)
let hold_b = v(xcore.xlvl.hold_b)
let sa     = v(xcore.sa)
let sb     = v(xcore.sb)
set wr_singlescale
set wr_vecnames
wrdata delay.dat a pad pg ng dp dn hold_a hold_b sa sb
echo "vdd $&vdd_level" > delay.par
echo "vddio $&vddio_level" >> delay.par
.endc
.end
