The vdd detector let go of the pin below the vdd where the shifter works
==========================================================================

The first hysteretic detector sensed vdd with a single thick-oxide nmos
against a 0.3/40 um load, and a second sense device nine, then fourteen,
times wider joined it once vdd was seen. The rising trip lay where a
pull-down carried twenty to forty times the load current, which kept the
forced state's contention under 100 uA, and the falling trip a tenth of that
lower. A reviewer's runs on the schematic then held vdd between the two trips
after a fall from its nominal level and toggled the input. The pull-downs
could no longer flip the latch there, so the pin kept its old level at every
corner, and at ff, 105 C and 0.40 V `sb` parked at 1.68 V and the pin drew
843 uA from vddio. The project's own held bench only stepped vdd upward with
the input fixed, so it could not see this. The DC hysteresis was 56 mV at the
cold corners, with 5 to 6 of 20 mismatch samples below 50 mV, and on a
falling vdd `vdd_low_b` took 100 to 200 ns to turn over, long enough for
`hold_b` to pulse.

The falling trip now lies above the vdd at which a pull-down flips the latch,
40 to 120 mV above it over the sign-off and crossing corners. The load is a
long pmos on vddio like the latch, and the sense devices are stacks of the
pull-downs' device, so the trip follows the flip over process and
temperature. Raising the trips made the forced state's contention grow past
100 uA, since a pull-down at 0.85 V fights the forcing pmos, so in_buf now
holds the state of a low input while vdd is not seen (note "in_buf holds
the input low while the core is forced"). A Schmitt trigger turns
`vdd_low_b` over in nanoseconds both ways.

The vdd_held bench walks vdd down as well as up, and the vdd_ramp bench
counts every move of `sa`, `sb`, `hold_a` and `hold_b` on ramps of 1 to
100 us both ways.
