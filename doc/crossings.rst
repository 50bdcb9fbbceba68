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
figures are those of the core with the hysteretic vdd detector and the
guard ring, run with the bench steps of "gpio_out bench steps and CI time".
`make crossings` took 13 min 50 s of wall time and 66 CPU minutes, with
other runs sharing the machine. The vdd detector's own benches (vdd_trip,
vdd_ramp and vdd_held) were not run at these corners.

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

Every row is met at every crossing corner. The longest delay is 1.340 ns
falling at ss_hot_hv, so the stretch target of 1.5 ns holds there too. The
shortest dead time is 63 ps falling at fs_cold, the longest undriven time
625 ps at ss_hot_hv, the longest settling 3.90 ns at ss_hot_hv, and the
highest pin with its input low 72 mV, on the start-up bench at ff_hot_lv.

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
     - 0.890
     - 0.947
     - 0.319
     - 0.318
     - 168
     - 82
     - 88
   * - sf_cold_hv
     - 0.874
     - 0.947
     - 0.239
     - 0.290
     - 119
     - 67
     - 55
   * - ss_cold_hv
     - 1.085
     - 1.139
     - 0.343
     - 0.317
     - 161
     - 70
     - 98
   * - ss_hot_hv
     - 1.267
     - 1.340
     - 0.429
     - 0.398
     - 197
     - 102
     - 112
   * - fs_cold
     - 0.750
     - 0.782
     - 0.298
     - 0.265
     - 147
     - 63
     - 92
   * - ff_hot_lv
     - 0.975
     - 1.041
     - 0.335
     - 0.355
     - 178
     - 103
     - 84
   * - ss_cold_fast_rc
     - 1.163
     - 1.198
     - 0.384
     - 0.342
     - 207
     - 88
     - 113
   * - ff_hot_slow_rc
     - 0.777
     - 0.848
     - 0.283
     - 0.317
     - 143
     - 87
     - 67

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
     - 430
     - 3.15
     - 6538
   * - sf_cold_hv
     - 0
     - 424
     - 2.52
     - 4353
   * - ss_cold_hv
     - 0
     - 462
     - 2.66
     - 6102
   * - ss_hot_hv
     - 0
     - 625
     - 3.90
     - 9884
   * - fs_cold
     - 0
     - 317
     - 2.76
     - 5114
   * - ff_hot_lv
     - 0
     - 479
     - 3.44
     - 8872
   * - ss_cold_fast_rc
     - 0
     - 488
     - 2.91
     - 7390
   * - ff_hot_slow_rc
     - 0
     - 418
     - 2.04
     - 4534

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
     - 50
     - 0.7
     - 0
     - 24
     - 0
     - 41
   * - sf_cold_hv
     - 0
     - 48
     - 0.8
     - 0
     - 26
     - 0
     - 41
   * - ss_cold_hv
     - 0
     - 49
     - 0.8
     - 0
     - 28
     - 0
     - 45
   * - ss_hot_hv
     - 0
     - 50
     - 2.8
     - 0
     - 25
     - 0
     - 44
   * - fs_cold
     - 0
     - 52
     - 0.8
     - 0
     - 26
     - 0
     - 42
   * - ff_hot_lv
     - 0
     - 72
     - 11.1
     - 0
     - 20
     - 0
     - 37
   * - ss_cold_fast_rc
     - 0
     - 48
     - 0.6
     - 0
     - 27
     - 0
     - 45
   * - ff_hot_slow_rc
     - 0
     - 65
     - 13.4
     - 0
     - 20
     - 0
     - 38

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
