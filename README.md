# gpio_out

gpio_out is a 1.2 V to 3.3 V output level shifter and pad pre-driver for the
fast GPIO and quad-SPI pins of a microcontroller on IHP SG13G2. A thin-oxide
AOI22 mux and inverter drive the two pull-downs of a cross-coupled
thick-oxide level shifter. Each shifter node has a minimum latch pmos and a
strong restore assist behind a cut device. The cut device follows its own
node through two inverters, so a pull-down starts against the latch pmos
alone, and a node that has fallen is restored strongly as soon as the
opposite node falls, even after an aborted transition. A break-before-make
pre-driver (`ng = AND(sa, pg)`, `pg = OR(sb_b, ng)`) drives the separate
gates of a plain thick-oxide output inverter into the pin. A vdd detector in
the vddio domain holds the shifter in the pin-low state while vdd is absent,
so the pin stays low through any vddio ramp. For production test a
thick-oxide inverter on the core supply returns the inverted pin level as
`ret` through a series resistor and clamps, `ring_en` closes the path into a
ring oscillator, and a SystemVerilog counter reports the ring period as a
delay code.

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
 (1.2 V)       (vdd)     vdd --> vdd_sense --^       (vddio)          (vddio)    |         +-- ESD diodes
                 ^               |<------------ ls_core ------------>|           |         |
                 |                                                               |         |
                ret <---------------- ret_stage (thick oxide, on vdd) <-- rppd --+---------+
                 |                         (clamps to vddio, vss)
                 +--> ring_counter (SystemVerilog, supply switched by count_header)
                        --> code[11:0], done        clk, rst_n, start
```

## 2 Ports

The IP has the ports below, with one ground `vss` for both supplies.

| Port | Direction | Domain | Function |
|---|---|---|---|
| a | input | vdd | Data from the core |
| ring_en | input | vdd | High closes the ring and powers the counter |
| pad | output | vddio | Pin, 2 pF load |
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
from the extraction of its drawn layout (102.5 fF of wiring, 1719 um2), and
in_buf, out_stage, ret_stage and the counter's cells from their schematics,
with estimated wire loads between the blocks. Limits are the
specification's, and rows marked with an asterisk are stated by the
specification at one corner only and printed at the others for information.
The glitch, power-up, brown-out and forced-state rows are the project's own.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Function, pattern and ring errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Start-up errors, eight supply sequences | 0 | 0 | 0 | 0 | 0 | 0 |
| Highest pin with its input low during start-up (mV) | 800 | 37 | 41 | 40 | 34 | 56 |
| vddio current of a pin without vdd (nA) | 2000 | 0.6 | 0.6 | 2.3 | 0.8 | 11.0 |
| Brown-out errors, vdd ramp / vdd loss | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Propagation delay, pin rising (ns) | 2.0 (1.5 at tt) | 1.079 | 1.420 | 1.686 | 0.745 | 0.945 |
| Propagation delay, pin falling (ns) | 2.0 (1.5 at tt) | 1.069 | 1.358 | 1.647 | 0.749 | 0.955 |
| Pin rise time, 20 to 80 % (ns) | 1.0 | 0.317 | 0.380 | 0.479 | 0.217 | 0.283 |
| Pin fall time, 80 to 20 % (ns) | 1.0 | 0.319 | 0.344 | 0.449 | 0.244 | 0.317 |
| Dead time before the PMOS turns on (ps) * | 40 min at ff_cold | 159 | 189 | 237 | 107 | 142 |
| Dead time before the NMOS turns on (ps) * | 40 min at ff_cold | 90 | 94 | 141 | 65 | 97 |
| Duty-cycle distortion, 200 Mb/s (%) | +-10 | -0.13 | -1.05 | -0.71 | 0.10 | 0.18 |
| Static current, input low (uA) * | 2.0 at ff_hot | 0.254 | 0.209 | 0.154 | 0.433 | 0.638 |
| Static current, input high (uA) * | 2.0 at ff_hot | 0.255 | 0.209 | 0.156 | 0.434 | 0.661 |
| Power, 100 MHz into 2 pF (mW) * | 7.0 at tt | 3.21 | 2.62 | 2.63 | 3.87 | 3.88 |
| Glitch: pin errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Glitch: longest time with both output devices off (ps) | 1000 | 409 | 593 | 783 | 287 | 422 |
| Glitch: time to settle under 10 uA (ns) | 5 | 2.49 | 2.81 | 3.50 | 1.71 | 3.45 |
| Stretch: duty-cycle distortion, 400 Mb/s (%) | +-10 | -0.03 | -1.71 | -0.90 | 0.26 | 0.53 |
| Timed model delay, pin rising (ns), model | 2.0 | 1.058 | 1.381 | 1.651 | 0.734 | 0.934 |
| Timed model delay, pin falling (ns), model | 2.0 | 1.030 | 1.291 | 1.584 | 0.729 | 0.933 |
| Model against transistors, rising (%) | +-15 | -1.98 | -2.72 | -2.08 | -1.53 | -1.20 |
| Model against transistors, falling (%) | +-15 | -3.62 | -4.95 | -3.85 | -2.68 | -2.31 |

The logic bench around the timed model and the counter (Icarus) gave 0
failures in 275 checks and the reset test 0 unknown outputs. The counter
with its isolation gates went through the stock OpenROAD flow with a worst
setup slack of 0.156 ns at the slow corner, a worst hold slack of 0.069 ns
at the fast corner and no violation after routing. Once, outside CI, the
counter ran as the kit's cells behind count_header at ss_cold and ff_hot
with a 2.2 ns ring (`make counter_cells`), and returned code 73 at both, as
its Icarus twin did. The datasheet, doc/datasheet.md, gives these results
with its plots, the block delays of the model and the production-test codes.

The mismatch rows, each of 20 fixed-seed samples, gave the figures below.

| Row | Limit | Corner | Worst sample |
|---|---|---|---|
| Dead time before the PMOS turns on (ps) | 40 min | ff_cold | 104.6 |
| Dead time before the NMOS turns on (ps) | 40 min | ff_cold | 63.4 |
| Propagation delay, pin rising (ns) | 2.0 | ss_hot | 1.708 |
| Propagation delay, pin falling (ns) | 2.0 | ss_hot | 1.664 |
| Duty-cycle distortion, 200 Mb/s, 3 sigma (%) | +-10 | every corner | -1.82 at ss_cold |

The stretch target of 1.5 ns at every corner is missed at ss_hot (1.686 ns
rising, 1.647 ns falling) and met at the other corners. The same run printed
the ring period `t_ret` of 3.38 ns at tt, 5.13 ns at ss_cold, 5.33 ns at
ss_hot, 2.27 ns at ff_cold and 2.82 ns at ff_hot, with codes of 48, 32, 30,
70 and 57 in the bench's 32-cycle window. The crossing corners are recorded
in doc/crossings.rst, where every row is met.

Two planted faults are listed misses in signoff/pending: bbm_feedback_early,
which the dead_time_rise row does not catch (107 ps falls to 63 ps), and
weak_pullup, under which the model's own tpd_rise at ss_hot reaches only
1.981 ns against 2.0 ns while the transistor path gives 2.016 ns. The other
faults (bbm_feedback_from_sb_b, nor_series_missing, window_off_by_one and
the layout fault missing_tie) are caught. The last line of the gpio_out run
was `SIGNOFF OPEN`, and that of ls_core `SIGNOFF PASS`. The CI run took
32 min 41 s, and its longest single simulation is the func bench at
ff_cold.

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
| tools/ | Bench measurements, the Verilog-to-SPICE writer, the flow figures, the sizing script and the datasheet plots, with their tests |
| signoff/ | gpio_out.toml, ls_core.toml, the locked limits and the pending list |
| records/ | Configurations of runs made once outside CI |
| tests/ | cases/ (inputs written here), faults/ (planted patches), the test runner |
| doc/ | Datasheet with its plots, review findings, the crossing, sizing and counter records, and notes on design failures |
