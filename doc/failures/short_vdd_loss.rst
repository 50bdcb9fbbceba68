A short vdd loss pulled an enabled pin against its input
========================================================

With vddio up, `a` and `oe` high and a 100 kohm pull-up, vdd fell to 0 V in
5 ns and returned after 40 or 80 ns. The detector did not fire, which is
its design, but in_buf's `vdd_ok` was an inverter on vdd and discharged
with it. On the return `hold` rose, in_buf forced the state of a low input,
and the data shifter flipped before the `oe` shifter had disabled the pin.
At ss_hot `ng` reached 2.48 V and the pin fell from 3.0 V to 2.16 V (a
reviewer's run on the schematic).

A delayed copy of `hold` for in_buf's select lines did not help. Every node
on vdd starts discharged on the return, so the delayed copy started high
and forced the input at once. With it, the brownout_fast bench on the
schematic still found 2.97 V on `ng` at ss_hot and 3.26 V at tt, and the
pin crossed vddio/2 at the losses.

`vdd_ok` is now made in the pin domain by the vdd_ok block in the core, an
inverter of `vdd_low` with long devices and a gate capacitor, and in_buf's
`hold` is a thick-oxide inverter of it on vdd. A loss that the detector does
not see leaves `vdd_ok` high, so in_buf comes back driving `a`, and the pin
stays enabled through the loss. brownout_fast then showed at most 0.065 V
on the wrong output gate at ss_hot and no pin move (schematic).

A second reading found the same fault for a loss that ends just after the
detector fires: `vdd_ok`'s delay then brought in_buf's hold as the forcing
let go, while oe_buf's `oe_ok` had stayed charged. A thick-oxide nmos gated
by `vdd_low` now empties `oe_ok`, so the enable's release delay restarts
after every detector event.
