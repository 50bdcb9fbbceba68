* vdd_off bench: vddio current of a pin without vdd
* ============================================================================
* vdd_off.sp  settled vddio current with vdd absent
* ============================================================================
.include ../spice/gpio_out.sp

.param vdd=1.2 vddio=3.3

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* vddio ramps over 10 us and then stands for 50 us. vdd stays at 0.
vvdd    vdd   0 0
vvddio  vddio 0 pwl(0 0 1u 0 11u {vddio})

* ----------------------------------------------------------------------------
* Device
* ----------------------------------------------------------------------------
* The pin carries the pad cell's ESD diodes, 2 pF and a 100 kohm pull-up, so
* a released pin sits at vddio and its pull carries no current. The ammeter
* reads the pin's own draw, positive from vddio.
rsrc    a 0 50
xdut    a vdd 0 pad ret vdd vddio_dut 0 gpio_out
vmeas   vddio vddio_dut 0
cpin    pad 0 2p
rpull   pad vddio_dut 100k
xesdp   vddio_dut pad 0 diodevdd_2kv
xesdn   vddio_dut pad 0 diodevss_2kv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The tolerances are those of the start-up bench.
.option abstol=1e-10 vntol=1e-4 itl4=500 trtol=1

.control
tran 100n 61u uic
meas tran iq_vdd_off avg i(vmeas) from=51u to=61u
let iq_vdd_off_ua = iq_vdd_off * 1e6
print iq_vdd_off_ua
.endc
.end
