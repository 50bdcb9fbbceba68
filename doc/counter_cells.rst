=================================================
Ring counter on the kit's cells behind its header
=================================================

1. Run
======

In the sign-off benches the ring counter runs in Icarus through ngspice's
d_cosim bridge, with an ideal supply. This record checks the same counter
as the kit's cells, synthesised by flow/synth_cells.tcl, behind count_header
on its switched supply. The window is cut to 32 clk cycles for this run, so
the count and synchroniser paths are those of the product and only the
window counter is 5 bits narrower. The ring is driven at 2.2 ns, a little
faster than the fastest ring of any sign-off corner (2.27 ns at ff_cold),
through 50 ohm with 100 ps edges, and clk runs at 100 MHz.

The command `make counter_cells` runs `signoff sim records/counter_cells.toml
counter` at ss_cold and ff_hot. Its bench (bench/counter_cells.tcl) writes
two decks. One holds the cells behind count_header and the other the Icarus
counter with the same sources. A first form held both in one deck, where
the XSPICE bridges made ngspice cut its truncation tolerance and the run did
not finish in 90 minutes at ss_cold. The bench prints both codes at 425 ns,
10 ns after `done` must have risen, and counts a `done` that is not high.

2. Results
==========

The codes of the two counters are given below. The limit is one count
apart, and `done` must be high in both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, kit cells
     - Code, Icarus
     - Difference
     - done errors
     - Run time
   * - ss_cold
     - 73
     - 73
     - 0
     - 0
     - 59 min
   * - ff_hot
     - 73
     - 73
     - 0
     - 0
     - 12 min

The expected code is 320 ns / (2 x 2.2 ns), or 72.7, and both counters
return the same whole count at both corners, so the drop across count_header
and the slow cold cells leave the count intact at the fastest ring. The
whole make target took 71 minutes. The run is on the cells' schematic netlists
without wire loads. The switch of `ring_en` while the ring runs and the
isolation gates were not part of this run.
