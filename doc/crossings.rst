=======================
gpio_out crossing runs
=======================

The five sign-off corners keep process, temperature and both supplies
together. The crossing runs put them against each other once, outside CI, on
the shortest bench of each hazard: delay (tpd, edges and dead time), glitch
(short input pulses), startup (supply orders with vdd absent) and the two
brown-out benches (vdd ramping up or lost under a standing vddio). Every
figure below comes from `make crossings`, which runs `signoff sim
records/crossings.toml BENCH` for each of those benches. The core is the
extraction of its drawn layout (build/layout/ls_core.gds), and in_buf,
out_stage and ret_stage are their schematics, as in the sign-off run. The
figures are those of the core resized for the stretch delay ("gpio_out
stretch delay"), run with the bench steps of "gpio_out bench steps and CI
time" and the start-up bench's earlier 100 ns step cap. `make crossings`
took 6 min 26 s of wall time and 47 CPU minutes on 8 cores.

1. Corners
==========

The corners are listed below. The resistor, capacitor and bipolar corners
follow the transistors except on the two rows that set them against each
other.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - vddio (V)
     - Temperature (C)
     - Passives
   * - tt
     - tt
     - 1.20
     - 3.3
     - 25
     - typical
   * - sf_cold_hv
     - sf
     - 1.08
     - 3.6
     - -40
     - typical
   * - ss_cold_hv
     - ss
     - 1.08
     - 3.6
     - -40
     - worst
   * - ss_hot_hv
     - ss
     - 1.08
     - 3.6
     - 105
     - worst
   * - fs_cold
     - fs
     - 1.32
     - 3.6
     - -40
     - typical
   * - ff_hot_lv
     - ff
     - 1.08
     - 3.0
     - 105
     - best
   * - ss_cold_fast_rc
     - ss
     - 1.08
     - 3.0
     - -40
     - best
   * - ff_hot_slow_rc
     - ff
     - 1.32
     - 3.6
     - 105
     - worst

2. Results
==========

Every row is met at every crossing corner. The longest delay is 1.335 ns
falling at ss_hot_hv, so the stretch target of 1.5 ns holds there too. The
shortest dead time is 63 ps falling at fs_cold, the longest undriven time
717 ps at ss_hot_hv, the longest settling 3.97 ns at ss_hot_hv, and the
highest pin with its input low 69 mV, on the start-up bench at ff_hot_lv.

The delay bench gives the figures below. The specification's limits are 2.0
ns on tpd, 1.0 ns on each edge and at least 40 ps of dead time. The assist
overlap is the time over the two edges in which an assist conducts while its
own pull-down is on.

.. list-table::
   :header-rows: 1

   * - Corner
     - tpd rise (ns)
     - tpd fall (ns)
     - Rise 20-80 % (ns)
     - Fall 80-20 % (ns)
     - Dead rise (ps)
     - Dead fall (ps)
     - Assist overlap (ps)
   * - tt
     - 0.888
     - 0.944
     - 0.315
     - 0.314
     - 169
     - 83
     - 88
   * - sf_cold_hv
     - 0.870
     - 0.943
     - 0.236
     - 0.286
     - 119
     - 68
     - 55
   * - ss_cold_hv
     - 1.080
     - 1.134
     - 0.339
     - 0.313
     - 162
     - 71
     - 98
   * - ss_hot_hv
     - 1.261
     - 1.335
     - 0.423
     - 0.393
     - 197
     - 103
     - 111
   * - fs_cold
     - 0.747
     - 0.780
     - 0.294
     - 0.262
     - 147
     - 63
     - 92
   * - ff_hot_lv
     - 0.972
     - 1.038
     - 0.331
     - 0.351
     - 179
     - 104
     - 86
   * - ss_cold_fast_rc
     - 1.158
     - 1.194
     - 0.379
     - 0.338
     - 207
     - 89
     - 112
   * - ff_hot_slow_rc
     - 0.776
     - 0.847
     - 0.279
     - 0.312
     - 144
     - 88
     - 68

The glitch bench drives pulses of 0.1 to 1.5 ns of both polarities from both
base states. The project's rows allow no pin error, at most 1000 ps with
both output devices off and at most 5 ns to settle. The assist overlap here
is summed over every pulse of the run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Undriven (ps)
     - Settle (ns)
     - Assist overlap (ps)
   * - tt
     - 0
     - 491
     - 3.23
     - 6745
   * - sf_cold_hv
     - 0
     - 448
     - 2.63
     - 4666
   * - ss_cold_hv
     - 0
     - 487
     - 2.62
     - 6207
   * - ss_hot_hv
     - 0
     - 717
     - 3.97
     - 10444
   * - fs_cold
     - 0
     - 344
     - 2.85
     - 5594
   * - ff_hot_lv
     - 0
     - 507
     - 3.54
     - 9250
   * - ss_cold_fast_rc
     - 0
     - 534
     - 2.88
     - 7592
   * - ff_hot_slow_rc
     - 0
     - 428
     - 2.13
     - 4795

The start-up bench runs eight supply orders, and the two brown-out benches a
10 us vdd ramp and a 10 us vdd loss under a standing vddio, each with the
input high and low. An error is a pin in the wrong state once both supplies
are settled, or a pin above 0.8 V at any time while its input is low. The
highest such pin and the vddio current of a pin held without vdd are given
too.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up errors
     - Start-up pin max (mV)
     - vddio current, vdd off (nA)
     - Ramp errors
     - Ramp pin max (mV)
     - Loss errors
     - Loss pin max (mV)
   * - tt
     - 0
     - 37
     - 0.7
     - 0
     - 24
     - 0
     - 38
   * - sf_cold_hv
     - 0
     - 38
     - 0.7
     - 0
     - 26
     - 0
     - 38
   * - ss_cold_hv
     - 0
     - 42
     - 0.7
     - 0
     - 29
     - 0
     - 42
   * - ss_hot_hv
     - 0
     - 41
     - 2.7
     - 0
     - 25
     - 0
     - 41
   * - fs_cold
     - 0
     - 38
     - 0.7
     - 0
     - 27
     - 0
     - 38
   * - ff_hot_lv
     - 0
     - 69
     - 11.1
     - 0
     - 20
     - 0
     - 34
   * - ss_cold_fast_rc
     - 0
     - 41
     - 0.6
     - 0
     - 29
     - 0
     - 41
   * - ff_hot_slow_rc
     - 0
     - 61
     - 13.4
     - 0
     - 20
     - 0
     - 35

3. Cases that broke and were mended
===================================

The runs of the changed core at these corners found two faults of the
circuit and three of the benches' numerics. Each was mended, and the runs
above are those of the mended design.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - Cause
     - Fix
   * - A 50 ns vddio ramp with vdd at 0 lifted the pin to 1.86 V at sf_cold_hv.
     - Every node starts at ground, which is the pin-high state of the pre-driver gates, and the forcing of the shifter took hold only near 1.9 V of vddio.
     - A pmos from vddio to `pg`, gated by `vdd_low_b` (finding 25 of "gpio_out plan review findings").
   * - During a 10 us vdd loss `sb` and its cut gate oscillated for about 20 ns.
     - The nmos forcing pulled `sb` down against its own restore assist.
     - An nmos holds `sb_n` low while vdd is absent (finding 26). Its first form drew up to 0.24 mA from vddio in the forced state, and `sb_n` is now a NOR of `sb` and `vdd_low` (failure note "The forced state drew up to 0.24 mA while vdd was absent").
   * - The operating point of the delay bench failed at ss_cold_hv.
     - The switched-off counter's nodes float, and the solver found no operating point at -40 C and 3.6 V.
     - 1 Tohm from every node to ground in every bench, through the `[spice]` options of the sign-off configurations.
   * - The brown-out runs stopped on a timestep too small in a pad diode at ff_cold, fs_cold, ff_hot_lv and sf_cold_hv.
     - The shifter's regenerative flip part way along a slow vdd ramp.
     - A 2 ns step cap and 100 Newton iterations per time point, with the vdd ramp and the vdd loss in separate decks. A 10 ns or 5 ns cap still stopped at one corner or another.
   * - The start-up run stopped on a timestep too small at fs_cold.
     - A pad diode at -40 C with the default tolerances.
     - Tolerances of 0.1 nA and 0.1 mV, a 100 ns step cap and 100 Newton iterations per time point. The cap is now 80 ns with 500 iterations, for a planted fault ("gpio_out bench steps and CI time", section 5).
