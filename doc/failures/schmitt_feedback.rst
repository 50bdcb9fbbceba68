The detector's Schmitt trigger had no feedback
==============================================

The trigger that makes `vdd_low_b` from `det` was first drawn with its two
feedback devices returned to its own output, each with gate and drain on
`vdd_low_b`, to keep every nmos off vddio in the drawn rows. Wired that way
they are only extra paths from the stacks' middle nodes to the output. A
reviewer's run of the trigger alone at ff, 105 C found identical thresholds
on rising and falling `det` and a gain of about 4, and on a falling vdd
`vdd_low_b` took 384 ns to turn over, long enough for the forcing pmos and a
pull-down to fight and for `hold_b` to pulse.

The feedback devices now return to the rails, an nmos to vss and a pmos to
vddio, gated by `vdd_low`, the inverted output. With the stacks at 1/0.4 um
and the feedback at 0.3/1 um, the trigger drew about 150 uA from vddio for
as long as `det` sat between its thresholds, and two of ten mismatch samples
of the vdd_trip bench at ff_cold stopped on a timestep too small at the
release. With the feedback at 0.3/2 um and long stacks the trigger stuck
with 42 uA at ss_cold. Stacks of 0.5/1 um (pmos) and 0.3/1 um (nmos) with
feedback of 0.3/8 um switch at every corner, and the peak falls to 40 to
130 uA for a few hundred nanoseconds at each trip (detector alone, schematic,
100 us ramps). All ten mismatch samples then ran.
