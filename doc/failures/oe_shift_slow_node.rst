The enable shifter's rising node was too slow
=============================================

The first `oe` shifter was a plain cross-coupled pair, 8 um pull-downs
against 1 um latch pmos, with `en` following `oa` and `en_b` following `ob`.
On the schematic at ss_hot the pin enabled high in 2.08 ns and disabled low
in 2.22 ns (oe_timing), over the 2.0 ns limit. Each of those edges waits for
the node that rises through its latch pmos, 0.5 ns after the opposite node
fell, and the NAND3 and NOR3 parallel devices of 2 um then took another
0.8 ns to move their output.

Wider pull-downs against a 2 um latch brought the times to 1.95 and 1.72 ns,
and larger output inverters made them worse again, because the rising node
carried the extra gate load. The shifter now has the data shifter's restore
assists: a weak 1 um by 1 um latch, and an 8 um assist behind a cut device
on each node, the cut following its own node through the output inverter
and one more inverter. A first version gated each cut from the opposite
node's output, which shut the assist before its node had risen and gave
1.86 ns. With the parallel devices at 6 um and 4 um the times at ss_hot are
1.73, 1.47, 1.57 and 1.73 ns on the schematic.
