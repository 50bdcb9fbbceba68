A trigger with det-gated devices chattered on a slow vdd
=========================================================

With vdd held just short of a trip, `det` parks between the rails and the
rail-fed Schmitt trigger of the vdd detector conducts through both of its
stacks. At ff_cold, 0.1 mV below the rising trip, it drew 27.8 uA from
vddio. The first fix put a long device gated by `det` in every path of the
trigger (xst_p1 0.3/4 um, xst_n1 0.3/10 um, feet and heads under the
feedback switches), gated the feedback switches by `vdd_low`, and buffered
the output through a long inverter. It drew at most 5 uA near a trip and
met the held rows on the extracted core at four corners.

A review of that trigger (design review, section 13) found three faults on
the schematic. With vdd creeping through the falling trip at 10 uV/us at
ff_cold, `vdd_low_b` crossed vddio/2 three times within 6 ns and the
detector drew 346 uA, because the feedback came through three inverters and
the det-gated feet were weak near the turn. The added gate area on `det`
made the detector fire 55 to 64 % later on a vdd loss, and on the extracted
core brownout_fast saw no detector event within its 400 ns loss at ss_hot.
vdd_held also counted two errors at ss_hot.

Five redesigns were then tried on the schematic, at ff_cold first and the
last at the five corners. They are listed below with the result of each.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Trigger
     - Result
   * - Fast Schmitt trigger on `det` with fixed-gate current limiters (0.3/10 um pmos, 0.3/30 um nmos) and feedback switches gated by `seen`
     - Current near a trip 3.4 to 7.8 uA in DC, but every transient stopped on a timestep too small at `det` at the rising turn, with trap and with gear integration
   * - Starved inverter from `det` to `seen`, then the current-limited trigger on `seen`
     - Simulates, but does not snap. `unseen` sat between 10 and 90 % of vddio for 24 to 35 us and the short driver drew 350 uA
   * - Starved buffer and a weak keeper from `vdd_low` to `seen`
     - 87 to 91 uA near a trip unstarved, 15 uA starved, and the same solver stop at `det` on the whole pin
   * - The det-gated trigger with its feedback switches gated by `seen` itself, 1 to 8 um long
     - DC as before. The whole pin stopped on a timestep too small at the rising turn at every length. The detector alone ran, but `seen` still spent 8.8 us between 10 and 90 %
   * - A starved buffer on `det` (limiters 0.3/20 and 0.3/40 um), then a six-transistor Schmitt trigger with limiters, feedback gated by its output
     - Near-trip current at most 4.7 uA and hysteresis 80 to 101 mV at the five corners, and one clean turn on the creep with a 20 ns step cap. But the detector fired 293 to 782 ns after a 5 ns vdd loss, and on a 20 ns vddio ramp with vdd absent `vdd_low_b` rose to 3.6 V at ff_cold, since nothing couples the buffer's output to its safe rail

The rail-fed trigger of finding 45 was restored in the netlist and the
floorplan. It turns over cleanly on every ramp of the project's benches and
fires as before, and its current near a trip stays under the 100 uA row but
over the 10 uA stretch row at the fast corners. On the 10 uV/us creep at
ff_cold it also turns once each way, but `vdd_low_b` spends 1.35 us (rising
trip) and 73.8 us (falling trip) between 10 and 90 % of vddio, with peaks of
122 and 128 uA. This is open in signoff/pending. That stretch row stands in
signoff/pending with its best figure. A fix must keep the regenerating stage
away from `det`, whose sub-microamp load cannot absorb the charge that a
fast loop kicks back into it.
