The released-pin rule counted pins that were off
================================================

The start-up bench's first run with board pulls counted three errors at tt
on the extracted core. On the 50 ns vddio ramps with vdd absent, `pg`
lagged vddio by up to 0.35 V near 0.9 V of vddio, against the rule's
0.3 V, while the output PMOS had 0.35 V of gate drive and was off. The
benches now read `pg` only above 1.0 V of vddio, where it lags by 0.12 V at
most on the same run.

The same run also flagged pins whose vdd was up while vddio ramped, because
the detector's output does not follow vdd until vddio is up. The detector
now counts as releasing a pin only above 90 % of vddio, and the spans in
which a deck knows vdd to be absent are named in its parameters.
