The enable gating took the falling pin over the stretch delay
=============================================================

The enable entered the pre-driver as a third input of the NAND that makes
`ng` and of the NOR that makes `pg`. With the enable devices at the rail end
of each stack and three to four times as wide as the data devices, the
falling pin at ss_hot still reached 1.503 ns on the extracted core, over the
1.5 ns stretch, and 1.499 to 1.517 ns over 20 mismatch samples.

Widening the NOR's pull-downs (`xnr_nb` and `xnr_nn`, 6 to 10 um) took the
falling pin to 1.494 ns but the rising pin from 1.460 to 1.484 ns, through
the added drain load on the NOR's output. The fix was made in in_buf
instead, outside the drawn core: its AOI22 pull-up stack went from 20 to
28 um, which speeds `dn`'s rise and so the falling pin, and its data
pull-downs from 10 to 13 um, which wins back the rise. The pin delays at
ss_hot are 1.442 ns rising and 1.472 ns falling, the dead times at ff_cold
moved by under 1 ps, and the static current at ff_hot rose by
27 to 45 nA (delay and static benches, extracted core).
