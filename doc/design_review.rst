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
     - Arming latch in predrv, set by `pg` low and reset by `ng` high. Its outputs gate the cut devices (`arm` for `sb`, `arm_b` for `sa`), so an assist is armed only after the opposite transition has completed.
     - delay bench prints `assist_overlap`, the time an assist conducts (cut and assist device on) while its own pull-down is on, at every corner. func at every corner. The crossing run at sf and ss, -40 C, 1.08 V and 3.6 V has not been run (pending `crossings`).
   * - 2
     - serious
     - The pre-driver budget counted one gate and its taper, but the path held a turn-off chain, a confirmation inverter and a turn-on chain, eight thick-oxide stages and about 2.2 to 2.5 ns at the slow corners.
     - `ng = AND(sa, pg)` and `pg = OR(sb_b, ng)`, each a gate and one inverter, with the feedback taken from `pg` and `ng` themselves.
     - delay bench at ss_cold and ss_hot (rows tpd_rise and tpd_fall). The model bench that splits turn-off from turn-on is not built (pending `model`).
   * - 3
     - moderate
     - A NAND2-NAND2 mux with two inverters to `dp` took twice its budget by the kit's cell timing.
     - AOI22 mux gives `dn` directly and `dp` one inverter later.
     - Included in every delay figure. The model bench that prints the in_buf delay alone is not built (pending `model`).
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
     - Not covered yet. The logic bench and the fault window_off_by_one are not built (pending `logic_bench`, `fault_window_off_by_one`).
   * - 7
     - moderate
     - A planted fault that merges gates moves the falling delay by 9 to 13 %, inside the 15 % model row.
     - The circuit fault that must move a figure of the model is an output PMOS with half its fingers, caught by project rows on the model's own delays.
     - Not covered yet (pending `model`, `fault_weak_pullup`).
   * - 8
     - moderate
     - The port table called `ret` the pin level. A model built from it has no inversion in its ring, which never oscillates.
     - `ret` is the inverted pin level in the port table, the circuit and the model.
     - func ring check on transistors at every corner. The model is not built (pending `model`).
   * - 9
     - moderate
     - With vddio up and vdd at 0 both pull-downs are off, the shifter settles by mismatch, and the pin is driven to a random level for as long as vdd stays off.
     - A weak thick-oxide NMOS pulls `sb` low once `sa` rises, and a second one biases the arming latch low, so the pin settles low. Neither conducts in a steady state with vdd up.
     - startup bench at every corner counts the case of vdd held at 0 for 1 us.
   * - 10
     - moderate
     - After layout, benches that use the schematic core without its wire loads would judge delay, dead time, distortion and power with no wiring on `sa`, `sb` and the pre-driver nets, where by the review's estimate 5 fF on `sa` adds about 0.06 ns at ss_hot.
     - Every schematic carries the estimated wire loads (in the block files, ls_core.sp and gpio_out.sp). Once ls_core is drawn, every transistor row is rerun at all its corners with the extracted core in the top netlist.
     - The wire loads are in every schematic run. The extracted core does not exist yet (pending `ls_core_layout`).
   * - 11
     - moderate
     - A ring that stops after a good measurement returns the old code, because the count and its enable are clocked only by the divided ring and nothing in the clk domain clears them.
     - A start asynchronously clears the ring-domain count and its enable synchroniser, and the clear is released one clk cycle before the window opens.
     - tb/ring_counter_tb.sv stops the ring after a good window, starts again and requires code 0. The logic bench around the model is not built (pending `logic_bench`).
