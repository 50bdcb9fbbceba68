Power bench run time with the switched-off counter
==================================================

The first power bench carried the whole 143-cell counter behind its switched
supply, so that `ret` was loaded as in the product. At 5 ps steps over
131 ns the run had not finished after 12 minutes and was stopped, against a
budget of 30 s.

Only the prescaler flip-flop is clocked by `ret`, so the bench now keeps that
one kit cell on the switched supply as the load of `ret` and leaves the other
142 cells out. The run at typical took 27 s in
`signoff sim signoff/gpio_out.toml power --corner tt` on the schematic.
