in_buf holds the input low while the core is forced
===================================================

With the detector's trips above the shifter's flip level, a pin whose input
was high drew 103 uA from vddio with vdd held at 0.55 V at ff, -40 C (the
vdd_held bench on the extracted core). The pull-down `xpd_a`, driven by
in_buf at that vdd, fought the forcing pmos `xfix_a` and the latch for as
long as vdd stayed below the rising trip.

in_buf now takes `vdd_low` through a thick-oxide inverter on vdd, and while
it is high both select lines of the AOI22 are low. dn is then high and dp
low, the state of a low input, so the forced state has no contention. The
data path devices are unchanged.

The order of the two holds matters. With in_buf's hold as fast as the core's,
a falling vdd at ff, 105 C flipped the shifter through in_buf some 16 ns
before the NOR on `sb_n` took hold, and `hold_b` pulsed once (two extra
crossings in the vdd_ramp bench). in_buf's `vdd_ok` now moves tens of
nanoseconds after `vdd_low`, through a weak pull-down and a 54 fF MIM
capacitor, so the core takes hold first and lets go first at every corner.
The vdd_trip bench prints this delay as `inbuf_release_ns`.

The select line that drives the 20 um pmos of the AOI22 is held by an
internal NOR since this change. With a 0.5 um holding nmos the gate bounced
with dn's edge and tpd_fall at ss_hot grew from 1.440 to 1.482 ns. A 4 um
holding nmos brought it back to 1.440 ns.
