=================================
lvl_up first-cut pull-down sizing
=================================

1. Design
=========

The level shifter lvl_up (spice/lvl_up.sp) flips a cross-coupled pmos latch on
vddio with two thick-oxide pull-downs, `xpd_a` on `sa` and `xpd_b` on `sb`.
Their gates are driven from the 1.2 V core by in_buf, so at the slow cold
corner they see only 1.08 V while the 0.30 um / 1.00 um latch pmos holds the
opposite node on up to 3.6 V. The design's pull-downs are 14.00 um / 0.45 um
in two fingers, sized by large-signal contention at ss, -40 C, 1.08 V and
3.6 V.

The script tools/sizing.tcl gives a square-law first cut of the same two
devices, the estimate a designer makes before simulating. It is kept to
record how far that estimate lands from the design. The latch, the restore
assists and every other device keep the design's sizes.

2. Recipe
=========

The hv devices are characterized by one ngspice DC run at mos_ss and -40 C.
Each device is diode-connected so that it stays saturated, and a
least-squares line is fitted through the square root of its drain current
against gate voltage. The slope gives uCox as 2 slope² / (W/L) and the
intercept gives Vth. The window of each fit ends at the gate voltage the
device has in the contention, so the line reproduces the current there.

The first cut then follows four steps:

1. The latch pmos current is taken saturated at Vsg = 3.6 V from its fit, an
   upper bound for what it delivers while a node is being pulled down.
2. The pull-down must sink three times that current at 1.08 V of gate drive.
3. Its transconductance at that current is gm = 2 I / (1.08 V − Vth).
4. The ratio W/L ≥ gm² / (2 uCox I) is taken at L = 0.45 um, and W is rounded
   up so that each of the two fingers lies on the 5 nm drawing grid.

The inputs of the recipe are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Input
     - Value
     - Use
   * - Model corner, temperature
     - mos_ss, -40 C
     - fit and delay bench
   * - Pull-down gate drive (vdd)
     - 1.08 V
     - fit window end, overdrive
   * - Latch supply in contention
     - 3.6 V
     - fit window end, latch current
   * - Fit window
     - 0.2 V
     - below each window end
   * - nmos fit device
     - 10 um / 0.45 um
     - sg13_hv_nmos
   * - pmos fit device
     - 0.30 um / 1.00 um
     - the latch pmos itself
   * - Current margin
     - 3
     - pull-down over latch pmos
   * - Pull-down length, fingers
     - 0.45 um, 2
     - as in the design
   * - Width grid
     - 5 nm
     - per finger, rounded up

3. Sizes
========

The fitted parameters below were printed by `tclsh tools/sizing.tcl`. At
3.6 V the pmos current is nearly linear in gate voltage, so its fitted Vth
is close to zero. That value only places the line and is not the threshold
of the device.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Device
     - Window (V)
     - uCox (uA/V²)
     - Vth (V)
   * - sg13_hv_nmos
     - 0.88 to 1.08
     - 153.1
     - 0.720
   * - sg13_hv_pmos
     - 3.40 to 3.60
     - 22.2
     - 0.016

The same run gives the first-cut pull-down below, next to the design's.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - First cut
     - Design
   * - Latch pmos current at 3.6 V
     - 42.7 uA
     - 43 uA
   * - Pull-down current at 1.08 V
     - 128.1 uA
     - about 320 uA
   * - Overdrive at 1.08 V
     - 0.360 V
     -
   * - gm
     - 0.711 mS
     -
   * - W/L
     - 12.90
     - 31.1
   * - `xpd_a`, `xpd_b`
     - w=5.810u l=0.45u ng=2
     - w=14.00u l=0.45u ng=2

The design's currents are those noted in spice/lvl_up.sp. The first cut is
written to build/sizing/lvl_up_first_cut.sp, a copy of spice/lvl_up.sp that
differs only in the two pull-down widths.

4. Simulated delay
==================

Both shifters were simulated in ngspice on the schematic netlists, not on
extracted layout, at mos_ss (hv and lv), -40 C, vdd 1.08 V and vddio 3.0 V.
In each bench the shifter is driven by in_buf (spice/in_buf.sp) from a
50 ohm source with 100 ps edges and loaded by predrv (spice/predrv.sp). The
out_stage gates are lumped at 0.32 pF on `pg` and 0.15 pF on `ng` with 30 fF
of wire each, and `vdd_low` is held low as it is with vdd present. Delay is
measured from the input `a` at 50 % of vdd to the node crossing half of
vddio. A rising input pulls `sa` down and a falling input pulls `sb` down.

The delays below were printed by `tclsh tools/sizing.tcl`. A positive miss
means the first cut is slower, and the percentage is of the design's delay.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Input
     - Node
     - First cut (ns)
     - Design (ns)
     - Miss (ns)
     - Miss (%)
   * - rise
     - `sa` falls
     - 0.506
     - 0.456
     - +0.051
     - +11.1
   * - rise
     - `sb` rises
     - 0.793
     - 0.726
     - +0.067
     - +9.2
   * - fall
     - `sb` falls
     - 0.461
     - 0.391
     - +0.070
     - +17.9
   * - fall
     - `sa` rises
     - 0.733
     - 0.654
     - +0.079
     - +12.1

A shifter counts as flipped when both nodes cross half of vddio and settle,
the falling node below 10 % and the rising node above 90 % of vddio before
the next input edge. The same run gives the result below, where the delay is
that of the later node.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Input
     - First cut
     - Design
     - First cut misses by
   * - rise
     - flips, 0.793 ns
     - flips, 0.726 ns
     - 0.067 ns (9.2 %)
   * - fall
     - flips, 0.733 ns
     - flips, 0.654 ns
     - 0.079 ns (12.1 %)

The first cut flips in both directions at this corner, with 41 % of the
design's pull-down width, and is 9 % to 12 % slower. Note that it was
simulated only at vddio 3.0 V. The 3.6 V contention that set the design's
sizes was not simulated with the first cut.

5. Reproduction
===============

Every figure in sections 3 and 4 comes from one run of the command below,
which writes its decks, waveforms and logs under build/sizing/.

.. code-block:: sh

   tclsh tools/sizing.tcl

The procs of the script are tested by the command below, which closes with a
line of the form `N passed, M failed` and exits non-zero on any failure.

.. code-block:: sh

   tclsh tools/test_sizing.tcl
