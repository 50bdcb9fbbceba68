* dcd bench: duty-cycle distortion of a 1010 pattern into 2 pF
* ============================================================================
* dcd.sp  1010 pattern at the bit time bit_ns
* ============================================================================
.include ../spice/gpio_out.sp
.include ../spice/count_header.sp

.param vdd=1.2 vddio=3.3 bit_ns=5
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}
.csparam bit_level={bit_ns}
.csparam t_stop={(2 + 10*bit_ns) * 1n}
.csparam t_max={bit_ns * 10p}

* ----------------------------------------------------------------------------
* Supplies and source
* ----------------------------------------------------------------------------
* A pulse width of one bit less one edge gives a 50 % width of exactly one bit.
vvdd    vdd   0 {vdd}
vvddio  vddio 0 {vddio}
vsrc    src   0 pulse(0 {vdd} 1n 100p 100p {bit_ns*1n - 100p} {2*bit_ns*1n})
rsrc    src   a 50
ven     ring_en 0 0

* ----------------------------------------------------------------------------
* Device, pin load and counter input
* ----------------------------------------------------------------------------
xdut    a vdd ring_en pad ret vdd vddio 0 gpio_out
cpin    pad 0 2p
xesd_p  vddio pad 0 diodevdd_2kv
xesd_n  vddio pad 0 diodevss_2kv
xhdr    ring_en vdd vcount 0 count_header
xring   half ret 0 0 vcount 0 sg13g2_dfrbpq_1

* The pattern runs ten bits, which leaves two high and low pairs after the
* first four bits. Over sixteen bits the figures of the pairs of one run
* spread by under 0.005 percentage points at tt, ss_hot and ff_hot.
*
* The step is capped at a hundredth of a bit (20 ps at 500 Mb/s, 50 ps at
* 200 Mb/s), since the pin's mid-level crossings are interpolated linearly
* between time points and the figure is a fraction of the bit.
.control
tran $&t_max $&t_stop 0 $&t_max
set wr_singlescale
set wr_vecnames
wrdata dcd.dat a pad
echo "vdd $&vdd_level" > dcd.par
echo "vddio $&vddio_level" >> dcd.par
echo "bit_ns $&bit_level" >> dcd.par
.endc
.end
