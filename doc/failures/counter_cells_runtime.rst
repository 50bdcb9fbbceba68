The kit-cell counter run did not finish with its Icarus twin in the deck
=========================================================================

The first bench of the counter on the kit's cells held the Icarus counter in
the same deck, through d_cosim and XSPICE bridges. ngspice then cuts its
truncation tolerance trtol to 1 for the whole circuit, and the run at
ss, -40 C did not finish in 90 minutes with a 50 ps step cap (nor in 30
minutes with a 10 ps cap).

The two counters now run in separate decks with the same sources
(bench/counter_cells.tcl). The Icarus deck takes seconds, and the cells deck
took 59 minutes at ss, -40 C and 12 minutes at ff, 105 C.
