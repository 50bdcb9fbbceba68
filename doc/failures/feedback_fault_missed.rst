Planted fault bbm_feedback_early is not caught
==============================================

The planted fault feeds the NOR that makes `pg` from a copy of `ng` driven by
the NAND output, an inverter sized as the ng driver but without the output
gate load. In a transient of the delay stimulus on the schematic at ff_cold,
dead_rise fell from 129 ps to 63 ps, still above the 40 ps limit of the
dead_time_rise row, so the row does not fail.

The design keeps its margin, and the fault stays in the configuration as a
listed miss in signoff/pending.
