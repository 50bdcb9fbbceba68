The model bench stopped under a weak output PMOS
================================================

With the planted fault pullup_width_per_finger (the output PMOS at 5 um in
all) the model bench's core deck (`signoff sim signoff/gpio_out.toml model --corner ss_hot` on a
patched clone, extracted core) stopped at ss_hot on a timestep too small,
at 12.09 ns, the corner of the `dn` ramp, with `tran 1p 22n`. The slow pin
was still rising when the falling input began. A fault run that stops gives
no figure, so the fault would not have been shown caught by its row.

The block decks now run with `tran 5p 22n 0 5p`, chosen for the bench's run
time ("gpio_out bench steps and CI time"). With that cap the same deck ran
through, and the model's tpd_rise at ss_hot under the fault was 5.69 ns.
