==================================
gpio_out bench steps and CI time
==================================

Every bench is an ngspice transient with gear integration and a relative
tolerance of 1e-4. ngspice writes each time point that it accepts, and
tools/post.tcl, tools/measure.tcl and the model bench read their figures
from those points. A crossing or a value at a fixed time is interpolated
linearly between two points, and a current is averaged by the trapezoidal
rule. The truncation error control of the integrator makes the steps short
on every edge, and the step cap sets how far apart the points are at a
crossing and how long the steps are where nothing switches. The cap is
TMAX, the fourth argument of `tran`, or without it TSTEP, or a fiftieth of
the run once `nostepsizelimit` is set. A deck that needs a short cap only
while a supply moves stops at each change with `stop when time > T`, sets
or unsets `nostepsizelimit` and resumes, since ngspice takes the cap anew
on `resume`. The cap, the length and the saved nodes of each bench follow
from the figures that it reads.

1. Step and length of each bench
================================

The settings of every bench are listed below, with the figure that sets
each cap.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Cap set by
   * - delay, core_delay
     - 22 ns, 10 ps cap
     - Dead time at ff_cold. Against 5 ps it moved by under 0.2 ps.
   * - glitch
     - 220 ns, 20 ps cap
     - The settling time ends at the last point above 10 uA, so it is resolved to the cap. Against 10 ps it moved by 52 ps at tt, 4 % of its margin.
   * - dcd
     - 2 ns and ten bits, a hundredth of a bit
     - Pin crossings at vddio/2. Ten bits leave two high and low pairs after the first four bits. Over sixteen bits the pairs of one run spread by under 0.005 percentage points, and a fiftieth of a bit saved no time.
   * - static
     - 2.41 us, 1 ns cap to 220 ns, a fiftieth of the run (48 ns) after
     - The 10 ns supply ramp and the enable's release delay end before 220 ns, and nothing switches after. The currents are averaged from 2.0 to 2.4 us, once `vdd_ok` has charged, and the total moved by under 0.05 % across that span at every corner in the sign-off run. Both pins must be driven to their input levels through the span.
   * - power
     - 372 ns, a fiftieth of the run (7.4 ns) to 245 ns, then 100 ps
     - The pin waits for the enable's release delay after power-up, up to 160 ns at ss_hot, then toggles from 251 ns, and ten periods from 271 ns are averaged. The pin must rise and fall in each period.
   * - func
     - 580 ns, 10 ps cap
     - The ring and the XSPICE bridges set the step. A 25 ps cap took 347 s against 358 s at tt.
   * - startup
     - 1.2 ms, 200 ns cap to 1020 us, a fiftieth of the run (24 us) after
     - The 1 ms ramps. With the 24 us cap from 25 us on, the run at ff_cold stopped on a timestep too small at 114 us.
   * - vdd_off
     - 61 us, 100 ns cap
     - The mean vddio current over the last 10 us, with vdd absent.
   * - brownout_ramp, brownout_loss
     - 121 us, 2 ns cap while a supply moves, a fiftieth of the run (2.42 us) where both stand still
     - The shifter's flip inside a supply ramp. brownout_loss stopped at ss_cold at 134 ns once until trtol=1 was set, as in brownout_ramp.
   * - brownout_fast
     - 1 us, 100 ps cap
     - The detector's firing time and the output gates through a 40 ns loss
   * - vdd_trip
     - 520 us, 50 ns cap
     - 0.24 mV of vdd, under a hundredth of the margin of any trip row. All ten mismatch samples at ff_cold run with 500 Newton iterations a point.
   * - vdd_ramp
     - 256 us, 50 ns cap
     - Crossing counts. Against 20 ns the counts were unchanged at the five corners and the pin's distance from its reference moved by under 0.01 mV.
   * - vdd_held
     - 134 us, 50 ns cap
     - Settled currents over the last 400 ns of each level
   * - oe_timing
     - 25 ns, 20 ps cap
     - Pin crossings. Against 10 ps no time moved by more than 1.3 ps at tt.
   * - oe_off
     - 120 ns, 250 ps cap
     - Mean leakage over 10 ns and coupled pin moves, which the step control follows. Against 50 ps no figure moved by more than 0.04 % at tt and ff_hot.
   * - oe_skew
     - 20 events of 2 pins, 40 ps cap
     - Gate crossings for the dead time. Against 20 ps it moved no figure at ff_cold by more than 0.01 ps.

The row iq_vdd_off (a pin's vddio current without vdd) was read from the
start-up bench, 200 us after a 1 ms vddio ramp. It is now read from vdd_off,
40 us after a 10 us ramp, because the planted fault nor_series_missing
reruns that row's bench at every corner. The five corners gave 1.0 to
12.3 nA there against 0.6 to 13.4 nA from the start-up bench before.

2. Run time at tt
=================

The CPU time of one run at tt is given below as user plus system time of
the whole `signoff sim signoff/gpio_out.toml BENCH --corner tt --samples 0`
command (with `--at bit_ns=5` for dcd), measured with /usr/bin/time. Both
columns were run on the same circuit, side by side on the 8-core machine
with 12 to 16 simulations at a time. They include the netlisting and the
post-processing, 2 to 4 s a run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (s)
     - After (s)
     - Runs in CI
   * - startup
     - 429.4
     - 227.8
     - 5
   * - iq_vdd_off under nor_series_missing
     - 429.4 (startup)
     - 4.4 (vdd_off)
     - 5
   * - brownout_ramp
     - 402.0
     - 109.0
     - 5
   * - brownout_loss
     - 259.7
     - 52.9
     - 5
   * - vdd_trip
     - 102.8
     - 32.1
     - 15, and 5 under hysteresis_open
   * - vdd_ramp
     - 258.3
     - 76.1
     - 5
   * - dcd, bit_ns 5
     - 21.3
     - 17.4
     - 105
   * - glitch
     - 70.3
     - 55.4
     - 5
   * - oe_off
     - 70.6
     - 51.8
     - 5, and 1 under ng_ungated
   * - oe_timing
     - 22.7
     - 16.0
     - 5
   * - delay
     - 14.2
     - 11.0
     - 45, and 2 under the two dead-time faults
   * - oe_skew
     - 134.3
     - 133.1
     - 5, and 20 short samples
   * - power
     - 31.1
     - 33.2
     - 5
   * - static
     - 144.5
     - 154.4
     - 5

The power bench is longer, since it now waits for the enable. Before, its
average ran from 31 to 131 ns while the pin was still released at every
corner, and it read 1.55 mW at tt against 3.55 mW with the pin toggling.
static ran the same deck with two more saved nodes.

Every figure of these benches at tt moved by under 0.1 % of its margin,
apart from the glitch bench's settling time (3.573 to 3.625 ns against
5 ns), its longest time with both output devices off (632 to 639 ps against
1000 ps), and the power figure above.

3. Whole CI
===========

A whole `.ci/run` on a clean clone before these changes took 73 min 18 s of
wall time and 303.1 CPU minutes (user and system) on 8 cores, with two
other simulations beside it. That run was on the detector with det-gated
devices, whose spec rows failed, and three fault patches that no longer
applied, so some runs were cut short. Its largest parts, as the sum of the
run times of each bench's runs, were dcd 38 min, startup 37 min, its rerun
under nor_series_missing 32 min, func 35 min, brownout_ramp 33 min,
brownout_loss 20 min, vdd_trip 25 min and its rerun under hysteresis_open
17 min.

The whole `.ci/run` was timed on clean clones four times on this machine,
with nothing else of weight running. The last, on the version these
documents describe, took 29 min 2 s of wall time and 173.9 CPU minutes
(172.3 user, 1.6 system) on 8 cores, over the aim of 150 (signoff/pending).
The three before it, with the static bench's former 211 ns run, took
144.8, 151.3 and 169.2 CPU minutes (24 min 6 s, 24 min 46 s and
27 min 56 s), with the same figures to the printed digit. The static
bench's new run took 135 s of user time at tt against 139 s for the former
one, each `signoff sim` run alone and timed with /usr/bin/time. Against the 144.8-minute run, every bench below took 4 to 29 %
longer, the unchanged ones too, so the whole run's CPU time moves by up to
about 20 % from run to run here.

The table below gives the sum of the wall times of each bench's runs in
the last run, eight at a time, which stand for their CPU time. The model
bench's own runs (87 to 113 s a corner), the logic bench, the flow, the
layout builds, the tests and the plots make up the rest.

.. list-table::
   :header-rows: 1

   * - Bench or fault
     - Runs
     - Minutes
   * - func
     - 5
     - 31.9
   * - dcd
     - 125
     - 22.7
   * - startup
     - 5
     - 16.7
   * - oe_skew
     - 25
     - 14.1
   * - static
     - 5
     - 11.8
   * - model bench under weak_pullup and pullup_width_per_finger
     - 2 x 5
     - 16.7
   * - brownout_ramp
     - 5
     - 7.2
   * - vdd_trip
     - 15
     - 5.8
   * - delay
     - 45
     - 4.6
   * - brownout_fast, vdd_ramp, vdd_held
     - 5 each
     - 5.4, 4.8, 4.6
   * - vdd_trip under hysteresis_open
     - 6
     - 4.5
   * - oe_off, glitch, brownout_loss, power
     - 5 each
     - 3.5, 3.5, 3.0, 1.9
   * - oe_timing, vdd_off and the other faults
     -
     - 3.6

Three ways to go further were tried and recorded above: longer step caps
in func (25 ps) and dcd (a fiftieth of a bit), and XSPICE output edges of
100 ps in func, each of which saved under 4 %, and a 24 us cap over the
start-up bench's 1 ms ramps, which stopped at ff_cold. The func bench's
cost is the ring itself, which runs for 360 ns with edges every 1.4 ns. A
16-cycle counter window would take about 10 minutes off and was not made.
