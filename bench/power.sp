* power bench: both supplies at a 100 MHz toggle into 2 pF
* ============================================================================
* power.sp  100 MHz square wave, ten periods averaged
* ============================================================================
* The run starts from zero with the supplies ramping over 10 ns, because the
* operating point of the switched-off counter supply fails at -40 C.
.include ../spice/gpio_out.sp
.include ../spice/count_header.sp

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Supplies and source
* ----------------------------------------------------------------------------
vvdd    vdd   0 pwl(0 0 10n {vdd})
vvddio  vddio 0 pwl(0 0 10n {vddio})
vsrc    src   0 pulse(0 {vdd} 251n 100p 100p 4.9n 10n)
rsrc    src   a 50
ven     ring_en 0 0

* ----------------------------------------------------------------------------
* Device, pin load and counter input
* ----------------------------------------------------------------------------
* Outside test the counter's supply is switched off. Of the counter only the
* prescaler flip-flop that ret clocks is kept, on that switched supply. The
* other 142 cells see no ret edge, and with them the run took over 12 minutes.
xdut    a vdd ring_en pad ret vdd vddio 0 gpio_out
cpin    pad 0 2p
xesd_p  vddio pad 0 diodevdd_2kv
xesd_n  vddio pad 0 diodevss_2kv
xhdr    ring_en vdd vcount 0 count_header
xring   half ret 0 0 vcount 0 sg13g2_dfrbpq_1

* The enable follows vdd by up to 160 ns at ss_hot, so the input toggles
* from 251 ns and ten periods from 271 ns are averaged. The step is capped
* at a fiftieth of the run, 7.4 ns, while the pin waits, and at 100 ps from
* 245 ns, where the step control keeps it short on every edge and the cap
* bounds only the flat parts between edges.
.control
set nostepsizelimit
stop when time > 245n
tran 100p 372n uic
delete all
unset nostepsizelimit
resume
let ivdd   = i(vvdd)
let ivddio = i(vvddio)
set wr_singlescale
set wr_vecnames
wrdata power.dat ivdd ivddio pad
echo "vdd $&vdd_level" > power.par
echo "vddio $&vddio_level" >> power.par
echo "from_ns 271" >> power.par
echo "to_ns 371" >> power.par
echo "periods 10" >> power.par
.endc
.end
