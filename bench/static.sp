* static bench: quiescent current of both supplies, input low and high
* ============================================================================
* static.sp  settled currents 2 us after power-up, counter on the kit's
*            cells, switched off
* ============================================================================
* The run starts from zero with the supplies ramping over 10 ns. With the
* counter switched off its nodes float on leakage alone, and at -40 C the
* operating point failed and fell back to a transient one. After power-up
* vdd_ok charges through its 20 um long pmos (xokd_p) into its gate capacitor
* for over a microsecond at ss_hot ("gpio_out plan review findings", section
* 12). That charging current is not a static draw, so the currents are
* averaged from 2.0 to 2.4 us.
.include ../spice/gpio_out.sp
.include ../spice/count_header.sp
.include ../spice/count_iso.sp
.include ../build/ring_counter_cells.sp

* ----------------------------------------------------------------------------
* Receivers of the counter outputs in the core
* ----------------------------------------------------------------------------
.subckt receivers c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 done vdd vss
xr0   r0  c0   vdd vss sg13g2_inv_1
xr1   r1  c1   vdd vss sg13g2_inv_1
xr2   r2  c2   vdd vss sg13g2_inv_1
xr3   r3  c3   vdd vss sg13g2_inv_1
xr4   r4  c4   vdd vss sg13g2_inv_1
xr5   r5  c5   vdd vss sg13g2_inv_1
xr6   r6  c6   vdd vss sg13g2_inv_1
xr7   r7  c7   vdd vss sg13g2_inv_1
xr8   r8  c8   vdd vss sg13g2_inv_1
xr9   r9  c9   vdd vss sg13g2_inv_1
xr10  r10 c10  vdd vss sg13g2_inv_1
xr11  r11 c11  vdd vss sg13g2_inv_1
xrd   rd  done vdd vss sg13g2_inv_1
.ends receivers

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Input low
* ----------------------------------------------------------------------------
vvdd_low    vdd_low   0 pwl(0 0 10n {vdd})
vvddio_low  vddio_low 0 pwl(0 0 10n {vddio})
rsrc_low    a_low 0 50
xdut_low a_low vdd_low 0 pad_low ret_low vdd_low vddio_low 0 gpio_out
cpin_low    pad_low 0 2p
xesdp_low   vddio_low pad_low 0 diodevdd_2kv
xesdn_low   vddio_low pad_low 0 diodevss_2kv
xhdr_low    0 vdd_low vcount_low 0 count_header
xcount_low  0 0 0 ret_low
+           lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11
+           done_low vcount_low 0 ring_counter_cells
xiso_low    0 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 done_low
+           lc0 lc1 lc2 lc3 lc4 lc5 lc6 lc7 lc8 lc9 lc10 lc11 ldone vdd_low 0 count_iso
xrcv_low    lc0 lc1 lc2 lc3 lc4 lc5 lc6 lc7 lc8 lc9 lc10 lc11 ldone vdd_low 0 receivers

* ----------------------------------------------------------------------------
* Input high
* ----------------------------------------------------------------------------
vvdd_high   vdd_high   0 pwl(0 0 10n {vdd})
vvddio_high vddio_high 0 pwl(0 0 10n {vddio})
rsrc_high   a_high vdd_high 50
xdut_high a_high vdd_high 0 pad_high ret_high vdd_high vddio_high 0 gpio_out
cpin_high   pad_high 0 2p
xesdp_high  vddio_high pad_high 0 diodevdd_2kv
xesdn_high  vddio_high pad_high 0 diodevss_2kv
xhdr_high   0 vdd_high vcount_high 0 count_header
xcount_high 0 0 0 ret_high
+           hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hi10 hi11
+           done_high vcount_high 0 ring_counter_cells
xiso_high   0 hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hi10 hi11 done_high
+           hc0 hc1 hc2 hc3 hc4 hc5 hc6 hc7 hc8 hc9 hc10 hc11 hdone vdd_high 0 count_iso
xrcv_high   hc0 hc1 hc2 hc3 hc4 hc5 hc6 hc7 hc8 hc9 hc10 hc11 hdone vdd_high 0 receivers

* Both supplies rise within 10 ns, and the vdd detector's trigger turns over
* on the way. With the default trtol the run at tt stopped on a timestep too
* small at 28 ns, and trtol=1 keeps the step short ahead of the turn.
.option trtol=1

* The step is capped at 1 ns through the supply ramps and the enable's
* release delay, to 220 ns, and at a fiftieth of the run, 48 ns, from there
* on, where nothing switches. Without TMAX ngspice caps the step at TSTEP,
* and at a fiftieth of the run once nostepsizelimit is set, so the run stops
* at 220 ns and resumes with the other cap.
.control
stop when time > 220n
tran 1n 2.41u uic
delete all
set nostepsizelimit
resume
let ivdd_low    = i(vvdd_low)
let ivddio_low  = i(vvddio_low)
let ivdd_high   = i(vvdd_high)
let ivddio_high = i(vvddio_high)
set wr_singlescale
set wr_vecnames
wrdata static.dat ivdd_low ivddio_low ivdd_high ivddio_high pad_low pad_high
echo "vdd $&vdd_level" > static.par
echo "vddio $&vddio_level" >> static.par
echo "from_ns 2000" >> static.par
echo "to_ns 2400" >> static.par
.endc
.end
