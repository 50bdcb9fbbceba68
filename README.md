# gpio_out

gpio_out is a 1.2 V to 3.3 V output level shifter and pad pre-driver for the
fast GPIO and quad-SPI pins of a microcontroller on IHP SG13G2. A thin-oxide
AOI22 mux and inverter drive the two pull-downs of a cross-coupled
thick-oxide level shifter. Each shifter node has a minimum latch pmos and a
strong restore assist behind a cut device. The cut device follows its own
node through two inverters, so a pull-down starts against the latch pmos
alone, and a node that has fallen is restored strongly as soon as the
opposite node falls, even after an aborted transition. A break-before-make
pre-driver (`ng = AND(sa, pg, en)`, `pg = OR(sb_b, ng, en_b)`) drives the
separate gates of a plain thick-oxide output inverter into the pin.

An output enable `oe` reaches the pin domain through a shifter of its own
and gates both output devices, so the pin can be released, as quad-SPI data
lines and general-purpose pins need. A vdd detector in the vddio domain,
with hysteresis, forces the enable off while vdd is too low for the shifter
to work, so the pin is released through any vddio ramp and a board pull
sets it. The enable is taken away first on a falling vdd and given back last
on a rising one. For production test a thick-oxide inverter on the core
supply returns the inverted pin level as `ret` through a series resistor and
clamps, `ring_en` closes the path into a ring oscillator, and a
SystemVerilog counter reports the ring period as a delay code.

The pin is expected to carry the pad cell's ESD protection, modelled in
every bench by the kit's diodevdd_2kv and diodevss_2kv between the pin and
vddio and vss. gpio_out itself contains only the secondary protection of the
`ret` gate.

## 1 Block diagram

The signal path is shown below.

```
              ring_en
                 |
 a --50 ohm--> in_buf --dn,dp--> lvl_up --sa,sb--> predrv --pg,ng--> out_stage --> pad --+-- 2 pF
 (1.2 V)       (vdd)  ^ hold       (vddio) ^         ^ en,en_b        (vddio)    |         +-- ESD diodes
                 ^    |                    |         |                           |         |
 oe ----------> oe_buf --oe_p,oe_n--> oe_shift ------+                           |         |
                (vdd)                 (vddio)  ^                                 |         |
                      vdd --> vdd_sense --vdd_low--> vdd_ok (delay) --vdd_ok--> in_buf     |
                 |               |<------------------- ls_core ---------------->|         |
                ret <---------------- ret_stage (thick oxide, on vdd) <-- rppd --+---------+
                 |                         (clamps to vddio, vss)
                 +--> ring_counter (SystemVerilog, supply switched by count_header)
                        --> code[11:0], done        clk, rst_n, start
```

ls_core holds lvl_up, oe_shift, predrv, vdd_sense and vdd_ok, and is drawn.
in_buf, oe_buf, out_stage and ret_stage are schematics with estimated wire
loads.

## 2 Ports

The IP has the ports below, with one ground `vss` for both supplies.

| Port | Direction | Domain | Function |
|---|---|---|---|
| a | input | vdd | Data from the core |
| oe | input | vdd | Output enable. High drives the pin from `a`, low releases it |
| ring_en | input | vdd | High closes the ring and powers the counter |
| pad | output | vddio | Pin, 2 pF load, at high impedance while `oe` is low or vdd is absent |
| ret | output | vdd | Inverted pin level at core levels |
| vdd | supply | | Core supply, 1.08 to 1.32 V |
| vddio | supply | | Pin supply, 3.0 to 3.6 V |
| vss | ground | | Common ground |

The ring counter has the ports below, all in the vdd domain. Its supply is
switched by count_header and is on only while `ring_en` is high. `code` and
`done` pass through AND gates on the always-on vdd (count_iso), which hold
them low while `ring_en` is low. The counter must be reset after `ring_en`
rises.

| Port | Direction | Function |
|---|---|---|
| clk | input | Bench clock, 100 MHz in the benches |
| rst_n | input | Asynchronous reset, synchronous release |
| start | input | One-cycle pulse that opens a window of WINDOW clk cycles |
| ring | input | `ret` |
| code[11:0] | output | Periods of the divided ring clock (ring / 2) in the window, saturating at 4095 |
| done | output | High from four clk cycles after the window closes until the next start |

## 3 Results

Every figure below comes from one run of `.ci/run` on a clean clone of this
version (`signoff run signoff/gpio_out.toml`). The core ls_core is simulated
from the extraction of its drawn layout (141.8 fF of extracted
capacitance, 2615 um2), and in_buf, out_stage, ret_stage and the counter's cells from
their schematics, with estimated wire loads between the blocks. Limits are
the specification's, and rows marked with an asterisk are stated by the
specification at one corner only and printed at the others for information.
The glitch, power-up, brown-out, forced-state, vdd detector and return
stage rows are the project's own, and so are the rows on the model's own
delays and pin width.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Function, pattern and ring errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Return stage share of the ring period (%) | 25 | 22.0 | 21.5 | 21.3 | 22.5 | 22.3 |
| Start-up errors, eight supply sequences | 0 | 0 | 0 | 0 | 0 | 0 |
| Highest pin with its input low during start-up (mV) | 800 | 50 | 48 | 49 | 51 | 65 |
| vddio current of a pin without vdd (nA) | 2000 | 0.7 | 0.6 | 2.5 | 0.9 | 13.4 |
| Brown-out errors, vdd ramp / vdd loss | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| vdd detector: rising trip (V) | 0.95 | 0.780 | 0.864 | 0.763 | 0.764 | 0.672 |
| vdd detector: falling trip (V) |  | 0.679 | 0.772 | 0.662 | 0.663 | 0.562 |
| vdd detector: hysteresis (mV) | 50 min | 100 | 93 | 101 | 101 | 111 |
| vdd detector: in_buf off its rails at the release (%) | 10 | 0.02 | 0.02 | 0.02 | 0.03 | 0.03 |
| vdd ramps: crossings beyond the expected ones | 0 | 0 | 0 | 0 | 0 | 0 |
| vdd ramps: pin errors | 0 | 0 | 0 | 0 | 0 | 0 |
| vdd held: largest settled vddio current (uA) | 100 | 0.5 | 0.3 | 1.5 | 5.8 | 4.1 |
| vdd held: pin errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Propagation delay, pin rising (ns) | 2.0 (1.5 at tt) | 0.890 | 1.163 | 1.371 | 0.618 | 0.777 |
| Propagation delay, pin falling (ns) | 2.0 (1.5 at tt) | 0.947 | 1.198 | 1.440 | 0.671 | 0.848 |
| Pin rise time, 20 to 80 % (ns) | 1.0 | 0.319 | 0.384 | 0.483 | 0.218 | 0.283 |
| Pin fall time, 80 to 20 % (ns) | 1.0 | 0.318 | 0.342 | 0.446 | 0.244 | 0.316 |
| Dead time before the PMOS turns on (ps) * | 40 min at ff_cold | 168 | 207 | 247 | 113 | 143 |
| Dead time before the NMOS turns on (ps) * | 40 min at ff_cold | 82 | 88 | 126 | 60 | 87 |
| Duty-cycle distortion, 200 Mb/s (%) | +-10 | 1.21 | 0.86 | 1.29 | 1.12 | 1.38 |
| Static current, input low (uA) * | 2.0 at ff_hot | 0.263 | 0.210 | 0.160 | 0.463 | 0.862 |
| Static current, input high (uA) * | 2.0 at ff_hot | 0.266 | 0.213 | 0.165 | 0.464 | 0.878 |
| Power, 100 MHz into 2 pF (mW) * | 7.0 at tt | 3.51 | 2.29 | 2.31 | 4.23 | 4.25 |
| Glitch: pin errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Glitch: longest time with both output devices off (ps) | 1000 | 430 | 488 | 755 | 291 | 418 |
| Glitch: time to settle under 10 uA (ns) | 5 | 3.15 | 2.91 | 3.20 | 2.24 | 2.04 |
| Stretch: propagation delay, pin rising (ns) | 1.5 | 0.890 | 1.163 | 1.371 | 0.618 | 0.777 |
| Stretch: propagation delay, pin falling (ns) | 1.5 | 0.947 | 1.198 | 1.440 | 0.671 | 0.848 |
| Stretch: duty-cycle distortion, 400 Mb/s (%) | +-10 | 2.44 | 1.75 | 2.62 | 2.25 | 2.78 |
| Timed model delay, pin rising (ns), model | 2.0 | 0.875 | 1.135 | 1.345 | 0.609 | 0.768 |
| Timed model delay, pin falling (ns), model | 2.0 | 0.912 | 1.134 | 1.382 | 0.653 | 0.829 |
| Model against transistors, rising (%) | +-15 | -1.74 | -2.42 | -1.89 | -1.45 | -1.19 |
| Model against transistors, falling (%) | +-15 | -3.68 | -5.34 | -4.01 | -2.75 | -2.27 |
| Model pin width for a 1.0 ns pulse against transistors (%), model | +-15 | -2.50 | -6.92 | 1.65 | 1.26 | 1.87 |

The stretch target of 1.5 ns at every corner is met, on both edges, with
1.371 ns rising and 1.440 ns falling at ss_hot. The shifter's pull-downs,
the input buffer and the pre-driver were widened for it, with the dead time
at ff_cold, power, edges, duty-cycle distortion, glitch, static, start-up
and brown-out rows all held. Power at 100 MHz rose from 3.21 mW to 3.47 mW
at tt with that resize, and is 3.51 mW in this version. The steps are
recorded in doc/stretch_delay.rst.

The logic bench around the timed model and the counter (Icarus) gave 0
failures in 283 checks, and the reset test 0 unknown outputs. The counter
with its isolation gates went through the stock OpenROAD flow with a worst
setup slack of 0.156 ns at the slow corner, a worst hold slack of 0.069 ns
at the fast corner and no violation after routing. Once, outside CI, the
counter ran as the kit's cells behind count_header at ss_cold and ff_hot
with a 2.2 ns ring (`make counter_cells`, before the resize), and returned
code 73 at both, as its Icarus twin did. The datasheet, doc/datasheet.md,
gives these results with its plots, the block delays and pulse figures of
the model and the production-test codes.

The timed model passes pulses as the transistors do. Its pin follows the
input through transport delays, a pulse shorter than the rejection width of
its level is dropped, and a pulse a little longer is shortened along a
fitted ramp. The model bench takes the rejection widths at each corner from
a sweep of pulses on the transistor path, 0.31 to 0.86 ns over the corners.

The mismatch rows, of 20 fixed-seed samples and of 10 for the hysteresis,
gave the figures below.

| Row | Limit | Corner | Worst sample |
|---|---|---|---|
| Dead time before the PMOS turns on (ps) | 40 min | ff_cold | 110.8 |
| Dead time before the NMOS turns on (ps) | 40 min | ff_cold | 59.4 |
| Propagation delay, pin rising (ns) | 2.0, stretch 1.5 | ss_hot | 1.379 |
| Propagation delay, pin falling (ns) | 2.0, stretch 1.5 | ss_hot | 1.453 |
| Duty-cycle distortion, 200 Mb/s, 3 sigma (%) | +-10 | every corner | 1.63 at ss_hot |
| vdd detector hysteresis (mV) | 50 min | ff_cold | 90.5 |

The same run printed the ring period `t_ret` of 2.73 ns at tt, 3.61 ns at
ss_cold, 4.21 ns at ss_hot, 1.90 ns at ff_cold and 2.38 ns at ff_hot, with
codes of 59, 44, 38, 84 and 67 in the bench's 32-cycle window. The return
stage takes 21 to 23 % of the period. The production-test band, set at the
tester's condition by `make band`, is given in the datasheet, section 8. The
crossing corners are recorded in doc/crossings.rst.

The vdd detector releases the pin's forced state at 0.67 to 0.86 V of vdd
and takes hold again 92 to 111 mV lower. Over vdd ramps of 1 to 100 us the
shifter nodes make only the moves the design makes, and with vdd held
anywhere from 0 to 1.0 V a pin draws at most 5.8 uA from vddio. The
datasheet, section 7, gives its figures and plots.

Two planted faults are listed misses in signoff/pending: bbm_feedback_early,
which the dead_time_rise row does not catch (113 ps falls to 96 ps), and
weak_pullup, under which the model's own tpd_rise at ss_hot reaches only
1.692 ns against 2.0 ns while the transistor path gives 1.718 ns. The
circuit fault pullup_width_per_finger, the output PMOS typed with the width
of one finger, moves the model's tpd_rise to 2.5 to 5.5 ns and is caught by
that row. hysteresis_open, the detector's holding stack switched from vdd
instead of vdd_low_b, leaves 9 to 17 mV of hysteresis and is caught by the
vdd_hysteresis row. The other faults (bbm_feedback_from_sb_b,
nor_series_missing, window_off_by_one and the layout fault missing_tie) are
caught too. The
last line of the gpio_out run was `SIGNOFF OPEN`, and that of ls_core
`SIGNOFF PASS`. The whole `.ci/run` took 29 min 56 s of wall time and
145.1 CPU minutes (user and system) on 8 cores. doc/ci_time.rst gives the step of each bench and
the cost of each.

## 4 Tools and use

The project needs these tools on the machine: the sign-off command `signoff`,
ngspice 45 with its d_cosim bridge to Icarus Verilog, Icarus Verilog 13,
Yosys with `read_slang`, Magic with the kit's device generators, KLayout's
Python module (found through `PYTHON_EXE`, default `python3`), tclsh 8.6 with
tcllib, and the IHP SG13G2 kit under `PDK_ROOT`. `signoff` is the project's
sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in signoff/pending.

The make targets are listed below.

| Command | What it does |
|---|---|
| `make` | Builds the counter views and runs every bench of the whole circuit at typical, printing its figures |
| `make layout` | Draws the level shifter and pre-driver core in Magic (build/layout/ls_core.gds) |
| `make rules` | Measures LU.b and the wide-metal spacing rules on the drawn core |
| `make layout_png` | Writes the core's layout plot in doc/ |
| `make check` | Runs the project's own tests and rule measurement, then `signoff run` whole on each configuration in signoff/, and prints signoff/pending |
| `make logic` | Runs the logic bench and the reset test around the timed model in Icarus |
| `make sizing` | Runs the first-cut sizing script and simulates its shifter sizes (doc/sizing.rst) |
| `make counter_cells` | Simulates the counter on the kit's cells behind count_header at ss_cold and ff_hot, outside CI (doc/counter_cells.rst) |
| `make plots` | Writes the datasheet plots from the last sign-off run into doc/plots/ |
| `make crossings` | Runs the delay, glitch, start-up and brown-out benches once at the crossing corners (records/crossings.toml), outside CI; the figures are in doc/crossings.rst |
| `make band` | Runs the ring alone at the tester's condition over the process corners with mismatch, and with the weak pull-up fault on a copy of the sources (records/band.toml), outside CI; writes records/band.rst |

CI runs `.ci/run`, which installs the Debian packages it needs and then runs
`make check`.

## 5 Files

The sources are arranged as below.

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file and the top netlist gpio_out.sp |
| bench/ | ngspice decks of the benches, the d_cosim wrapper of the counter and the model bench |
| rtl/ | ring_counter.sv, its isolation gates count_iso.sv and ring_counter_top.sv, which joins them for the flow |
| model/ | Timed model gpio_out_model.sv |
| tb/ | Icarus testbenches of the counter, the logic bench and reset test around the model, and the model's delay bench |
| flow/ | Synthesis of the counter onto the kit's cells, and its OpenROAD flow (run.sh, config.mk, constraint.sdc) |
| layout/ | Magic script of the core, the rule measurement and the layout plot, with their tests |
| tools/ | Bench measurements, the Verilog-to-SPICE writer, the flow figures, the sizing script, the datasheet plots and the band record's writer, with their tests |
| signoff/ | gpio_out.toml, ls_core.toml, the locked limits and the pending list |
| records/ | Configurations of runs made once outside CI, and the band record that `make band` writes |
| tests/ | cases/ (inputs written here), faults/ (planted patches), the test runner |
| doc/ | Datasheet with its plots, review findings, the crossing, sizing and counter records, and notes on design failures |
