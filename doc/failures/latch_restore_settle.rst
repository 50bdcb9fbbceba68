Slow settling after a short pulse with wider pull-downs
=======================================================

After the shifter pull-downs grew from 14 um to 30 um for the stretch delay,
the glitch bench at ss_hot (`signoff sim signoff/gpio_out.toml glitch
--corner ss_hot --samples 0` on a working copy, extracted core) took 4.72 ns for both supplies to fall under
10 uA after a 0.3 ns low pulse, against the 5 ns limit and 3.50 ns before. A
pulse that pulls a shifter node only part of the way down does not arm that
node's restore, so the node climbs back on its 0.3/1.0 latch pmos alone. The
wider pull-down drains and the wider gates on the node made that climb
slower, and the gates on the node draw current until it is within a
threshold of vddio.

The latch pmos grew to 1.0/1.0, which keeps its ratio to the pull-downs near
that of the first cut. A 0.6/0.6 latch gave 4.13 ns and 1.0/1.0 gave
3.80 ns. With the final sizes the sign-off run gives 3.37 ns at ss_hot. The
worst case depends on where the pulse width lands, and the bench samples
fixed widths, so the margin to 5 ns is smaller than the figure suggests.
