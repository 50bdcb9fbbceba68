Operating point of the switched-off counter at ss_cold
======================================================

Once the static and power benches ran at every corner, ngspice found no
operating point at ss_cold. Gmin stepping and source stepping both failed
and the run fell back to a transient operating point, which can leave a
latch undecided. With count_header off, the counter's supply and every node
of its 143 cells float on leakage alone, which at -40 C is a few pA. A
starting value on the switched supply alone did not help.

Both benches now start from zero with `uic` and ramp the supplies over
10 ns, as the startup bench does, so no operating point is solved. The
static bench at ss_cold then gave 0.0005 uA (input low) and 0.0013 uA
(input high), and at ff_hot 0.199 uA and 0.224 uA, in
`signoff sim signoff/gpio_out.toml static` at those corners on the
schematic.
