The restore assist oscillated against a weak pull-down during a vdd loss
========================================================================

The cut device of each restore assist follows its own node. A pull-down
that is stronger than the latch pmos but weaker than the assist therefore
makes a relaxation loop: the node falls, its cut device opens, the assist
pulls it back up, the cut device closes, and the node falls again. During a
loss of vdd over 10 us at typical on the schematic, vdd_sense's nmos forcing
pulled `sb` down in that way while `sa` was still low and kept `sb`'s assist
enabled. `sb` and its cut gate oscillated for about 20 ns, with bursts of
about 0.5 mA from vddio, before the pmos forcing raised `sa`. The pin stayed
high throughout and then went low as intended.

An nmos of five times the forcing device now holds `sb_n` low while vdd is
absent, so `hold_b` stays high and `sb`'s assist stays cut. It is gated like
the forcing nmos, by `vdd_low`, so it acts from the same moment. The vdd ramp
and the vdd loss under a standing vddio became benches of their own,
brownout_ramp and brownout_loss, apart from the start-up bench, because the
regenerative flips during slow vdd ramps stopped ngspice on a timestep too
small at some corners. They run with a 2 ns step cap, 100 Newton iterations
per time point and tighter tolerances.

A pull-down that is weak for another reason, such as `dp` at a vdd of about
0.6 V during a slow ramp, meets the same loop on `sa`. It ends as soon as the
opposite node rises, and the brownout_ramp bench passes through it at every
corner, but it has not been removed.
