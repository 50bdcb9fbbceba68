Falling dead time lost to a faster ng pull-up
=============================================

During the resize for the stretch delay the ng inverter's pmos was widened
from 7 um to 10 um to speed the falling pin. The delay bench at ff_cold
(`signoff sim`, on a working copy with the core extracted) then gave dead_fall = 38.6 ps, under the 40 ps limit, because the rising `ng`
edge that ends the dead time came sooner by the same amount that it saved at
ss_hot.

The pmos was set to 9 um, and the falling pin was sped up instead by the
pg inverter's pmos (28 um) and wider pull-downs. The delay bench at ff_cold
gives 60.6 ps with the final sizes, 59.6 ps in the worst of 20 mismatch
samples.
