* glitch bench: short input pulses of both polarities from both base states
* ============================================================================
* glitch.sp  pulses of 0.1 to 1.5 ns through 50 ohm into 2 pF
* ============================================================================
.include ../spice/gpio_out.sp
.include ../spice/count_header.sp

.param vdd=1.2 vddio=3.3
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdd    vdd   0 {vdd}
vvddio  vddio 0 {vddio}
ven     ring_en 0 0

* ----------------------------------------------------------------------------
* Source
* ----------------------------------------------------------------------------
* Pulses are summed in series on a base that steps high at 110 ns. Edges are
* 100 ps, so a flat top of the width less 100 ps gives a 50 % width equal to
* the pulse width. High pulses come from low every 10 ns, low pulses from high.
vstep   s0  0   pwl(0 0 110n 0 110.1n {vdd})
vhi01   s1  s0  pulse(0 {vdd}  10n 100p 100p   1f 1)
vhi02   s2  s1  pulse(0 {vdd}  20n 100p 100p  50p 1)
vhi03   s3  s2  pulse(0 {vdd}  30n 100p 100p 100p 1)
vhi04   s4  s3  pulse(0 {vdd}  40n 100p 100p 200p 1)
vhi05   s5  s4  pulse(0 {vdd}  50n 100p 100p 300p 1)
vhi06   s6  s5  pulse(0 {vdd}  60n 100p 100p 400p 1)
vhi07   s7  s6  pulse(0 {vdd}  70n 100p 100p 500p 1)
vhi08   s8  s7  pulse(0 {vdd}  80n 100p 100p 700p 1)
vhi09   s9  s8  pulse(0 {vdd}  90n 100p 100p 900p 1)
vhi10   s10 s9  pulse(0 {vdd} 100n 100p 100p 1.4n 1)
vlo01   s11 s10 pulse(0 {-vdd} 120n 100p 100p   1f 1)
vlo02   s12 s11 pulse(0 {-vdd} 130n 100p 100p  50p 1)
vlo03   s13 s12 pulse(0 {-vdd} 140n 100p 100p 100p 1)
vlo04   s14 s13 pulse(0 {-vdd} 150n 100p 100p 200p 1)
vlo05   s15 s14 pulse(0 {-vdd} 160n 100p 100p 300p 1)
vlo06   s16 s15 pulse(0 {-vdd} 170n 100p 100p 400p 1)
vlo07   s17 s16 pulse(0 {-vdd} 180n 100p 100p 500p 1)
vlo08   s18 s17 pulse(0 {-vdd} 190n 100p 100p 700p 1)
vlo09   s19 s18 pulse(0 {-vdd} 200n 100p 100p 900p 1)
vlo10   src s19 pulse(0 {-vdd} 210n 100p 100p 1.4n 1)
rsrc    src a   50

* ----------------------------------------------------------------------------
* Device, pin load and counter input
* ----------------------------------------------------------------------------
xdut    a vdd ring_en pad ret vdd vddio 0 gpio_out
cpin    pad 0 2p
xesd_p  vddio pad 0 diodevdd_2kv
xesd_n  vddio pad 0 diodevss_2kv
xhdr    ring_en vdd vcount 0 count_header
xring   half ret 0 0 vcount 0 sg13g2_dfrbpq_1

* The core is drawn, so its inner nets carry their extracted, flattened names.
* The step is capped at 20 ps. The settling time ends at the last time point
* above 10 uA, so it is resolved to the cap. Against 10 ps it moved the
* settling time at tt by 52 ps, 4 % of its margin.
.control
tran 20p 220n 0 20p
let pg     = v(xdut.pg)
let ng     = v(xdut.ng)
let dp     = v(xdut.dp)
let dn     = v(xdut.dn)
let hold_a = v(xdut.xcore.xlvl_hold_a)
let hold_b = v(xdut.xcore.xlvl_hold_b)
let sa     = v(xdut.xcore.sa)
let sb     = v(xdut.xcore.sb)
let ivdd   = i(vvdd)
let ivddio = i(vvddio)
set wr_singlescale
set wr_vecnames
wrdata glitch.dat a pad pg ng dp dn hold_a hold_b sa sb ivdd ivddio
echo "vdd $&vdd_level" > glitch.par
echo "vddio $&vddio_level" >> glitch.par
echo "pulses 20" >> glitch.par
.endc
.end
