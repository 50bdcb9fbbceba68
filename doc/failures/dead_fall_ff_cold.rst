Falling dead time at ff_cold
============================

The first cut gave dead_fall = 33 ps at ff_cold in a transient of the delay
stimulus on the schematic, against the 40 ps limit. The NAND2 that makes
`ng` takes `pg` as its feedback and switched near mid-rail, while dead time
is counted only from `pg` at 80 % of vddio. The slow 50 to 80 % part of the
`pg` edge was therefore lost from the dead time.

The pg inverter was made stronger (pmos 20 um, nmos 10 um) to sharpen that
edge, and the NAND2 pmos on `pg` was widened to 8 um, which moves its
threshold up. The same transient then gave 62 ps at ff_cold.
