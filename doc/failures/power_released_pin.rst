The power bench averaged a released pin
========================================

The power bench starts from zero with both supplies ramping over 10 ns,
toggles `a` from 11 ns and averaged the supply power from 31 to 131 ns.
Once the output enable was given a release delay after in_buf's `hold`,
the pin stayed released for 90 to 160 ns after vdd was up, so most or all
of the average was taken with both output devices off. The sign-off run
printed 1.55 mW at tt and 0.06 mW at one corner, where 3.55 mW is the
pin's power with the pin toggling. No row caught it, because the figure
only has a maximum.

The input now toggles from 251 ns and ten periods from 271 ns are averaged,
and the post-processing fails unless the pin rises and falls through
vddio/2 in each period of the span. The static bench reads its currents
from 2.0 us and fails unless both pins sit at their input levels through
the span.
