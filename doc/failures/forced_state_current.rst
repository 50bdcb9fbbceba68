The forced state drew up to 0.24 mA while vdd was absent
========================================================

The nmos that holds `sb_n` low while vdd is absent (xfix_c, added against
the relaxation loop of the note "The restore assist oscillated against a
weak pull-down during a vdd loss") was first placed across the plain
inverter that drives `sb_n`. In the forced state `sb` is held low, so that
inverter's pmos is fully on, and the two devices fought for as long as vdd
stayed away. A reviewer's runs on the schematic measured 92 uA from vddio at
ss, 105 C, 3.0 V, 154 uA at typical and 237 uA at ff, -40 C, 3.6 V, against
0.05 uA or less without the device. No bench of the project read the supply
current with vdd absent, so the sign-off runs passed.

The `sb_n` stage is now a NOR of `sb` and `vdd_low`. A pmos gated by
`vdd_low`, twice the width of the inverter's pmos, lies in series with it,
and xfix_c is the NOR's second nmos. Once `vdd_low` reaches vddio the series
pmos is off and the forced state has no static path. While `vdd_low` is
still rising the series pmos conducts, so xfix_c keeps its width of five
times the forcing nmos.

The startup bench now prints `iq_vdd_off_ua`, the vddio current of a device
whose vdd is held at 0, at the end of its 1 ms vddio ramp.
