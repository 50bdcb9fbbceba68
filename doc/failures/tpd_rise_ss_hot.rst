Rising delay at ss_hot with the first-cut sizes
===============================================

With the starting sizes of the plan (pull-downs 8 um, NAND2 pmos 2 um, pg
inverter 14 um/8 um) a transient of the delay stimulus on the schematic at
ss_hot gave tpd_rise = 1.99 ns, 10 ps inside the 2.0 ns limit. The node
times showed the NAND2 output rising 0.38 ns after `sa` fell, because its
2 um pmos drove the 15 um ng inverter, and `sa` itself fell 0.40 ns after
`dp` rose.

The NAND2 pmos devices were widened to 4 um (`sa`) and 8 um (`pg`), and the
pull-downs to 14 um, with the AOI22 and the dp inverter scaled to drive them.
The same transient then gave 1.79 ns. Wider assists (5 um) were tried in
between and removed again, because their gates load `sa` and `sb` and the
rising delay got worse.
