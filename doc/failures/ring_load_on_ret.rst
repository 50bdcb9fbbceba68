The ring slowed when the input buffer grew
==========================================

The stretch delay widened every device of the AOI22 mux in in_buf by a
factor of three. The devices gated by `ret` and `ring_en` grew with them, so
ret_stage's small inverter saw three times the load, and the func bench at
tt (`signoff sim`, extracted core) gave a ring period of 3.88 ns instead of 3.39 ns, while the data path had
become faster. The model bench gave a ret_stage rising delay of 2.15 ns at
ss_hot instead of 1.16 ns.

Only the devices in the data path carry the new width. The four devices
that conduct in ring mode alone (xmux_pe, xmux_pr, xmux_nr, xmux_nf) keep
their first sizes, and the ring period at tt is 3.39 ns again.
