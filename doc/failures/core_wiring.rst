The first drawn core was too slow, and the second lost dead time
================================================================

The first layout of ls_core routed every net on a long horizontal track fed
from a column of vertical lines at one side, a channel bus. Its extraction
held 363 fF of wiring, with 40 to 50 fF on each of `sa`, `sb`, `pg`, `ng` and
the two pre-driver gate outputs. With it, `signoff sim signoff/gpio_out.toml
delay --corner ss_hot` gave a tpd_rise of 2.43 ns and a tpd_fall of 2.20 ns,
against the 2.0 ns limit. The schematic had given 1.73 ns and 1.60 ns.

The core was redrawn with the pmos row facing the nmos row, devices in signal
order and each net on one short Metal2 run between its own pins. The wiring
fell to 76 fF (about 10 fF on `sa` and `sb`, under 8 fF on every other inner
net), and the same run gave 1.65 ns and 1.53 ns.

Part of the first layout's dead time had come from that wiring. With the
second layout, dead_fall at ff_cold fell to 46 ps against the 40 ps limit.
The NAND's `pg` pmos was widened from 8 to 20 um, so `nd_out` falls only once
`pg` is near vddio, and the `ng` pull-up was narrowed from 10 to 7 um. The
delay run at ff_cold on the redrawn core then gave a dead_fall of 63 ps, and
the run at ss_hot a tpd_fall of 1.63 ns.
