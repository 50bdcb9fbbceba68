=============================
gpio_out stretch delay
=============================

The specification's stretch target is a propagation delay of 1.5 ns at every
corner. The first drawn core missed it at ss_hot only, with 1.686 ns for a
rising pin and 1.647 ns for a falling one. The slow corner is hot, and the
shifter's pull-downs see only 1.08 V of gate drive there, so every stage of
the path was examined in turn. The architecture was kept, and only device
sizes changed. The target is met at every corner by the first attempt.

1. Where the time went
======================

The table below gives the time of each node's 50 % crossing after the
input's, at ss_hot, for the drawn core before and after the resize. The
figures come from the delay bench's stimulus with the inner nets written
out (`signoff sim signoff/gpio_out.toml delay --corner ss_hot --samples 0`
on a working copy whose deck also saved `sb_b`, `nd_out` and `nr_out`), on
the extracted core with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Pin rising, node (ps)
     - dp
     - sa
     - nd_out
     - ng
     - sb
     - sb_b
     - nr_out
     - pg
     - pad
   * - Before
     - 210
     - 504
     - 717
     - 889
     - 832
     - 927
     - 1130
     - 1287
     - 1686
   * - After
     - 153
     - 357
     - 499
     - 618
     - 619
     - 697
     - 856
     - 981
     - 1366

.. list-table::
   :header-rows: 1

   * - Pin falling, node (ps)
     - dn
     - sb
     - sb_b
     - nr_out
     - pg
     - sa
     - nd_out
     - ng
     - pad
   * - Before
     - 113
     - 420
     - 572
     - 687
     - 857
     - 743
     - 1004
     - 1206
     - 1647
   * - After
     - 98
     - 346
     - 468
     - 575
     - 712
     - 608
     - 831
     - 1008
     - 1436

On a rising pin the NOR that makes `pg` waits for both `ng` and `sb_b`, and
`sb_b` arrives last, because it follows the restore of `sb` after `sa` has
fallen. The dead time before the PMOS turns on (247 ps at ss_hot) is
therefore set by the restore, not by the turn-off, and speeding `ng` alone
does not shorten the path. On a falling pin the turn-off (`pg`) and then the
turn-on (`ng`) are in series, and the `ng` pull-up is held back by the dead
time at ff_cold.

2. Sizes
========

The sizes that changed are listed below. The assists, the sb inverter and
the NAND, NOR and gate inverters grew in proportion to the nodes they drive.
The four AOI22 devices that conduct only in ring mode kept their sizes
(failure note "The ring slowed when the input buffer grew").

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - After
   * - AOI22 data devices (xmux_pa, xmux_pf / xmux_na, xmux_ne)
     - 6 / 3 um
     - 20 / 10 um
   * - dp inverter (pmos / nmos)
     - 4 / 2 um
     - 16 / 8 um
   * - Shifter pull-downs
     - 14 um, 2 fingers
     - 40 um, 4 fingers
   * - Latch pmos
     - 0.3 / 1.0 um
     - 1.0 / 1.0 um
   * - Assist and cut pmos
     - 4 um
     - 10 um
   * - sb inverter (pmos / nmos)
     - 5 / 3 um
     - 10 / 6 um
   * - NAND2 (pmos on sa / nmos stack)
     - 4 / 4 um
     - 8 / 6 um
   * - ng inverter (pmos / nmos)
     - 7 / 5 um
     - 9 / 8 um
   * - NOR2 (pmos stack / nmos)
     - 8 / 4 um
     - 14 / 6 um
   * - pg inverter (pmos / nmos)
     - 20 / 10 um
     - 28 / 14 um

3. Attempt
==========

Each step below was run with `signoff sim signoff/gpio_out.toml delay
--corner ss_hot --samples 0` on a working copy, with the core redrawn and
extracted, and the steps that touched dead time or the restore were also
run at ff_cold and with the glitch bench at ss_hot. The figures are tpd_rise
and tpd_fall at ss_hot in ns.

.. list-table::
   :header-rows: 1

   * - Step
     - Rising
     - Falling
     - Note
   * - Drawn core as before
     - 1.686
     - 1.647
     -
   * - in_buf doubled
     - 1.600
     - 1.601
     -
   * - Pull-downs 20 um
     - 1.567
     - 1.557
     -
   * - Assists 6 um, NOR pmos 12 um, sb inverter pmos 8 um
     - 1.510
     - 1.570
     -
   * - NAND nmos 6 um, ng pmos 10 um
     - 1.552
     - 1.468
     - dead_fall 38.6 ps at ff_cold, undone (failure note "Falling dead time lost to a faster ng pull-up")
   * - Pull-downs 30 um, in_buf 16 / 8 um, assists 10 um
     - 1.434
     - 1.536
     -
   * - pg inverter 28 / 14 um, NOR 14 / 6 um, ng pmos 9 um, sb inverter 10 um
     - 1.448
     - 1.444
     - glitch settling 4.72 ns at ss_hot (failure note "Slow settling after a short pulse with wider pull-downs")
   * - Latch 1.0 / 1.0 um
     - 1.473
     - 1.465
     - both output devices off for 1076 ps (failure note "Both output devices off after a short low pulse")
   * - sb inverter nmos 6 um
     - 1.438
     - 1.499
     -
   * - Pull-downs 40 um in 4 fingers, in_buf 20 / 10 um and 16 / 8 um
     - 1.378
     - 1.447
     -
   * - Ring-only AOI22 devices back to 6 / 3 um
     - 1.366
     - 1.436
     - final

The results of the whole circuit with these sizes, at every corner and with
mismatch, are in the datasheet, section 4, from the sign-off run. The cost
is in power and area: 3.47 mW at tt against 3.21 mW before (limit 7 mW),
and a core of 1946 um2 against 1719 um2.
