* oe_skew bench: oe against a at skews of -1 to +1 ns
* ============================================================================
* oe_skew.sp  output gate overlap and dead time over oe and a edges
* ============================================================================
.include ../spice/gpio_out.sp
.include ../spice/count_header.sp

.param vdd=1.2 vddio=3.3 sweep=1
.param first_ns=4 spacing_ns=4
.csparam vdd_level={vdd}
.csparam vddio_level={vddio}
.csparam first={first_ns}
.csparam spacing={spacing_ns}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdd    vdd   0 {vdd}
vvddio  vddio 0 {vddio}
ven     ring_en 0 0

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* sweep=1 runs every skew from -1 to +1 ns in 100 ps steps, sweep=0 the
* worst skews of that sweep for the mismatch samples. The lines between the
* markers were typed out by bench/oe_skew_edges.tcl.
* begin oe_skew_edges.tcl
.if (sweep == 1)
vsa1 sa1 0 pwl(0 0
+ 4.500n 0 4.600n {vdd} 8.500n {vdd} 8.600n 0 12.450n 0 12.550n {vdd}
+ 16.450n {vdd} 16.550n 0 20.400n 0 20.500n {vdd} 24.400n {vdd} 24.500n 0
+ 28.350n 0 28.450n {vdd} 32.350n {vdd} 32.450n 0 36.300n 0 36.400n {vdd}
+ 40.300n {vdd} 40.400n 0 44.250n 0 44.350n {vdd} 48.250n {vdd} 48.350n 0
+ 52.200n 0 52.300n {vdd} 56.200n {vdd} 56.300n 0 60.150n 0 60.250n {vdd}
+ 64.150n {vdd} 64.250n 0 68.100n 0 68.200n {vdd} 72.100n {vdd} 72.200n 0
+ 76.050n 0 76.150n {vdd} 80.050n {vdd} 80.150n 0 84.000n 0 84.100n {vdd}
+ 88.000n {vdd} 88.100n 0 91.950n 0 92.050n {vdd} 95.950n {vdd} 96.050n 0
+ 99.900n 0 100.000n {vdd} 103.900n {vdd} 104.000n 0 107.850n 0 107.950n {vdd}
+ 111.850n {vdd} 111.950n 0 115.800n 0 115.900n {vdd} 119.800n {vdd} 119.900n 0
+ 123.750n 0 123.850n {vdd} 127.750n {vdd} 127.850n 0 131.700n 0 131.800n {vdd}
+ 135.700n {vdd} 135.800n 0 139.650n 0 139.750n {vdd} 143.650n {vdd} 143.750n 0
+ 147.600n 0 147.700n {vdd} 151.600n {vdd} 151.700n 0 155.550n 0 155.650n {vdd}
+ 159.550n {vdd} 159.650n 0 163.500n 0 163.600n {vdd} 167.500n {vdd} 167.600n 0)
vsoe1 soe1 0 pwl(0 0
+ 3.500n 0 3.600n {vdd} 7.500n {vdd} 7.600n 0 11.550n 0 11.650n {vdd}
+ 15.550n {vdd} 15.650n 0 19.600n 0 19.700n {vdd} 23.600n {vdd} 23.700n 0
+ 27.650n 0 27.750n {vdd} 31.650n {vdd} 31.750n 0 35.700n 0 35.800n {vdd}
+ 39.700n {vdd} 39.800n 0 43.750n 0 43.850n {vdd} 47.750n {vdd} 47.850n 0
+ 51.800n 0 51.900n {vdd} 55.800n {vdd} 55.900n 0 59.850n 0 59.950n {vdd}
+ 63.850n {vdd} 63.950n 0 67.900n 0 68.000n {vdd} 71.900n {vdd} 72.000n 0
+ 75.950n 0 76.050n {vdd} 79.950n {vdd} 80.050n 0 84.000n 0 84.100n {vdd}
+ 88.000n {vdd} 88.100n 0 92.050n 0 92.150n {vdd} 96.050n {vdd} 96.150n 0
+ 100.100n 0 100.200n {vdd} 104.100n {vdd} 104.200n 0 108.150n 0 108.250n {vdd}
+ 112.150n {vdd} 112.250n 0 116.200n 0 116.300n {vdd} 120.200n {vdd} 120.300n 0
+ 124.250n 0 124.350n {vdd} 128.250n {vdd} 128.350n 0 132.300n 0 132.400n {vdd}
+ 136.300n {vdd} 136.400n 0 140.350n 0 140.450n {vdd} 144.350n {vdd} 144.450n 0
+ 148.400n 0 148.500n {vdd} 152.400n {vdd} 152.500n 0 156.450n 0 156.550n {vdd}
+ 160.450n {vdd} 160.550n 0 164.500n 0 164.600n {vdd} 168.500n {vdd} 168.600n 0)
vsa2 sa2 0 pwl(0 0
+ 4.500n 0 4.600n {vdd} 8.500n {vdd} 8.600n 0 12.450n 0 12.550n {vdd}
+ 16.450n {vdd} 16.550n 0 20.400n 0 20.500n {vdd} 24.400n {vdd} 24.500n 0
+ 28.350n 0 28.450n {vdd} 32.350n {vdd} 32.450n 0 36.300n 0 36.400n {vdd}
+ 40.300n {vdd} 40.400n 0 44.250n 0 44.350n {vdd} 48.250n {vdd} 48.350n 0
+ 52.200n 0 52.300n {vdd} 56.200n {vdd} 56.300n 0 60.150n 0 60.250n {vdd}
+ 64.150n {vdd} 64.250n 0 68.100n 0 68.200n {vdd} 72.100n {vdd} 72.200n 0
+ 76.050n 0 76.150n {vdd} 80.050n {vdd} 80.150n 0 84.000n 0 84.100n {vdd}
+ 88.000n {vdd} 88.100n 0 91.950n 0 92.050n {vdd} 95.950n {vdd} 96.050n 0
+ 99.900n 0 100.000n {vdd} 103.900n {vdd} 104.000n 0 107.850n 0 107.950n {vdd}
+ 111.850n {vdd} 111.950n 0 115.800n 0 115.900n {vdd} 119.800n {vdd} 119.900n 0
+ 123.750n 0 123.850n {vdd} 127.750n {vdd} 127.850n 0 131.700n 0 131.800n {vdd}
+ 135.700n {vdd} 135.800n 0 139.650n 0 139.750n {vdd} 143.650n {vdd} 143.750n 0
+ 147.600n 0 147.700n {vdd} 151.600n {vdd} 151.700n 0 155.550n 0 155.650n {vdd}
+ 159.550n {vdd} 159.650n 0 163.500n 0 163.600n {vdd} 167.500n {vdd} 167.600n 0)
vsoe2 soe2 0 pwl(0 {vdd}
+ 3.500n {vdd} 3.600n 0 7.500n 0 7.600n {vdd} 11.550n {vdd} 11.650n 0
+ 15.550n 0 15.650n {vdd} 19.600n {vdd} 19.700n 0 23.600n 0 23.700n {vdd}
+ 27.650n {vdd} 27.750n 0 31.650n 0 31.750n {vdd} 35.700n {vdd} 35.800n 0
+ 39.700n 0 39.800n {vdd} 43.750n {vdd} 43.850n 0 47.750n 0 47.850n {vdd}
+ 51.800n {vdd} 51.900n 0 55.800n 0 55.900n {vdd} 59.850n {vdd} 59.950n 0
+ 63.850n 0 63.950n {vdd} 67.900n {vdd} 68.000n 0 71.900n 0 72.000n {vdd}
+ 75.950n {vdd} 76.050n 0 79.950n 0 80.050n {vdd} 84.000n {vdd} 84.100n 0
+ 88.000n 0 88.100n {vdd} 92.050n {vdd} 92.150n 0 96.050n 0 96.150n {vdd}
+ 100.100n {vdd} 100.200n 0 104.100n 0 104.200n {vdd} 108.150n {vdd} 108.250n 0
+ 112.150n 0 112.250n {vdd} 116.200n {vdd} 116.300n 0 120.200n 0 120.300n {vdd}
+ 124.250n {vdd} 124.350n 0 128.250n 0 128.350n {vdd} 132.300n {vdd} 132.400n 0
+ 136.300n 0 136.400n {vdd} 140.350n {vdd} 140.450n 0 144.350n 0 144.450n {vdd}
+ 148.400n {vdd} 148.500n 0 152.400n 0 152.500n {vdd} 156.450n {vdd} 156.550n 0
+ 160.450n 0 160.550n {vdd} 164.500n {vdd} 164.600n 0 168.500n 0 168.600n {vdd})
.else
vsa1 sa1 0 pwl(0 0
+ 4.500n 0 4.600n {vdd} 8.500n {vdd} 8.600n 0 11.950n 0 12.050n {vdd}
+ 15.950n {vdd} 16.050n 0)
vsoe1 soe1 0 pwl(0 0
+ 3.500n 0 3.600n {vdd} 7.500n {vdd} 7.600n 0 12.050n 0 12.150n {vdd}
+ 16.050n {vdd} 16.150n 0)
vsa2 sa2 0 pwl(0 0
+ 4.500n 0 4.600n {vdd} 8.500n {vdd} 8.600n 0 11.950n 0 12.050n {vdd}
+ 15.950n {vdd} 16.050n 0)
vsoe2 soe2 0 pwl(0 {vdd}
+ 3.500n {vdd} 3.600n 0 7.500n 0 7.600n {vdd} 12.050n {vdd} 12.150n 0
+ 16.050n 0 16.150n {vdd})
.endif
.param events_full=42 events_worst=4
* end oe_skew_edges.tcl
.param events={sweep == 1 ? events_full : events_worst}
.csparam count={events}
.csparam stop_ns={first_ns + events * spacing_ns}
rsa1    sa1  a1  50
rsoe1   soe1 oe1 50
rsa2    sa2  a2  50
rsoe2   soe2 oe2 50

* ----------------------------------------------------------------------------
* Devices and loads
* ----------------------------------------------------------------------------
* 2 pF with the pad cell's ESD diodes, and a 100 kohm pull so that a
* disabled pin has a level
xdut1   a1 oe1 ring_en pad1 ret1 vdd vddio 0 gpio_out
xdut2   a2 oe2 ring_en pad2 ret2 vdd vddio 0 gpio_out
cpin1   pad1 0 2p
cpin2   pad2 0 2p
rpull1  pad1 0     100k
rpull2  pad2 vddio 100k
xesdp1  vddio pad1 0 diodevdd_2kv
xesdn1  vddio pad1 0 diodevss_2kv
xesdp2  vddio pad2 0 diodevdd_2kv
xesdn2  vddio pad2 0 diodevss_2kv
xhdr    ring_en vdd vcount 0 count_header
xring1  half1 ret1 0 0 vcount 0 sg13g2_dfrbpq_1
xring2  half2 ret2 0 0 vcount 0 sg13g2_dfrbpq_1

* The dead time is read from gate crossings interpolated between time
* points, where the step control keeps the step short on every gate edge.
* Against a 20 ps cap, 40 ps moved no figure at ff_cold by more than 0.01 ps.
.control
let stop = stop_ns * 1e-9
tran 40p $&stop 0 40p
let pg1 = v(xdut1.pg)
let ng1 = v(xdut1.ng)
let pg2 = v(xdut2.pg)
let ng2 = v(xdut2.ng)
set wr_singlescale
set wr_vecnames
wrdata oe_skew.dat a1 oe1 pad1 pad2 pg1 ng1 pg2 ng2 a2 oe2
echo "vdd $&vdd_level" > oe_skew.par
echo "vddio $&vddio_level" >> oe_skew.par
echo "first_ns $&first" >> oe_skew.par
echo "spacing_ns $&spacing" >> oe_skew.par
echo "events $&count" >> oe_skew.par
.endc
.end
