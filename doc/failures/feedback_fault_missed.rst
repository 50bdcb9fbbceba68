Planted fault bbm_feedback_early is not caught
==============================================

The planted fault feeds the NOR that makes `pg` from a copy of `ng` driven by
the NAND output, an inverter sized as the ng driver but without the output
gate load. In the fault run of `signoff run signoff/gpio_out.toml` at
ff_cold on the schematic, dead_rise fell from 128 ps to 63 ps. That is still
above the 40 ps limit of the dead_time_rise row, so the row does not fail.

The design keeps its margin, and the fault stays in the configuration as a
listed miss in signoff/pending.
