Ring counter leakage at ff_hot
==============================

The ring counter synthesised onto the kit's drive-1 cells is 143 cells with
34 flip-flops. In reset at ff, 105 C, 1.32 V its supply current averaged
2.07 uA in a 200 ns ngspice transient of the cell netlist alone, more than the 2 uA that the specification
allows for both supplies of the whole IP.

The counter is only used in production test, so its supply is switched by
count_header, a 20 um thin-oxide pmos that conducts only while `ring_en` is
high. In `signoff run signoff/gpio_out.toml` the static bench at ff_hot then
gave 0.199 uA with the input low and 0.224 uA with it high, on the schematic. The counter's outputs are not driven while `ring_en` is
low, and it must be reset after `ring_en` rises.
