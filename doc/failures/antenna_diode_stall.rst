Antenna diodes as a secondary clamp stalled the transient
=========================================================

The first form of the `ret_stage` gate protection used the kit's antenna
diodes (dantenna to vss and dpantenna to vddio) behind the series rppd. With
them in place the delay bench at typical ran for over 11 minutes, where it
had taken about 10 s, although its operating point converged. Removing the
dantenna alone restored the run time. Its model is made for reverse bias and
carries a transit time of 0.7 us, and the kit notes that the forward
direction is not modelled.

The clamps are now a grounded-gate thick-oxide nmos and a gate-to-vddio
thick-oxide pmos, 2 um wide each, whose drain junctions clamp the gate node
past the resistor. Their junctions are part of the PSP models, and the delay
bench at typical runs in about 26 s.
