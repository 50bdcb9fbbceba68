==============================
gpio_out plan review findings
==============================

1. Findings
===========

The plan of gpio_out was reviewed before the first bench by reviewers who had
only the specification and the plan. They worked concrete cases through it by
reading, without simulation, and reported only faults they could show. A
second reading of the plan later added two cases. The table below gives each
finding with its failing case, its severity, the fix that the design carries,
and the test or run that covers it. Where nothing covers a finding yet, the
table says so and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 25 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - Arming the `sa` assist when `ng` falls, at the start of a rising pin, lets the pull-down fight latch and assist together while `sb` is still low, about nine times the pull-up it was sized for. The falling pin has the mirror case.
     - Arming latch in predrv, set by `pg` low and reset by `ng` high, gating the cut devices so that an assist was armed only after the opposite transition had completed. Finding 12 showed that this strands a node after an aborted transition, and the latch was replaced by cut gates that follow each node's own state.
     - delay bench prints `assist_overlap`, the time an assist conducts (cut and assist device on) while its own pull-down is on, at every corner. func at every corner. The crossing run at sf and ss, -40 C, 1.08 V and 3.6 V is recorded in "gpio_out crossing runs", section 2.
   * - 2
     - serious
     - The pre-driver budget counted one gate and its taper, but the path held a turn-off chain, a confirmation inverter and a turn-on chain, eight thick-oxide stages and about 2.2 to 2.5 ns at the slow corners.
     - `ng = AND(sa, pg)` and `pg = OR(sb_b, ng)`, each a gate and one inverter, with the feedback taken from `pg` and `ng` themselves.
     - delay bench at ss_cold and ss_hot (rows tpd_rise and tpd_fall). The model bench prints the turn-off and turn-on delays of the core apart at every corner.
   * - 3
     - moderate
     - A NAND2-NAND2 mux with two inverters to `dp` took twice its budget by the kit's cell timing.
     - AOI22 mux gives `dn` directly and `dp` one inverter later.
     - Included in every delay figure. The model bench prints the in_buf delay alone at every corner.
   * - 4
     - serious
     - Static current left out the ring counter, which runs in d_cosim and draws nothing in a bench. Its cells leak a large part of the 2 uA limit at ff_hot.
     - The static bench includes the counter synthesised onto the kit's cells. Those 143 cells alone leaked 2.07 uA at ff, 105 C, 1.32 V in an ngspice transient of the cell netlist, so the counter supply is switched by count_header and conducts only while `ring_en` is high.
     - static bench at ff_hot (rows iq_in_low and iq_in_high), with the counter's cell netlist behind count_header.
   * - 5
     - moderate
     - `code` was defined once as ring periods and once as periods of the divided clock, so the function bench would expect twice the count.
     - `code` counts periods of the divided ring clock. The func bench expects T_window / (2 T_ret) within one count, with T_ret measured on `ret`.
     - func at every corner (rows function_typ and function).
   * - 6
     - moderate
     - A planted one-flop synchroniser moves both window ends by one ring edge, so the code does not change and no bench can catch it.
     - The logic bench is cycle-exact against a reference written in the bench, and the logic fault is a window one clk cycle long.
     - logic bench (rows logic_bench and logic_reset), and the planted fault window_off_by_one, which the logic_bench row must catch.
   * - 7
     - moderate
     - A planted fault that merges gates moves the falling delay by 9 to 13 %, inside the 15 % model row.
     - The circuit fault that must move a figure of the model is an output PMOS with half its fingers, caught by project rows on the model's own delays.
     - Rows model_tpd_rise and model_tpd_fall at every corner. The planted fault weak_pullup (7 of the 15 fingers) is not caught, because its path stays inside 2.0 ns (1.708 ns at ss_hot after the resize for the stretch delay, model 1.683 ns), and it stands as a listed miss in signoff/pending. The fault pullup_width_per_finger is caught by model_tpd_rise (finding 37).
   * - 8
     - moderate
     - The port table called `ret` the pin level. A model built from it has no inversion in its ring, which never oscillates.
     - `ret` is the inverted pin level in the port table, the circuit and the model.
     - func ring check on transistors at every corner, and the ring mode of the logic bench around the timed model.
   * - 9
     - moderate
     - With vddio up and vdd at 0 both pull-downs are off, the shifter settles by mismatch, and the pin is driven to a random level for as long as vdd stays off.
     - A weak thick-oxide NMOS pulled `sb` low once `sa` rose. Finding 13 showed that this bias loses at low vddio, and it was replaced by vdd_sense, which holds the shifter in the pin-low state while vdd is absent.
     - startup bench at every corner, with vddio alone over 50 ns, 10 us and 1 ms.
   * - 10
     - moderate
     - After layout, benches that use the schematic core without its wire loads would judge delay, dead time, distortion and power with no wiring on `sa`, `sb` and the pre-driver nets, where by the review's estimate 5 fF on `sa` adds about 0.06 ns at ss_hot.
     - Every schematic carries the estimated wire loads (in the block files, ls_core.sp and gpio_out.sp). Once ls_core is drawn, every transistor row is rerun at all its corners with the extracted core in the top netlist.
     - Every transistor row of signoff/gpio_out.toml now runs on the extracted core at every corner, and its estimated wire loads were removed from the core's schematic. The first drawing was too slow and was redrawn (failure note "The first drawn core was too slow, and the second lost dead time").
   * - 11
     - moderate
     - A ring that stops after a good measurement returns the old code, because the count and its enable are clocked only by the divided ring and nothing in the clk domain clears them.
     - A start asynchronously clears the ring-domain count and its enable synchroniser, and the clear is released one clk cycle before the window opens.
     - tb/ring_counter_tb.sv and the logic bench around the timed model both stop the ring after a good window, start again and require code 0.

2. Review of the first circuit
==============================

The first circuit was read by one reviewer with the specification and the
plan, and run outside CI on cases that its benches did not drive: short input
pulses, slow supply ramps, a PRBS pattern at 400 Mb/s and the crossing
corners. Five findings remained, numbered after the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 25 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 12
     - serious
     - A 0.5 ns high pulse from low left `pg` at vddio and `ng` at 0 for about 2.5 ns at typical, with the pin floating at 2.25 V, because the arming latch moved only on a completed pin transition and `sa` returned on its latch pmos alone. A 0.4 ns low pulse from high left both output devices off for about 3 ns.
     - The arming latch is removed. Each cut device follows its own shifter node through two inverters, so a node that has fallen gets its strong restore path whether or not the pin transition completed (failure note "An aborted transition stranded a shifter node").
     - glitch bench at every corner, rows glitch_errors, glitch_undriven (1000 ps) and glitch_settle (5 ns), on the extracted core. The crossing run of glitch is recorded in "gpio_out crossing runs", section 2.
   * - 13
     - serious
     - A 10 us vddio ramp with vdd at 0 and the input low lifted the pin to 1.16 V at typical and about 1.7 V at ss, -40 C, 3.6 V, because the one-sided bias lost at low vddio.
     - vdd_sense in the vddio domain forces `sa` high and `sb` low while vdd is absent, and a pmos holds `pg` at vddio, with no latch and about 0.3 uA of static current at ff_hot (failure note "The pin rose during a slow vddio ramp without vdd").
     - startup bench at every corner, with eight supply sequences including 10 us and 1 ms vddio ramps with vdd at 0, counting a pin above 0.8 V at any time while its input is low, and the brownout_ramp and brownout_loss benches with a 10 us vdd ramp and a 10 us vdd loss under a standing vddio. The crossing runs of both are recorded in "gpio_out crossing runs", section 2.
   * - 14
     - moderate
     - assist_overlap counted a pmos as on only below vddio/2 and so said nothing about finding 12.
     - The threshold is 80 % of vddio, as in the dead time, and the glitch bench prints the figure too.
     - delay and glitch benches, and tools/test_measure.tcl, which holds a cut gate resting between the two thresholds.
   * - 15
     - moderate
     - The `ret_stage` gate sat on the pad with no series resistor or secondary clamp, and no document named the ESD that the pin expects.
     - A kit rppd of about 0.5 kohm, 2 um wide for the ESD pulse current, and grounded-gate clamps to vddio and vss in front of the gate, with no clamp to vdd. Every bench puts the kit's diodevdd_2kv and diodevss_2kv at the pin, and the README states that assumption.
     - every bench at every corner, with the diodes and the clamp in place.
   * - 16
     - moderate
     - The planted fault bbm_feedback_early moves dead_rise at ff_cold from 128 to 63 ps, inside the limit, so no row sees it.
     - A second planted fault, bbm_feedback_from_sb_b, feeds the NAND from `sb_b` instead of `pg`. The slip named in the review, the NOR fed from `sa`, gave 140 ps and could not be caught (failure note "Planted fault bbm_feedback_early is not caught").
     - faults check in CI, where dead_time_fall at ff_cold must fail under bbm_feedback_from_sb_b (it gave -39 ps on the extracted core). bbm_feedback_early stays a listed miss, at 94 ps against 114 ps on the resized core.

The review also noted that `ret` was loaded by the counter's first flop only
in the power bench, and now every bench in which `ret` toggles (delay,
glitch, dcd, func and power) carries it. The func bench now releases reset
after `ring_en` has powered the counter. The counter's outputs now pass
through AND gates on the always-on vdd (count_iso), which hold them low
while `ring_en` is low, and the static bench loads them with receivers. The
Verilog-to-SPICE writer is kept, with its own tests, and Yosys's write_spice
was not tried in its place.

3. Review of the self-timed restore and the vdd sense
=====================================================

Before the core was drawn, the changed netlists (lvl_up, vdd_sense, predrv,
ls_core and ret_stage) were read by one reviewer who had not designed them
and had only the specification, the plan and those netlists. The reviewer
worked cases by reading and ran twelve small ngspice decks of its own, at
ss and sf at -40 C with 1.08 V and 3.6 V and at ff at 105 C. It found no
serious fault. Its findings and what was done with each are below, numbered
after the tables above.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 25 32

   * - No.
     - Severity
     - Failing case
     - Action
     - Covered by
   * - 17
     - moderate
     - The vdd_sense load draws 0.27 uA at ff, 105 C, 1.32 V and 3.6 V, where its comment said 0.15 uA, and 0.45 uA at ss, -40 C, 3.6 V (reviewer's run).
     - Comment corrected. The load is kept as one device, because the static rows hold with it at about a quarter of the limit.
     - static bench at every corner (rows iq_in_low and iq_in_high).
   * - 18
     - moderate
     - The `ret_stage` series resistor was 0.5 um wide. In a 2 kV human-body-model pulse the pad can rise about 10 V above vddio, which drives an estimated 30 to 40 mA per um through the poly (estimate by reading).
     - rppd widened to 2 um at 4 um length, about the same resistance, and both clamps widened to 5 um.
     - Included in every bench. No ESD pulse has been simulated, so the current density in the resistor is an estimate only.
   * - 19
     - low
     - The vdd_sense inverter draws a 55 to 59 uA crowbar current while a failing vdd sits at its trip point of 0.47 to 0.71 V (reviewer's run).
     - Inverter devices made 0.3 um wide and 2 um long. They drive only the two forcing gates.
     - startup bench, vdd loss over 10 us. The crowbar current itself is not printed by any bench.
   * - 20
     - low
     - On a normal edge the cut gate falls while the opposite node is only at 1.4 to 1.8 V, so for about 75 ps the assist pushes 0.31 mA (ss) to 0.40 mA (sf) into a node whose pull-down is still on. The edge completed in every run (reviewer's run at ss and sf, -40 C, 3.6 V).
     - Not changed. Delaying the cut would leave a runt's node longer on its latch pmos, which is the trade against finding 12.
     - delay bench prints `assist_overlap` at every corner. Mismatch rows on dead time at ff_cold and tpd at ss_hot, and the crossing run at sf, -40 C.
   * - 21
     - low
     - A runt of 220 to 400 ps leaves a node at 1.5 to 2.6 V without opening its cut device, so only the latch pmos restores it, in 1.3 to 2.8 ns, while the opposite assist draws 120 to 340 uA. The pin did not move.
     - Not changed. The pin stays driven, and the restore time is bounded by the glitch rows.
     - glitch bench at every corner (rows glitch_undriven and glitch_settle) and its crossing run.
   * - 22
     - low
     - A 500 ps pulse at sf, -40 C, 3.6 V gave a 1.76 V runt on the pin with both output devices off for up to 370 ps.
     - Not changed. The shortest pulse that passes cleanly is about 0.6 ns, against a 2.5 ns bit at the highest rate. The datasheet states it.
     - glitch bench at the crossing sf, -40 C, 1.08 V and 3.6 V.
   * - 23
     - low
     - On each edge at -40 C and 3.6 V the falling shifter node undershoots to about -0.48 V through the assist channel, forward-biasing the drains on it.
     - Not changed. The injected current at 105 C has not been checked.
     - Not covered by a bench.
   * - 24
     - low
     - The reviewer's supply-sequence runs stopped on a timestep too small at a vdd loss and during a vdd ramp at ff, 105 C, and the project's start-up bench did the same at ff_hot.
     - The start-up bench caps its step at 100 ns and the brown-out benches at 2 ns, and all three allow 100 Newton iterations per time point. The vdd ramp and the vdd loss are separate decks, because a deck with both still stopped at sf, -40 C, 1.08 V and 3.6 V.
     - startup, brownout_ramp and brownout_loss at every corner and at the crossing corners.

The reviewer found these to hold: vddio ramps of 10 ns to 100 us with vdd at
0 kept the pin under 25 mV, vdd rising after vddio releases the forcing
devices, a vdd loss takes the pin low in 60 to 73 ns when abrupt, both
forcing devices are off with vdd up, break-before-make holds for every
half-discharged node, the forced state and the runts, no thick-oxide gate
sees more than vddio, `ret` never exceeds vdd, and a clamp to vdd is
correctly absent.

4. Findings of the crossing and brown-out runs
==============================================

Two more faults showed up when the changed core was run at the crossing
corners and through slow vdd ramps. Neither was seen by a reader.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 25 32

   * - No.
     - Severity
     - Failing case
     - Action
     - Covered by
   * - 25
     - serious
     - At sf, -40 C, 1.08 V and 3.6 V a 50 ns vddio ramp with vdd at 0 lifted the pin to 1.86 V, because every node starts at ground, the pin-high state of the pre-driver gates, and the slow nmos forcing took hold only near 1.9 V of vddio.
     - A pmos from vddio to `pg`, gated by `vdd_low_b`, holds the output PMOS off from its own threshold upwards (failure note "The pin rose during a slow vddio ramp without vdd").
     - startup bench at every corner and at the crossing corners.
   * - 26
     - moderate
     - During a slow loss of vdd the nmos forcing pulled `sb` down against its own restore assist, which `sa` low still enabled, and the pair oscillated for about 20 ns. The same loop can form on `sa` with `dp` at about 0.6 V during a slow vdd ramp.
     - An nmos holds `sb_n` low while vdd is absent, so `sb`'s assist stays cut (failure note "The restore assist oscillated against a weak pull-down during a vdd loss"). The loop on `sa` ends as the opposite node rises and is not removed.
     - brownout_loss and brownout_ramp benches at every corner and at the crossing corners.

5. Review of the forcing devices added after the crossing runs
==============================================================

The devices of findings 25 and 26 (xfix_pg in predrv and xfix_c in lvl_up)
were read by one reviewer who had not designed them, with the
specification, the plan and the netlists. The reviewer ran its own ngspice
decks of gpio_out on the schematic, with 2 pF and the pad diodes, at seven
corners in normal operation and at up to nine through supply sequences, and
compared each case with and without the two devices.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 25 32

   * - No.
     - Severity
     - Failing case
     - Action
     - Covered by
   * - 27
     - serious
     - With vdd absent, xfix_c fought the pmos of the `sb_n` inverter, whose gate `sb` is held low, and the pin drew 92 uA (ss, 105 C, 3.0 V) to 237 uA (ff, -40 C, 3.6 V) from vddio, against 0.05 uA or less without the device (reviewer's run).
     - `sb_n` is now a NOR of `sb` and `vdd_low`, with a series pmos gated by `vdd_low` (failure note "The forced state drew up to 0.24 mA while vdd was absent").
     - row iq_vdd_off (at most 2.0 uA) on the startup bench at every corner, and the planted fault nor_series_missing, which puts the plain inverter back and must fail that row.
   * - 28
     - moderate
     - The 5 um gate of xfix_c on `vdd_low` slows the detector. On a 50 ns vddio ramp at sf, -40 C, 3.6 V, `vdd_low_b` first fell 1 V below vddio at 2.61 V of vddio, against 1.82 V without it, and an abrupt vdd loss was detected in 91 ns against 72 ns. The reviewer's bench did not reproduce the 1.86 V pin of finding 25, with or without xfix_pg.
     - Not changed. xfix_c keeps its width, because the series pmos of finding 27 still conducts while `vdd_low` rises. The pin stayed under 62 mV on every ramp of the startup bench at every sign-off and crossing corner, where finding 25 was seen with every node starting at ground.
     - startup bench at every corner and at the crossing corners.
   * - 29
     - low
     - On a 100 us vdd loss at ff, 105 C, 1.32 V and 3.6 V with the input high, `hold_b` crossed vddio/2 five times in 4.4 ns while `vdd_low` was just above threshold. `sb` never reached vddio/2, the pin fell once and the circuit settled within 0.4 us.
     - Not changed.
     - brownout_loss bench (10 us loss) at every corner. A 100 us loss is not in any bench.
   * - 30
     - low
     - A vdd collapse within 1 ns at ff, 105 C kicks `vdd_low` to -0.32 V through the gate of the detector's pull-up, and xfix_c then sees 3.91 V from gate to drain for 21 ns. The kick is there without xfix_c too (-0.35 V) and reaches xfix_b as well. The series pmos of finding 27 later saw the same 3.91 V from gate to source, above 3.8 V for 6.6 ns.
     - Not changed. The stress lasts tens of nanoseconds at a collapse of the core supply.
     - Not covered by a bench.

The reviewer found these to hold in normal operation: `vdd_low` at 1.0 to
2.4 mV, both devices leaking under 0.3 nA at ff, 105 C, the static current
unchanged to within 1 nA, and delay and dead time moved by at most 1.3 ps
and 0.5 ps. With the input low the pin peaked at 61 mV on vddio ramps of
50 ns, 10 us and 1 ms at nine corners. A 10 us vdd loss showed one `sb`
crossing with the change and 15 to 91 without it. No thick-oxide gate saw
more than 3.64 V gate to source. It did not run the extracted layout,
mismatch, a loss of vddio with vdd up, a 1 ms vdd loss, `ring_en` high or
an ESD pulse.

6. Review of the NOR on sb_n
============================

The fix of finding 27 was read by a second reviewer who had not designed the
circuit, with the specification, the plan and the netlists. It ran about 90
transients and 24 DC sweeps of vdd on the schematic at the five process
corners, with 2 pF and the pad diodes, and compared each case with a copy in
which the series pmos was removed. That copy reproduced the first form's
92 to 237 uA exactly. The settled vddio current of the whole pin with vdd at
0 is now 0.04 nA at typical to 10.8 nA at ff, 105 C.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 25 32

   * - No.
     - Severity
     - Failing case
     - Action
     - Covered by
   * - 31
     - moderate
     - On a 10 us vdd ramp to 1.32 V at ff, 105 C, 3.6 V with the input high, `sb` and `hold_b` oscillated for about 55 ns near 0.52 V of vdd, with a 2.5 ns period, and `sa` and `hold_a` chattered as well. vddio drew 0.14 to 0.96 mA per pin meanwhile. The same happens on 1 us and 100 us ramps, at ff, 105 C, 1.08 V, 3.0 V, at ff, 60 C, and at fs, 105 C. The pin rose exactly once in every case, and the output devices overlapped by at most 150 uA. The form without the series pmos chatters the same way.
     - Not changed. The suggested fix, one regenerated copy of `vdd_low` (two inverters or a Schmitt stage) that releases the forcing and the NOR together, is a change of the detector that needs its own review. The item stands in signoff/pending as ramp_chatter.
     - brownout_ramp bench at every corner and at the crossing corners, which reads the pin only. No bench counts crossings of the inner nodes.
   * - 32
     - low
     - With vdd parked just below the detector's trip point there is still a static path, through the NOR pmos pair into xfix_c and through the `hold_b` inverter with `sb_n` at mid-rail. It peaks at 243 uA per pin at ff, -40 C, 3.6 V, in a band of vdd from 0.54 to 0.60 V, and at 87 uA at ss, 105 C, 3.0 V. A 100 us vdd loss at ff, -40 C spends 1.6 us above 100 uA. The first form drew 110 to 327 uA in the same band.
     - Not changed. The band is passed only while vdd ramps or fails. A sharpened `vdd_low` as in finding 31 would narrow it.
     - Not covered by a bench.
   * - 33
     - low
     - The new comment on xfix_c said that it beats the NOR's pmos pair whenever xfix_b beats the latch pmos. On 100 us vdd losses with the input high `hold_b` dipped once, for 64 ns at ff, -40 C and 142 ns at ff, 105 C, with `sa` already high and `sb`'s assist off.
     - Comment reworded. No circuit change.
     - Not a circuit fault.

The reviewer found these to hold: pin delay and dead time within 1 ps of
the copy without the series pmos at five corners, with about 60 ps more from
`sb` falling to `hold_b` falling; pulses of 0.2 to 1.0 ns of both
polarities leave both output devices off for at most 700 ps (695 ps
without), and the pin returned to its base level every time; a slow vdd
loss of 10 us and 100 us at six corners gave at most one `sb` crossing and
at most 2.7 uA of shoot-through; and the pin stayed at 0 V with its input
low through the vdd ramps. It did not run mismatch, the extracted layout,
vdd losses slower than 100 us, a loss of vddio or vddio ramps with vdd up.

7. Review of the drawn core, the model and the logic
====================================================

The landing with the drawn core, the timed model, the logic flow and the
datasheet was read by one reviewer with the specification, the plan and the
project, and its benches were run outside the project on the extracted core
at the eight crossing corners. Delay, edges, dead time, PRBS7 at 400 Mb/s,
runt pulses, `ring_en` bursts and vddio ramps without vdd held there. Seven
findings remained, numbered after the table above. Findings 34 to 39 are
acted on. Finding 40 is planned after the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 25 32

   * - No.
     - Severity
     - Failing case
     - Action
     - Covered by
   * - 34
     - serious
     - The vdd detector is ratioed and has no hysteresis. With vdd held still inside its trip band under a standing vddio, a pin drew a steady 135 to 153 uA from vddio at sf, -40 C, 3.6 V, 163 uA at ff, -40 C and 129 uA at ff, 105 C. On slow vdd ramps the inner nodes chatter (finding 31).
     - A new detector, reviewed twice before it was drawn (section 8). Its load is a long pmos on vddio and its sense devices stacks of the pull-downs' device, so both trips follow the vdd at which a pull-down flips the latch. A second stack joins once vdd is seen, which gives the hysteresis, and a Schmitt trigger makes `vdd_low_b` and an inverter `vdd_low`, which release the forcing devices and the NOR together. in_buf holds the state of a low input while `vdd_low` is high, so the forced state has no contention.
     - The project rows vdd_trip_rise (at most 0.95 V), vdd_hysteresis (at least 50 mV, and with 10 mismatch samples at ff_cold), vdd_trip_inbuf_level, vdd_ramp_crossings and vdd_ramp_errors (ramps of 1, 10 and 100 us both ways, input high and low), vdd_held_current (at most 100 uA, vdd at 0 to 1.0 V in 50 mV steps up and down) and vdd_held_errors, at every corner. The planted fault hysteresis_open fails vdd_hysteresis.
   * - 35
     - serious
     - The timed model delayed the pin inertially by the whole path delay, so it dropped every pulse shorter than 1.06 ns at tt and 1.65 ns at ss_hot, while the transistors passed a 0.8 ns pulse to 2.98 V at tt. Its comment claimed the opposite.
     - The pin follows its input through transport delays. A pulse shorter than the rejection width of its level is dropped, and a pulse a little longer loses a deficit that falls linearly to zero over a recovery width. The model bench fits the three figures at each corner from a sweep of pulses on the transistor path, leaving out the check widths of 0.7 and 1.0 ns. The model's comments say where it departs from the transistors.
     - Model bench at every corner: rejection widths, pin widths of model and transistors for 0.7 and 1.0 ns pulses of both levels, and the project row model_pin_width_error (+-15 % at 1.0 ns). The logic bench drives pulses just above and below the rejection width of each level.
   * - 36
     - serious
     - The production-test code band (959 to 2258) spans the five sign-off corners, not the tester's one condition. An output PMOS with 7 of its 15 fingers misses 2.0 ns at ss_hot, yet moves the code at tt only from 1516 to 1472, inside the band. ret_stage's rising delay is a large share of the ring period and hides the path.
     - The return inverter's pmos is 24 um wide in place of 2 um, and its nmos stays at 1 um so that a slow pin rise still reaches the ring. ret_stage's share of the period fell from 29 to 33 % to 21 to 23 % over the sign-off corners. The band is set at 25 C, 1.2 V and 3.3 V over tt, ss, ff, sf and fs with 14 mismatch samples each, at 1558 to 2200. The 7-finger pull-up moves the code from 1574 to 1483 on an ss part, caught, and from 1871 to 1772 on a tt part, still inside the band.
     - The func bench prints ret_share_pct, held under 25 % at every corner by the project row ret_share. `make band` writes records/band.rst outside CI. The miss on a tt part is written beside weak_pullup in signoff/pending.
   * - 37
     - moderate
     - No circuit fault that moves a figure of the model was caught. weak_pullup gave a model tpd_rise of 1.981 ns at ss_hot, inside 2.0 ns.
     - A second slip is planted, pullup_width_per_finger: the output PMOS typed with the width of one finger where SPICE wants the total. weak_pullup stays as a listed miss.
     - Faults check in CI. pullup_width_per_finger fails model_tpd_rise at every corner (3.52 ns at tt to 5.41 ns at ss_hot in the sign-off run). The model bench's block decks stopped on a timestep too small at ss_hot under that fault until their step was capped (failure note "The model bench stopped under a weak output PMOS").
   * - 38
     - moderate
     - CI cost 185 CPU minutes, 97 of them in the dcd bench, because `tran 2p` capped its step at 2 ps over 16 bits. A 2-core machine would need about 95 of CI's 120 minutes.
     - Each bench's step cap follows the accuracy its figures need ("gpio_out bench steps and CI time"). Every changed figure moved by less than 1 % of its margin at tt. No row, corner, sample or fault was dropped.
     - The table of figures before and after in "gpio_out bench steps and CI time", sections 3 and 4, and the wall and CPU time of a whole `.ci/run` in its section 6.
   * - 39
     - moderate
     - The shifter's pull-down drains undershoot to -0.50 V on every edge, with only three 1 um substrate ties under the vss rail and no guard ring between them and the vddio n-well. xdb_s, xfix_c and xfix_pg are missing from the floorplan, so db_s runs the length of the block.
     - The pull-downs and their dummies stand in a p+ guard ring on vss, with contacts on all four sides. Its bottom side lies under the vss rail, and its top side, which the gate lines cross on Metal1, is strapped on Metal2. xdb_s stands beside xdb_p, xfix_c beside xdb_n and xfix_pg beside xpg_p, and the layout script stops on a device of the netlist that has no place in the floorplan. In the extraction of `signoff run signoff/ls_core.toml`, db_s couples to neither pg nor ng, against 1.61 fF and 0.31 fF before.
     - DRC and LVS of signoff/ls_core.toml on the drawn ring, and `make rules`, where the farthest N+ lies 14.7 um from a substrate tie. The planted fault missing_tie now leaves out the tie at the right end of the vss rail, since the ring made the tie between the shifter and the pre-driver redundant.
   * - 40
     - moderate
     - gpio_out has no output enable, yet quad-SPI data pins and general-purpose pins are bidirectional.
     - Planned after the specification, with slew-rate control.
     - To be planned at the next review.

8. Review of the vdd detector
=============================

The detector of finding 34 was read twice before it was drawn, each time by
one reviewer who had not designed it, with the specification, the plan and
the netlists, and with runs of the reviewer's own on the schematic. The first
reading took a detector whose hysteresis came from a second sense device
joining a single one, against the old 0.3/40 um load. Its four findings are
numbered 41 to 44. The second reading took the revision below, and its
finding is numbered 45.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 25 32

   * - No.
     - Severity
     - Failing case
     - Action
     - Covered by
   * - 41
     - serious
     - With vdd brought down into the hysteresis band and the input toggled there, the forcing was released at a vdd where the pull-downs could not flip the latch. The pin kept its old level at every corner run, and at ff, 105 C and 0.40 V `sb` parked at 1.68 V while the pin drew 843 uA from vddio.
     - Both trips now lie above the vdd at which a pull-down flips the latch, by 40 to 120 mV. The load is a long pmos on vddio and the sense devices are stacks of the pull-downs' device, so the trips follow the flip over process and temperature. Because the pull-downs then fight the forcing pmos below the rising trip, in_buf holds the state of a low input while `vdd_low` is high (failure notes "The vdd detector let go of the pin below the vdd where the shifter works" and "in_buf holds the input low while the core is forced").
     - vdd_held bench, vdd stepped up and down, input high and low (vdd_held_current, vdd_held_errors). The second reading ran levels entered both ways with the input toggled at each, at tt, ss_cold, ff_hot, fs_hot and ff_cold, and the pin followed its input wherever the forcing was released.
   * - 42
     - serious
     - DC hysteresis of 56 mV at the cold corners, and 5 to 6 of 20 mismatch samples under 50 mV.
     - The holding stack is twice as wide as the rising stack, and the trigger adds its own. The trips are read on a 250 us ramp, where a 20 us ramp read 30 to 40 mV more.
     - vdd_hysteresis at every corner and vdd_hysteresis_mismatch with 10 samples at ff_cold. The second reading gave 75 to 103 mV at ss_cold and 70 to 97 mV at ff, -40 C, 3.0 V over 16 samples of the detector alone. The planted fault hysteresis_open fails vdd_hysteresis.
   * - 43
     - moderate
     - On a falling vdd, `vdd_low_b` took 100 to 200 ns to turn over, so `vdd_low` and `vdd_low_b` disagreed, `sa` was pulled high 46 ns before `sb` fell and `hold_b` pulsed.
     - A Schmitt trigger makes `vdd_low_b`, and an inverter `vdd_low` (see 45 for its first form).
     - vdd_ramp bench, ramps of 1, 10 and 100 us both ways, every move of `sa`, `sb`, `hold_a` and `hold_b` counted against the expected ones (vdd_ramp_crossings). vdd_trip prints the skew between `vdd_low` and `vdd_low_b` at the release.
   * - 44
     - moderate
     - Right after the release at hot fast corners the latch flipped over 100 ns, with `sa` near mid-rail and `hold_a` pulsing.
     - Covered by 41, since the release now lies above the flip.
     - vdd_ramp_crossings at every corner.
   * - 45
     - serious
     - The first Schmitt trigger had its feedback devices wired with gate and drain both on `vdd_low_b`. They gave no feedback, the trigger had no hysteresis and a gain of about 4, and on a falling vdd `vdd_low_b` took 384 ns to turn over at ff, 105 C. `xfix_a` was then half on against the pull-down until in_buf's hold arrived, `sa` crept to mid-rail for up to 48 ns and `hold_b` pulsed at ff and fs at 105 C.
     - The feedback devices return to the rails, an nmos to vss and a pmos to vddio, both gated by `vdd_low`. With short devices the trigger then drew 150 uA from vddio while `det` crossed, so every device of the trigger is long, and it draws 40 to 130 uA for a few hundred nanoseconds at each trip (detector alone, schematic, 100 us ramps).
     - vdd_ramp_crossings and vdd_trip at every corner on the extracted core. The second reading found the trips within 1 mV of the designer's, the rising trip at most 0.886 V over eleven corners, the static current at 0.12 to 0.48 uA, and the settled current with vdd held at most 9.9 uA.

The second reading did not run the level bench at sf_cold, fs_cold, ss_hot,
ss at -40 C with 3.6 V or sf at 105 C, ramps at tt, ff_cold and the cold sf
and fs corners, mismatch on the whole pin, vddio ramps with vdd held inside
the band, or the corrected trigger in the whole circuit. The project's
benches above ran the corrected trigger at the sign-off corners on the
extracted core. The crossing corners, mismatch on the whole pin and vddio
ramps with vdd inside the band were not run by the project either.

9. Review of the detector, the band and the stretch delay
=========================================================

The landing that met the stretch delay was read by one reviewer who had not
designed it, with runs of the reviewer's own. Its findings are numbered 46
to 50. Finding 48 is planned for a later landing and is listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 25 32

   * - No.
     - Severity
     - Failing case
     - Action
     - Covered by
   * - 46
     - moderate
     - With vdd held within about 11 mV below either trip, `det` parks near mid-rail and the trigger draws a steady crowbar current from vddio, 27.8 uA at ff_cold 0.1 mV below the rising trip. The held bench stepped vdd by 50 mV and never landed there, so the stated 5.8 uA was wrong.
     - A trigger with a long det-gated device in every path held the current to 5 uA, but chattered on a slow vdd and fired late, and was withdrawn (section 13). The rail-fed trigger stands, and the stretch row on the current near a trip stays open in signoff/pending.
     - vdd_held adds levels 0.1, 1 and 3 mV below each trip that it finds on its own ramp, at every corner. vdd_held_current covers them, and a stretch row holds the current near a trip to 10 uA.
   * - 47
     - moderate
     - The model's pin width was judged for a 1.0 ns pulse only. A 0.6 ns low pulse reached the pin for 0.374 ns in the model against 0.294 ns on the transistors at tt.
     - A squared ramp fitted near the rejection width, on every width of the sweep.
     - Rows on the model's pin width for 0.6, 0.8 and 1.0 ns pulses of both polarities, within 15 % or 50 ps, and a count of pulses that the transistors pass and the model drops, at every corner.
   * - 48
     - serious
     - The production-test band is the spread of good parts and no screen for the 2.0 ns limit. The process spread (642 counts) is seven times the move of a weak pull-up (about 95 counts).
     - Planned: a reference ring of the path's own thick-oxide devices, counted in the same window, and a screen on the ratio of the two codes.
     - Not built. Listed in signoff/pending.
   * - 49
     - moderate
     - CI took 153 CPU minutes, and each new mode adds benches at five corners.
     - Each bench's step, length and saved nodes follow the accuracy its figures need.
     - `time .ci/run` in the closing note and in doc/ci_time.rst.
   * - 50
     - serious
     - While vdd is absent the pin was driven low, which defeats the pull-up that holds a flash's chip select at power-up and fights any other driver on a shared line. The IP had no output enable for bidirectional pins.
     - Output enable `oe` with its own shifter, and the detector forces the pin to high impedance while vdd is absent (section 10).
     - oe_timing, oe_off, oe_skew and the start-up, brown-out and vdd benches with 100 kohm pulls both ways. The planted fault ng_ungated.

10. Review of the plan for output enable
========================================

The plan for the output enable was read by one reviewer who had not written
it, by hand calculation and without simulation. Its findings are numbered 51
to 55, and the design carries each fix.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 25 32

   * - No.
     - Severity
     - Failing case
     - Action
     - Covered by
   * - 51
     - serious
     - Released at the detector's trip together with the data shifter, the enable of a pin whose input is high would drive the pin low for the 24 to 36 ns by which in_buf lags the detector.
     - `oe` is forced off first and released last. The `oe` shifter's enabling pull-down is cut by a series device on `vdd_low_b`, and oe_buf releases `oe` through `oe_ok`, a second delay after in_buf's `hold`.
     - brownout_ramp with `a` and `oe` high and a pull-up, the mirror case, and `a` low with a pull-up: the pin moves at most once, toward `a`. vdd_held holds vdd 10, 30 and 60 mV below the falling trip with `oe` high.
   * - 52
     - serious
     - A released pin with a pull-up sits at vddio, so the old rule that counted a pin that is not low while vdd is absent would fail correct silicon.
     - Below the release an error is an output device on (`pg` more than 0.3 V below vddio, or `ng` more than 0.3 V above vss) or the pin more than 0.8 V from its reference node. Above the release with `oe` high the pin follows `a` as before.
     - startup, brownout_ramp, brownout_loss, vdd_ramp and vdd_held at every corner.
   * - 53
     - serious
     - A 100 kohm pull into about 2.2 pF lags a 50 ns vddio ramp by about 3 V, so a released pin judged against its rail fails.
     - Each pin is judged against a reference node in the same deck, with the same pull, 2 pF, 100 fF of wire and the ESD diodes and no IP.
     - The same benches.
   * - 54
     - serious
     - A dead time read from an `a` edge cannot be read where `oe` removes one gate's move, and a sweep in 50 ps steps with mismatch at every step was too costly.
     - oe_skew judges the overlap of both output devices over the whole run, and the shortest handover from one device to the other, over skews of -1 to +1 ns in 100 ps steps. Its mismatch samples run at the worst skews of the nominal sweep.
     - oe_skew_overlap, oe_skew_dead_time and oe_skew_errors at every corner, oe_skew_dead_time_mismatch with 20 samples at ff_cold.
   * - 55
     - serious
     - The model tied `ret` to the inverted pin, so a pin at `z` made `ret` unknown, the reset test failed with `oe` low, and the model's ring never restarted.
     - The pin is a net, `z` while disabled, and `ret` is taken from the resolved net. The logic and reset benches put a pull on it.
     - logic_bench cases: `oe` low in ring mode gives code 0, and `oe` high again brings the code back within one count. logic_reset with `oe` low.

11. Review of the output enable as built
========================================

The gating and forcing of the output enable were read before they were
drawn by one reviewer who had not designed them, with runs of its own on the
schematic at commit 358f4ea (oe_timing probes at ss_hot and ss_cold, vddio
ramps with vdd absent at tt and sf, -40 C, 1.08 V, 3.6 V, vdd ramps of 50 ns
to 10 us at tt and ss_cold, vddio ramps under vdd at ff_cold, vdd dips and
losses at ff_cold, tt and ss_hot, a skew sweep of `oe` and `a` in the same
direction at ff_cold, and static current with `oe` low at ff_hot). The
opposite-direction skew sweep, the loss case at ss_cold and ff_hot, mismatch
and the crossing corners other than sf were not run by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 25 32

   * - No.
     - Severity
     - Failing case
     - Action
     - Covered by
   * - 56
     - serious
     - vdd falls to 0 V in 5 ns, stays there for 40 or 80 ns and returns, with vddio up, `a` and `oe` high and a pull-up. The detector never fires. in_buf's `vdd_ok`, then on vdd, discharged in the loss, so on the return in_buf forced its low input and flipped the shifter while the pin was still enabled. At ss_hot `ng` reached 2.48 V and the pin fell from 3.0 V to 2.16 V.
     - `vdd_ok` is made in the pin domain, in the drawn core, where such a loss leaves it charged, and in_buf's `hold` is a thick-oxide inverter of it. A first fix that delayed `hold` inside in_buf did not help, since every vdd node starts discharged on the return (failure note "A short vdd loss pulled an enabled pin against its input").
     - brownout_fast: losses of 40 and 80 ns at every corner, `a` high with a pull-up and `a` low with a pull-down. The output device of the other level must stay off and neither pin may move.

Lower notes of this reading, and what was done with them:

- The detector does not see a vdd at 0 V for 80 ns, so the output device of
  the last `a` stays on through such a loss. A 400 ns loss is caught at
  ss_hot. The datasheet states this.
- The rule of finding 52 counted `pg` lagging a 50 ns vddio ramp by 0.32 to
  0.39 V near 0.9 V of vddio, where both output devices are off. The benches
  read `pg` only above 1.0 V of vddio.
- With vdd up and vddio ramping, `hold` never rises, so `oe` is released
  with the data shifter. No pin error was seen, because in_buf holds nothing
  then. The datasheet states it.
- The enable and disable times miss the 1.5 ns stretch at ss_hot. This is
  listed in signoff/pending.
- No row covers the static current with `oe` low. The reviewer measured 0.37
  to 0.69 uA at ff_hot without the counter.

12. Review of the pin-domain vdd_ok
===================================

The fix of finding 56 was read by one reviewer who had not designed it, with
runs of its own on the schematic at commit 8e789c1: losses of 5, 40, 200 and
1000 ns with the input low and a pull-up at tt and ss_hot, eight loss
lengths around the detector's firing time at tt (120 to 165 ns) and at
ss_hot (200 to 245 ns) with the input high and a pull-up, and a 40 us fall
of vdd at ss_cold and ff_cold. The core's floorplan already held the three
devices of vdd_ok when it was read. The project's benches, ff_hot, losses to
0.5 V or to just below the falling trip, and vddio losses were not run by
the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 25 32

   * - No.
     - Severity
     - Failing case
     - Action
     - Covered by
   * - 57
     - serious
     - A loss that ends just after the detector fires. At ss_hot with a 216 ns loss `vdd_low` rose at 522 ns, vdd was back at 526 ns and `vdd_low` fell at 570 ns. `hold`, delayed through `vdd_ok`, rose only at 568 ns, so `oe_ok` had stayed charged and the pin was enabled as the forcing let go, while in_buf forced its low input. `ng` reached 2.98 V and the pin fell from 3.06 V to 0.34 V. At tt losses of 142 and 146 ns took the pin to 2.31 and 2.66 V.
     - A thick-oxide nmos in oe_buf, gated by `vdd_low`, empties `oe_ok`, so the enable's release delay restarts after every detector event (failure note "A short vdd loss pulled an enabled pin against its input").
     - The reviewer's decks of eight loss lengths around the firing time were run again on the fixed schematic at tt and ss_hot: `ng` stayed at or below 0.08 V and the pin above 2.97 V. brownout_fast runs a 40 ns loss and a 400 ns loss in which the detector fires, at every corner. A sweep of the loss end around the firing time at every corner is not built (signoff/pending).
   * - 58
     - moderate
     - The pin stays driven while vdd is absent until the detector fires, 140 ns into a loss to 0 V at tt and about 218 ns at ss_hot. A 200 ns loss at ss_hot with the input low and a pull-up leaves the pin at 0.01 V, 3 V from its reference node.
     - The datasheet states the detector's firing time at each corner as the longest absence for which the pin stays driven.
     - brownout_fast prints the firing time (detect_ns) at every corner and fails if the NMOS of a low input is still on 2 ns after it.

Lower notes of this reading, and what was done with them:

- The commit of the fix said that a short loss disables the pin for a while
  on the return. It does not: after a 40 ns loss `oe_ok` falls only to
  0.54 V and `en` stays high. The failure note says what the runs show.
- `vdd_ok` is pushed to -0.71 V and to 3.66 V by the coupling of `vdd_low`'s
  edges, which forward-biases the block's drain junctions at every detector
  edge. Not changed.
- At ss_hot `vdd_ok` reaches 3.0 V only about 1.6 us after power-up, so a
  detector event within about 1 us of a release brings in_buf's hold sooner
  than 17 to 31 ns. Not run.
- Found after this reading: the static bench averaged its currents 190 to
  210 ns after power-up, while `vdd_ok` was still charging, and gave two to
  eight times the settled current. It now averages from 2.0 to 2.4 us.

13. Review of the trigger with det-gated devices
================================================

The fix of finding 46 replaced the Schmitt trigger by one in which every
path from vddio to vss passes a long device gated by `det`, with feedback
switches gated by `vdd_low` and a long first output inverter. It was drawn
before it was read, and was then read by one reviewer who had not designed
it, with runs of its own on the schematic at commit 734922e: DC sweeps of
the detector alone at the five corners and on 10 mismatch seeds at ff_cold,
the whole pin on a 5 ns vdd loss at the five corners, a vdd ramp of 3 mV/us
at tt, a creep of 10 uV/us through each trip at ff_cold, and vddio ramps of
20 ns to 10 us with vdd held at 0, 0.62, 0.71 and 0.757 V at ff_cold. The
project's benches, the extracted core, the crossing corners, mismatch in a
transient and vdd dips were not run by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 25 32

   * - No.
     - Severity
     - Failing case
     - Action
     - Covered by
   * - 59
     - serious
     - vdd falling at 10 uV/us through the falling trip at ff_cold. `seen` sat between 10 and 90 % of vddio for 13.4 us, then `vdd_low_b` crossed vddio/2 three times within 6 ns and sat near 1.4 V for several nanoseconds, half on the 40 um cut gate of the enable shifter and the forcing devices. The detector drew up to 346 uA, and 319 uA at the rising trip. The feedback ran through three inverters, one of them long, and the det-gated feet were weak near the turn.
     - The trigger was withdrawn and the rail-fed trigger of finding 45 restored, in the netlist and the floorplan. Five redesigns that kept the current near a trip low were tried on the schematic and failed (failure note "A trigger with det-gated devices chattered on a slow vdd").
     - A creep of 10 uV/us through each trip is not among the project's benches (signoff/pending). On that creep at ff_cold the restored trigger turns once each way, but `vdd_low_b` spends up to 73.8 us between 10 and 90 % of vddio (schematic).
   * - 60
     - moderate
     - The detector fired 55 to 64 % later on a 5 ns vdd loss (tt 146 to 231 ns, ss_hot 223 to 346 ns), because the trigger put about 5.5 um2 more gate on `det`. On the extracted core brownout_fast found no detector event within its 400 ns loss at ss_hot, and vdd_held counted two errors at ss_hot.
     - Withdrawn with 59.
     - brownout_fast prints the firing time at every corner and fails where the detector does not fire within the loss.
   * - 61
     - moderate
     - vdd held 44 mV below the falling trip at ff_cold while vddio ramps over 1 us. With vddio low the load is weak, so the detector releases, and it takes the pin back only near full vddio. `ng` stayed above 0.3 V for 193 ns and pulled the pin against its pull-up. A 10 us ramp gave 5.2 us, and the rail-fed trigger 4.9 us. Inside the band the state after a vddio ramp depends on the ramp's speed.
     - The trips follow vddio, as the load is a pmos on vddio, so a vdd that is released at a low vddio may be taken back as vddio rises. This holds for both triggers and is stated in the datasheet. Gating the release on vddio is not built.
     - vddio ramps with vdd held inside the band are not among the project's benches (signoff/pending).
   * - 62
     - minor
     - Near the fold the det-gated trigger drew 6.6 uA at ff_cold and 10.2 uA at ff_hot 2 uV short of the falling trip, where `seen` leaves its rails.
     - Withdrawn with 59.
     - vdd_held_near_trip, a stretch row, at every corner.
   * - 63
     - minor
     - The datasheet still said that the trigger turns over in nanoseconds, and finding 46 pointed to a section that did not exist.
     - The datasheet and finding 46 describe the trigger that stands.
     - This section.
