Planted fault bbm_feedback_early is not caught
==============================================

The planted fault feeds the NOR that makes `pg` from a copy of `ng` driven by
the NAND output, an inverter sized as the ng driver but without the output
gate load. In the fault run of `signoff run signoff/gpio_out.toml` at
ff_cold on the schematic, dead_rise fell from 128 ps to 63 ps. That is still
above the 40 ps limit of the dead_time_rise row, so the row does not fail.

The design keeps its margin, and the fault stays in the configuration as a
listed miss in signoff/pending.

A second slip named in the plan, the NOR fed from `sa` instead of `ng`, was
tried as a planted fault too. In `signoff sim signoff/gpio_out.toml delay
--corner ff_cold` on the patched schematic, dead_rise was 140 ps, because
`sb` rises after `sa` falls and `sb_b` then holds the NOR until the shifter
has flipped. No row can see that slip, so it was not kept. The second
planted fault is the mirror slip on the NAND, fed from `sb_b` instead of
`pg`. There `ng` rises as soon as `sa` is restored, without waiting for
`pg`, and the same run gave a dead_fall of -61 ps, which the dead_time_fall
row catches.

On the core resized for the stretch delay the sign-off run gives 114 ps
without the fault and 94 ps with it at ff_cold. On a rising pin the NOR now
waits for `sb_b` more than for `ng`, so a copy of `ng` that switches early
moves the dead time even less than before.
