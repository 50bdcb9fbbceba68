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

At ss_cold the same ramps still give three errors. `pg` lags vddio by
0.42 V at 1.06 V of vddio (27.6 ns into the run, pins 3 to 5), where the
enable shifter's `en_b` is still 0.26 V below vddio and the NOR's output
sits at 0.38 V, so the pull-up of `pg` has under 0.7 V of gate drive at
-40 C. The output PMOS has 0.42 V of gate drive and the pins stay within
32 mV of their reference nodes. Widening xfix_pg from 4 to 16 um moved the
lag by 9 mV only (extracted core, one pin, schematic blocks around it). The
rule is kept as it stands and the start-up row stays open in
signoff/pending at ss_cold.

Two more counts were the bench's own. Pins 3 and 4 of the start-up bench
get vddio 50 ns before vdd, and their 100 kohm pulls were still charging
them through vddio/2 after the release, which the rule of one move toward
the input counted as a second move. Crossings that the pin's reference
node makes in the same span are now taken off. The two pins were also read
at 260 ns, 100 ns after vdd is up, before the enable's release delay had
ended at the slow corners (the pins crossed at 279 ns at ss_cold and at
316 ns at ss_hot). They are read at 600 ns.
