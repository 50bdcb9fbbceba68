Both output devices off after a short low pulse
===============================================

With the sb inverter widened to a 10 um pmos over its 3 um nmos for the
stretch delay, the glitch bench at ss_hot (`signoff sim signoff/gpio_out.toml
glitch --corner ss_hot --samples 0` on a working copy, extracted core) gave
1076 ps with both output
devices off, against the 1000 ps limit. A 0.4 ns low pulse from high pulled
`sb` down to 1.02 V. The sb inverter, whose trip point had moved up with its
pmos, switched and the pre-driver turned the output PMOS off. The restore
detector of `sb` (xdb and the hold inverter) trips lower and did not switch,
so `sb`'s assist stayed cut and only its latch pmos pulled `sb` back. The
output PMOS came back on 1.08 ns later.

The sb inverter's nmos was widened to 6 um, which puts its trip point back
where the 5 um over 3 um first cut had it, below the restore detector's. The
same bench then gave 730 ps at ss_hot. The rule is now written beside the
device: the gate that starts a turn-off must not trip on a smaller dip than
the gate that arms the restore.
