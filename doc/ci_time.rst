==================================
gpio_out bench steps and CI time
==================================

Every bench is an ngspice transient with gear integration and a relative
tolerance of 1e-4. ngspice writes each time point that it accepts, and
tools/post.tcl, tools/measure.tcl and the model bench read their figures
from those points. A crossing or a value at a fixed time is interpolated
linearly between two points, and a current is averaged by the trapezoidal
rule. The truncation error control of the integrator makes the steps short
on every edge, and the step cap (TMAX, the fourth argument of `tran`, or
TSTEP where TMAX is missing) sets how far apart the points are at a
crossing and how long the steps are where nothing switches. The cap of each
bench follows from the figures that it reads. Stimuli, loads, lengths,
rows, corners, mismatch samples and faults are the same as before.

The figures below come from `signoff sim signoff/gpio_out.toml BENCH
--corner tt --samples 0` and, for core_delay, `signoff sim
signoff/ls_core.toml core_delay --corner tt --samples 0`. The dcd bench was
run once for each bit time with `--at bit_ns=N`. The core ls_core is the
extraction of its drawn layout, and in_buf, out_stage, ret_stage and the
counter's cells are their schematics, as in the sign-off run. The
comparison was made on the circuit before the resize for the stretch delay
("gpio_out stretch delay"), with the sizes of the first drawn core, so that
only the step changed between the two runs.

1. Step of each bench
=====================

The settings before and after are listed below, with the figure that sets
each cap. TSTOP of the dcd bench is (2 + 16 bit_ns) ns.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
     - Cap set by
   * - delay
     - `tran 1p 22n`
     - `tran 5p 22n 0 5p`
     - Dead time at ff_cold, 65 ps against 40 ps. A 10 ps cap moved it by
       0.18 ps, 0.7 % of its margin.
   * - core_delay
     - `tran 1p 22n`
     - `tran 5p 22n 0 5p`
     - The same dead time on the core alone
   * - model (run_deck)
     - `tran 1p 22n`
     - `tran 5p 22n 0 5p`
     - Block delays, which the model sums and compares with the path
   * - glitch
     - `tran 5p 220n`
     - `tran 10p 220n 0 10p`
     - The settling time, which ends at the last point above 10 uA and so
       is resolved to the cap
   * - dcd
     - `tran 2p TSTOP`
     - `tran 20p TSTOP 0 20p`
     - Pin crossings at vddio/2. A 50 ps cap moved the 200 Mb/s figure by
       0.033 %, which grows with the bit rate.
   * - static
     - `tran 100p 211n uic`
     - `tran 1n 211n 0 2n uic`
     - Nothing switches in the hold. The 10 ns supply ramp keeps its short
       steps and now takes most of the run.
   * - power
     - `tran 5p 131n uic`
     - `tran 20p 131n 0 20p uic`
     - The charge of each pin edge in the average over ten periods
   * - func
     - `tran 10p 580n`
     - unchanged
     - The ring and the XSPICE bridges set the step. Caps of 20 and 50 ps
       gave the same run time.
   * - startup
     - `tran 1u 1200u 0 100n uic`
     - unchanged
     - Caps of 250 and 500 ns stopped on a timestep too small at fs,
       1.32 V, -40 C and 3.6 V. A 200 ns cap ran there, too close to a stop
       to be kept.
   * - brownout_ramp, brownout_loss
     - `tran 1u 121u 0 2n uic`
     - unchanged
     - A 10 ns cap stopped the ramp on a timestep too small at ss_cold.

The brown-out stops do not follow the cap in order. At fs, 1.32 V, -40 C
and 3.6 V the vdd loss stopped with a 5 ns cap and ran with 10 and 20 ns,
while the ramp ran with 10 ns and stopped with 20 ns. A longer cap would
therefore need a run at every sign-off and crossing corner after each change
of the circuit, and the two benches keep their 2 ns.

2. Run time
===========

The CPU time of one run at tt is given below as user plus sys time of the
whole `signoff sim` command, measured with /usr/bin/time on an 8-core machine
shared with other simulations. It includes the netlisting and the
post-processing, 2 to 3 s a run. The model bench runs three decks and the
Icarus model. The unchanged benches were not run again. A CI run counts the
five corners, 20 mismatch samples at each corner of a row with samples, each
bit time of the dcd rows, and each fault at the corners of its row.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU before (s)
     - CPU after (s)
     - Runs in CI
     - CI before (min)
     - CI after (min)
   * - func
     - 139.6
     - 139.6
     - 5
     - 11.6
     - 11.6
   * - startup
     - 86.4
     - 86.4
     - 10
     - 14.4
     - 14.4
   * - brownout_ramp
     - 80.8
     - 80.8
     - 5
     - 6.7
     - 6.7
   * - brownout_loss
     - 82.1
     - 82.1
     - 5
     - 6.8
     - 6.8
   * - delay
     - 26.9
     - 6.4
     - 47
     - 21.1
     - 5.0
   * - glitch
     - 51.2
     - 28.7
     - 5
     - 4.3
     - 2.4
   * - dcd, bit_ns 5
     - 50.2
     - 10.4
     - 105
     - 87.8
     - 18.1
   * - dcd, bit_ns 2
     - 25.8
     - 6.9
     - 5
     - 2.1
     - 0.6
   * - dcd, bit_ns 2.5
     - 31.2
     - 7.7
     - 5
     - 2.6
     - 0.6
   * - dcd, bit_ns 4
     - 42.4
     - 9.3
     - 5
     - 3.5
     - 0.8
   * - dcd, bit_ns 10
     - 86.8
     - 13.5
     - 5
     - 7.2
     - 1.1
   * - static
     - 139.0
     - 48.9
     - 5
     - 11.6
     - 4.1
   * - power
     - 32.6
     - 13.6
     - 5
     - 2.7
     - 1.1
   * - model
     - 86.3
     - 19.3
     - 10
     - 14.4
     - 3.2
   * - core_delay
     - 20.5
     - 5.3
     - 1
     - 0.3
     - 0.1
   * - Total
     -
     -
     - 223
     - 197
     - 77

The runs come from these rows and faults. delay has 5 nominal runs, 20
mismatch samples at ff_cold for dead time, 20 at ss_hot for tpd and one
fault run at ff_cold for each of bbm_feedback_early and
bbm_feedback_from_sb_b. dcd at 5 ns has 5 nominal runs and 20 samples at each
of the five corners. startup and the model bench each add one fault run a
corner (nor_series_missing and weak_pullup). The core_delay rows of
signoff/ls_core.toml stand at ff_cold alone.

The estimate from tt overstates a CI run. A whole `.ci/run` took 185 CPU
minutes before this change, of which the dcd bench took 97 against the
103 minutes estimated here, and the benches alone are estimated at 197
minutes. The logic bench, the flow, the core's rule checks and extraction,
the three layout builds of the faults, the tests and the plots make up the
rest. Of these, `signoff run signoff/ls_core.toml` took 17 CPU seconds with
the new core_delay deck and ended in SIGNOFF PASS, and `tclsh tests/run.tcl`
took 7 s. The flow and the layout builds were not timed. With the benches at
77 minutes by the same estimate and the rest at 10 to 20 minutes, a whole CI
run is expected at about 80 CPU minutes, or about 40 minutes on a 2-core
machine. The whole `.ci/run` was not run after the change.

3. Figures at tt
================

Every figure with a limit that the changed benches print at tt is given
below. The margin is the distance between the figure before the change and
the tightest limit that applies at tt, and the move is the change of the
figure as a percentage of that margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Limit
     - Margin
     - Move (%)
   * - delay.tpd_rise (ns)
     - 1.07934
     - 1.07951
     - 1.5 max
     - 0.4207
     - 0.04
   * - delay.tpd_fall (ns)
     - 1.06874
     - 1.06898
     - 1.5 max
     - 0.4313
     - 0.06
   * - delay.t_rise (ns)
     - 0.316992
     - 0.317018
     - 1.0 max
     - 0.683
     - 0.00
   * - delay.t_fall (ns)
     - 0.319207
     - 0.319254
     - 1.0 max
     - 0.6808
     - 0.01
   * - delay.dead_rise (ps)
     - 158.714
     - 158.594
     - 40 min
     - 118.7
     - 0.10
   * - delay.dead_fall (ps)
     - 90.0823
     - 90.1352
     - 40 min
     - 50.08
     - 0.11
   * - core_delay.dead_rise (ps)
     - 158.587
     - 158.472
     - 40 min
     - 118.6
     - 0.10
   * - core_delay.dead_fall (ps)
     - 90.0999
     - 90.154
     - 40 min
     - 50.10
     - 0.11
   * - glitch.errors (count)
     - 0
     - 0
     - 0 max
     - 0
     - same count
   * - glitch.undriven_ps (ps)
     - 408.519
     - 408.034
     - 1000 max
     - 591.5
     - 0.08
   * - glitch.settle_ns (ns)
     - 2.49487
     - 2.49428
     - 5 max
     - 2.505
     - 0.02
   * - dcd.dcd_pct at bit_ns 5 (%)
     - -0.127795
     - -0.114641
     - +-10
     - 9.872
     - 0.13
   * - dcd.dcd_pct at bit_ns 2.5 (%)
     - -0.0256502
     - -0.00695393
     - +-10
     - 9.974
     - 0.19
   * - dcd.dcd_pct at bit_ns 2 (%)
     - 0.154749
     - 0.176971
     - +-10
     - 9.845
     - 0.23
   * - dcd.dcd_pct at bit_ns 4 (%)
     - -0.130945
     - -0.116251
     - +-10
     - 9.869
     - 0.15
   * - dcd.dcd_pct at bit_ns 10 (%)
     - -0.0750516
     - -0.0689626
     - +-10
     - 9.925
     - 0.06
   * - static.iq_low (uA)
     - 0.254333
     - 0.254331
     - 2.0 max
     - 1.746
     - 0.00
   * - static.iq_high (uA)
     - 0.25521
     - 0.255208
     - 2.0 max
     - 1.745
     - 0.00
   * - power.power_mw (mW)
     - 3.21498
     - 3.2161
     - 7.0 max
     - 3.785
     - 0.03
   * - model.tpd_rise (ns)
     - 1.058
     - 1.058
     - 2.0 max
     - 0.942
     - 0.00
   * - model.tpd_fall (ns)
     - 1.03
     - 1.03
     - 2.0 max
     - 0.97
     - 0.00
   * - model.error_rise_pct (%)
     - -1.9772
     - -1.9926
     - +-15
     - 13.02
     - 0.12
   * - model.error_fall_pct (%)
     - -3.6238
     - -3.646
     - +-15
     - 11.38
     - 0.20

The largest move is 0.23 % of the margin, at 500 Mb/s. Of the figures
without a limit, the assist overlap of the delay bench moved from 183.364 to
183.269 ps and that of the glitch bench from 6837.46 to 6853.28 ps, and each
block delay of the model bench by at most 0.21 ps.

4. Figures at their binding corners
===================================

Dead time binds at ff_cold, tpd at ss_hot and static current at ff_hot.
These corners were run before and after with the same commands, and the
figures are given below. The core_delay figures before, at ff_cold, and the
static current before, at ff_hot, come from ngspice run on a copy of the
signoff run folder with the old `tran` line. The model figures come from its
own Icarus run, which prints the delays to 1 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
     - Limit
     - Margin
     - Move (%)
   * - delay.dead_rise (ps)
     - ff_cold
     - 106.560
     - 106.455
     - 40 min
     - 66.56
     - 0.16
   * - delay.dead_fall (ps)
     - ff_cold
     - 64.8957
     - 64.899
     - 40 min
     - 24.90
     - 0.01
   * - core_delay.dead_rise (ps)
     - ff_cold
     - 106.537
     - 106.418
     - 40 min
     - 66.54
     - 0.18
   * - core_delay.dead_fall (ps)
     - ff_cold
     - 64.9057
     - 64.9142
     - 40 min
     - 24.91
     - 0.03
   * - delay.tpd_rise (ns)
     - ss_hot
     - 1.68602
     - 1.68608
     - 2.0 max
     - 0.314
     - 0.02
   * - delay.tpd_fall (ns)
     - ss_hot
     - 1.64737
     - 1.64744
     - 2.0 max
     - 0.3526
     - 0.02
   * - static.iq_low (uA)
     - ff_hot
     - 0.638168
     - 0.638156
     - 2.0 max
     - 1.362
     - 0.00
   * - static.iq_high (uA)
     - ff_hot
     - 0.661484
     - 0.661471
     - 2.0 max
     - 1.339
     - 0.00
   * - model.tpd_rise (ns)
     - ss_hot
     - 1.651
     - 1.651
     - 2.0 max
     - 0.349
     - 0.00
   * - model.error_rise_pct (%)
     - ss_hot
     - -2.0771
     - -2.0808
     - +-15
     - 12.92
     - 0.03
   * - model.error_fall_pct (%)
     - ss_hot
     - -3.8462
     - -3.8502
     - +-15
     - 11.15
     - 0.04

The pin edges are fastest at the ff corners, where the dcd figure moves
most. The highest bit rates there are given below, with the figures before
from ngspice run on a copy of the signoff run folder with the old `tran`
line.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
     - Limit
     - Margin
     - Move (%)
   * - dcd.dcd_pct at bit_ns 2 (%)
     - ff_hot
     - 0.778215
     - 0.84557
     - +-10
     - 9.222
     - 0.73
   * - dcd.dcd_pct at bit_ns 2.5 (%)
     - ff_hot
     - 0.529269
     - 0.57929
     - +-10
     - 9.471
     - 0.53
   * - dcd.dcd_pct at bit_ns 2 (%)
     - ff_cold
     - 0.384277
     - 0.43464
     - +-10
     - 9.616
     - 0.52

With the weak_pullup patch applied, the model bench at ss_hot still gives
1.981 ns for the model's tpd_rise and 2.016 ns for the path, as then listed in
signoff/pending. The glitch bench ran at the other four corners with no
error and no stop. Its settling time is 3.488 ns at ss_hot and 3.456 ns at
ff_hot. The delay, dcd (every bit time), static, power and model benches
also ran once at each of the other corners with the new settings, and none
stopped.

5. Changes on the resized core
==============================

Two benches changed again after the core was resized for the stretch delay,
and the sign-off run before the change is the reference.

The planted fault nor_series_missing stopped the startup bench on a
timestep too small in a pad diode, inside the 10 us vddio ramp, at tt and
ss_cold, so its row gave no figure there. The startup bench now allows 500
Newton iterations a time point and caps the step at 80 ns. With that cap
ngspice took steps far below a picosecond at the end of the 1 ms ramp,
which printed as one time with the default six digits, so the times are now
written with 16. The fault then ran at all five corners (153.98, 117.97,
92.36, 237.36 and 186.51 uA of vddio current without vdd at tt, ss_cold,
ss_hot, ff_cold and ff_hot). The nominal figures at the five corners are
the same as the reference's to the digits printed, except the highest pin
at ff_hot, 61.2152 mV before and 61.216 mV after. One run at tt now takes
155 s of CPU time.

The dcd bench caps its step at a hundredth of a bit instead of 20 ps. The
table below gives the figures at tt before and after, from `signoff sim
signoff/gpio_out.toml dcd --corner tt --samples 0 --at bit_ns=N`. One run at
200 Mb/s took 21.1 s of ngspice CPU time before and 14.3 s after, with two
runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Bit (ns)
     - Cap (ps)
     - Before (%)
     - After (%)
     - Margin (%)
     - Move (% of margin)
   * - 2
     - 20
     - 3.08971
     - 3.0897
     - 6.910
     - 0.00
   * - 2.5
     - 25
     - 2.43811
     - 2.4425
     - 7.562
     - 0.06
   * - 4
     - 40
     - 1.50876
     - 1.5201
     - 8.491
     - 0.13
   * - 5
     - 50
     - 1.20598
     - 1.2145
     - 8.794
     - 0.10
   * - 10
     - 100
     - 0.603354
     - 0.60806
     - 9.397
     - 0.05

6. Benches of the vdd detector
==============================

The three benches of the vdd detector came with it, and their steps were set
from their figures. Each run below is one corner's time in the sign-off run
of the version with the hysteretic detector, taken from the file times of
its run folder, with other runs sharing the machine.

.. list-table::
   :header-rows: 1
   :widths: 14 30 40 16

   * - Bench
     - Length and step
     - Reason
     - Time a run
   * - vdd_trip
     - 520 us, cap 10 ns
     - vdd moves 5 mV/us, so 10 ns is 0.05 mV. With a 50 ns cap two of ten mismatch samples at ff_cold stopped on a timestep too small at the release.
     - 50 s
   * - vdd_ramp
     - 256 us, cap 5 ns
     - Every crossing of four shifter nodes is counted, and a 10 ns cap stopped once at ff_cold.
     - 111 to 116 s
   * - vdd_held
     - 85 us, cap 5 ns
     - Currents are means over the last 400 ns of each 2 us level.
     - 38 to 42 s

The vdd_trip bench also runs 10 mismatch samples at ff_cold (489 s in all)
and once more at each corner for the planted fault hysteresis_open, so the
three benches add about 29 CPU minutes to a CI run. The brownout_ramp and
startup benches were given trtol=1 in the same version, after the ramp
stopped at ff_cold and the start-up bench under the fault nor_series_missing
stopped at tt and ss_cold.

7. Whole CI run
===============

`.ci/run` was run on clean clones with an empty HOME, under
`/usr/bin/time -v`. Before the vdd detector it exited 0 after 20 min 0 s of
wall time and 89.2 CPU minutes in all, against 185 CPU minutes before the
steps were changed. With the hysteretic detector, its three benches and the
resized return stage, the final version exited 0 after 29 min 56 s of wall
time and 8622 s of user and 85 s of system CPU time, 145.1 CPU minutes in
all. A run one change earlier, with the same figures, took 33 min 28 s and
146.9 CPU minutes with `make band` and `make crossings` beside it, and one
before that, with less beside it, 23 min 43 s and 133.9 CPU minutes. The
vdd benches add about 29 CPU minutes (section 6), and the aim of 90 CPU
minutes is no longer met. On a 2-core machine the final version needs about
73 minutes of wall time at best, inside CI's 120 minutes.

8. Not run
==========

Figures before and after a change of step were compared at tt and at the
corners given in sections 4 and 5, not on the mismatch samples. The whole
`.ci/run` of section 6 ran the samples and the faults with the new steps,
and none of its runs stopped.
