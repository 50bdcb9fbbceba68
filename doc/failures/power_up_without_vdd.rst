The pin rose during a slow vddio ramp without vdd
=================================================

The first circuit held the shifter in the pin-low state while vdd was absent
by a one-sided bias, a weak nmos that pulled `sb` low once `sa` rose. During
a 10 us vddio ramp with vdd at 0 and the input low, that bias lost between
about 1.2 and 1.7 V of vddio. `sb` rose, `pg` sat at 0 and the output pmos
lifted the pin to 1.16 V at typical and about 1.7 V at ss, -40 C, 3.6 V,
above the 0.8 V LVTTL input-low level. The start-up bench ramped in 50 ns and
read the pin only at the end, so it could not see this.

vdd_sense, in the vddio domain, now drives `vdd_low` high while vdd is
absent. It is a ratioed stage with no latch, a long pmos load against an
nmos whose gate is vdd, with a gate capacitor to vddio so that `vdd_low`
starts high on a fast ramp too. While `vdd_low` is high, a pmos holds `sa` at
vddio and an nmos holds `sb` at ground in lvl_up, which is the pin-low state,
so the pin is held low by the output nmos from the lowest vddio at which
anything conducts. With vdd up, the load draws about 0.3 uA at ff_hot.

The start-up bench now has ten devices: each fast supply order with the input
low and high, vddio alone over 50 ns, 10 us and 1 ms, both slow orders, and
a loss of vdd over 10 us with vddio up. It counts an error for any pin whose
input is tied low that rises above 0.8 V at any time. At typical on the
schematic (`signoff sim signoff/gpio_out.toml startup --corner tt`) the
highest such pin was 35 mV, with no error.

The crossing run then found a case that the sign-off corners do not reach. At
sf, -40 C, with 1.08 V and 3.6 V, a 50 ns vddio ramp with vdd at 0 lifted the
pin to 1.86 V (`signoff sim records/crossings.toml startup`). Every node
starts at ground, which is the pin-high state of the pre-driver gates, and
with slow nmos devices the forcing in lvl_up took hold only near 1.9 V of
vddio, while the fast output pmos already conducted. A pmos from vddio to
`pg`, gated by `vdd_low_b`, now holds the output PMOS off from its own
threshold upwards, since `vdd_low_b` is low from the start of the ramp. The
same run then gave a highest pin of 38 mV. At fs, -40 C, the same bench had
stopped on a timestep too small in a pad diode after a slow vdd ramp, and it
completes with the current tolerance raised to 0.1 nA.
