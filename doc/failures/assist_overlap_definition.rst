Assist overlap counted assists that could not conduct
=====================================================

The first form of the delay bench's `assist_overlap` counted the time an
assist was armed (its cut device on) while its own pull-down gate was high.
It gave 19.9 ns at typical, because after a rising pin the `sa` assist stays
armed for the whole high phase while `dp` holds `sa` low. In that state the
assist device itself is off, since its gate `sb` is high, so nothing flows.

The figure now also requires the opposite node below vddio/2, which is the
condition for the assist device to conduct. Contention between an assist
and its own pull-down needs all three. The figure is 0 ps at typical.

The figure later counted a pmos as conducting only below vddio/2, so gate
voltages of about 1.65 to 2.5 V, where an assist still conducts, went
uncounted. It now takes 80 % of vddio, as the dead time does, and uses the
cut gate `hold_a` or `hold_b` of the current circuit. Each normal edge then
shows about 150 ps in which the cut device has opened while the opposite
node is still below 80 % of vddio and the pull-down is still on (308 ps for
both edges at typical on the schematic, `signoff sim
signoff/gpio_out.toml delay --corner tt`). The glitch bench prints the same
figure over all of its pulses.
