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
