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

`a` must be valid when `oe` rises, a set-up time of 0 ns. The skew bench
found no enable that drove the old level of `a` with `a` arriving up to
0.2 ns after `oe`, at every corner. With `oe` low and `ring_en` high the
released pin holds `ret` at the level of its board pull, so the ring stops
and the counter returns code 0. The ring restarts when `oe` rises.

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
from the extraction of its drawn layout (276.8 fF of extracted capacitance,
4919 um2), and in_buf, oe_buf, out_stage, ret_stage and the counter's cells
from their schematics, with estimated wire loads between the blocks. Limits
are the specification's, and rows marked with an asterisk are stated by the
specification at one corner only and printed at the others for information.
The glitch, power-up, brown-out, vdd detector, output enable and return
stage rows are the project's own, and so are the rows on the model.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Function, pattern and ring errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Return stage share of the ring period (%) | 25 | 21.3 | 20.7 | 20.5 | 21.7 | 21.5 |
| Start-up errors, eight supply sequences | 0 | 0 | 3 | 0 | 0 | 0 |
| Largest distance of a pin from its reference node, start-up (mV) | 800 | 37 | 32 | 40 | 42 | 44 |
| vddio current of a pin without vdd (nA) | 2000 | 1.1 | 1.0 | 2.6 | 1.3 | 12.3 |
| Brown-out errors, vdd ramp / vdd loss | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Brown-out errors, vdd losses of 40 and 400 ns | 0 | 0 | 0 | 0 | 0 | 0 |
| Detector firing time after a vdd loss (ns) | | 162 | 156 | 251 | 107 | 175 |
| vdd detector: rising trip (V) | 0.95 | 0.780 | 0.864 | 0.764 | 0.764 | 0.672 |
| vdd detector: falling trip (V) |  | 0.679 | 0.771 | 0.662 | 0.662 | 0.561 |
| vdd detector: hysteresis (mV) | 50 min | 101 | 93 | 102 | 102 | 111 |
| vdd detector: in_buf off its rails at the release (%) | 10 | 0.01 | 0.01 | 0.01 | 0.02 | 0.02 |
| vdd ramps: crossings beyond the expected ones | 0 | 0 | 0 | 0 | 0 | 0 |
| vdd ramps: pin errors | 0 | 0 | 0 | 0 | 0 | 0 |
| vdd held: largest settled vddio current (uA) | 100 | 15.4 | 13.4 | 8.3 | 27.6 | 39.1 |
| vdd held: pin errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Propagation delay, pin rising (ns) | 2.0 (1.5 at tt) | 0.934 | 1.219 | 1.442 | 0.645 | 0.814 |
| Propagation delay, pin falling (ns) | 2.0 (1.5 at tt) | 0.963 | 1.216 | 1.472 | 0.682 | 0.868 |
| Pin rise time, 20 to 80 % (ns) | 1.0 | 0.319 | 0.384 | 0.483 | 0.218 | 0.283 |
| Pin fall time, 80 to 20 % (ns) | 1.0 | 0.318 | 0.342 | 0.447 | 0.245 | 0.317 |
| Dead time before the PMOS turns on (ps) * | 40 min at ff_cold | 201 | 248 | 298 | 136 | 172 |
| Dead time before the NMOS turns on (ps) * | 40 min at ff_cold | 98 | 105 | 152 | 70 | 102 |
| Duty-cycle distortion, 200 Mb/s (%) | +-10 | 0.67 | 0.10 | 0.51 | 0.79 | 1.03 |
| Static current, input low (uA) * | 2.0 at ff_hot | 0.256 | 0.209 | 0.156 | 0.445 | 0.887 |
| Static current, input high (uA) * | 2.0 at ff_hot | 0.256 | 0.209 | 0.158 | 0.443 | 0.921 |
| Power, 100 MHz into 2 pF (mW) * | 7.0 at tt | 3.55 | 2.88 | 2.91 | 4.28 | 4.30 |
| Glitch: pin errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Glitch: longest time with both output devices off (ps) | 1000 | 639 | 572 | 819 | 321 | 457 |
| Glitch: time to settle under 10 uA (ns) | 5 | 3.63 | 3.13 | 3.68 | 2.42 | 2.91 |
| Enable time, pin high (ns) | 2.0 | 1.059 | 1.407 | 1.684 | 0.724 | 0.922 |
| Enable time, pin low (ns) | 2.0 | 0.962 | 1.259 | 1.530 | 0.670 | 0.858 |
| Disable time, pin high (ns) | 2.0 | 1.027 | 1.367 | 1.536 | 0.757 | 0.886 |
| Disable time, pin low (ns) | 2.0 | 1.197 | 1.557 | 1.782 | 0.877 | 1.045 |
| Leakage into the disabled pin at 0 V (nA) * | 1000 at ff_hot | 0.024 | 0.005 | 0.431 | 0.145 | 5.40 |
| Leakage into the disabled pin at vddio (nA) * | 1000 at ff_hot | 0.030 | 0.024 | 0.121 | 0.029 | 2.53 |
| Move of a disabled pin, `a` at 100 MHz (mV) | 100 | 1.0 | 1.0 | 0.9 | 1.0 | 1.1 |
| `oe` and `a` skews: time with both output devices on (ps) | 0 | 0 | 0 | 0 | 0 | 0 |
| `oe` and `a` skews: shortest handover (ps) | 40 min | 97.4 | 104.8 | 150.7 | 69.5 | 102.1 |
| `oe` and `a` skews: enabled pins off their level | 0 | 0 | 0 | 0 | 0 | 0 |
| Stretch: propagation delay, pin rising (ns) | 1.5 | 0.934 | 1.219 | 1.442 | 0.645 | 0.814 |
| Stretch: propagation delay, pin falling (ns) | 1.5 | 0.963 | 1.216 | 1.472 | 0.682 | 0.868 |
| Stretch: duty-cycle distortion, 400 Mb/s (%) | +-10 | 1.37 | 0.25 | 1.07 | 1.59 | 2.08 |
| Stretch: enable and disable times, worse (ns) | 1.5 | 1.197 | 1.557 | 1.782 | 0.877 | 1.045 |
| Stretch: vdd held beside a trip, largest vddio current (uA) | 10 | 15.4 | 13.4 | 8.3 | 27.6 | 39.1 |
| Timed model delay, pin rising (ns), model | 2.0 | 0.918 | 1.191 | 1.416 | 0.636 | 0.805 |
| Timed model delay, pin falling (ns), model | 2.0 | 0.935 | 1.165 | 1.425 | 0.667 | 0.851 |
| Model against transistors, rising (%) | +-15 | -1.67 | -2.31 | -1.79 | -1.13 | -1.08 |
| Model against transistors, falling (%) | +-15 | -2.91 | -4.15 | -3.17 | -2.18 | -1.91 |
| Model enable time against transistors, worse level (%) | +-15 | 0.05 | 0.02 | 0.02 | 0.08 | 0.06 |
| Model disable time against transistors, worse level (%) | +-15 | 0.04 | -0.03 | 0.03 | 0.05 | 0.05 |
| Model pin width, 0.6 ns pulses, worse level (% of tolerance) | 100 | 9.1 | 10.8 | 83.8 | 8.7 | 12.0 |
| Model pin width, 0.8 ns pulses, worse level (% of tolerance) | 100 | 10.3 | 34.0 | 52.6 | 8.9 | 3.7 |
| Model pin width, 1.0 ns pulses, worse level (% of tolerance) | 100 | 9.8 | 20.6 | 26.0 | 6.1 | 9.4 |
| Pulses that the transistors pass and the model drops | 0 | 0 | 0 | 0 | 0 | 0 |

The tolerance of the model's pin width is 15 % of the transistors' pin
width or 50 ps, whichever is larger. The start-up row is open at ss_cold:
on the 50 ns vddio ramps with vdd absent, `pg` lags vddio by 0.42 V at
1.06 V of vddio, over the 0.3 V that the released-pin rule allows, while the
output PMOS has 0.42 V of gate drive at -40 C and the pins stay within
32 mV of their reference nodes. It stands in signoff/pending.

The stretch target of 1.5 ns is met on both pin edges at every corner, with
1.442 ns rising and 1.472 ns falling at ss_hot. The output enable's gating
had taken the falling pin to 1.503 ns there, and in_buf's AOI22 was widened
to win it back. The enable and disable times miss the same 1.5 ns stretch
at ss_hot (up to 1.782 ns), and at ss_cold the disable time of a low pin
(1.557 ns). The current of a pin with vdd held just short of a detector
trip misses its 10 uA stretch at four corners, up to 39.1 uA at ff_hot. A
trigger that met it chattered on a slow vdd and was withdrawn (failure note
"A trigger with det-gated devices chattered on a slow vdd", and "gpio_out
plan review findings", section 13). Both stand in signoff/pending.

The logic bench around the timed model and the counter (Icarus) gave 0 failures in 356 checks,
and the reset test 0 unknown outputs over 74 samples. The counter with its isolation gates went through
the stock OpenROAD flow with a worst setup slack of 0.156 ns at the
slow corner, a worst hold slack of 0.069 ns at the fast corner and
no violation after routing. The datasheet, doc/datasheet.md, gives
these results with its plots, the block delays and pulse figures of the
model and the production-test codes.

The timed model passes pulses as the transistors do. Its pin follows the
input through transport delays, a pulse shorter than the rejection width of
its level is dropped, and a pulse a little longer is shortened along a
fitted squared ramp. The pin is a net, `z` while `oe` is low, and `ret` is
taken from the resolved net.

The mismatch rows, of 20 fixed-seed samples and of 10 for the hysteresis,
gave the figures below.

| Row | Limit | Corner | Worst sample |
|---|---|---|---|
| Dead time before the PMOS turns on (ps) | 40 min | ff_cold | 133.4 |
| Dead time before the NMOS turns on (ps) | 40 min | ff_cold | 69.4 |
| Propagation delay, pin rising (ns) | 2.0, stretch 1.5 | ss_hot | 1.452 |
| Propagation delay, pin falling (ns) | 2.0, stretch 1.5 | ss_hot | 1.479 |
| Duty-cycle distortion, 200 Mb/s, 3 sigma (%) | +-10 | every corner | 1.23 at ff_hot |
| vdd detector hysteresis (mV) | 50 min | ff_cold | 96.4 |
| `oe` and `a` skews, shortest handover (ps) | 40 min | ff_cold | 69.3 |

The same run printed the ring period `t_ret` of 2.835 ns at tt, 3.751 ns at
ss_cold, 4.379 ns at ss_hot, 1.964 ns at ff_cold and 2.469 ns at ff_hot,
with codes of 57, 42, 37, 81 and 65 in the bench's 32-cycle window. The
production-test band, set at the tester's condition by `make band`, is given
in the datasheet, section 8. It and the crossing corners
(doc/crossings.rst) were recorded before the output enable and were not run
again.

The vdd detector releases the pin at 0.67 to 0.86 V of vdd and takes it
back 93 to 111 mV lower. While vdd is below the release, both output
devices are off whatever `oe` is, so a board pull sets the pin. Over vdd
ramps of 1 to 100 us the shifter nodes make only the moves the design makes.
With vdd held anywhere from 0 to 1.0 V, and 0.1 to 3 mV short of each trip,
a pin draws at most 39.1 uA from vddio (ff_hot, 0.1 mV short of the falling
trip). A vdd loss shorter than the detector's firing time, 107 to 251 ns,
leaves the pin driven. The datasheet, section 7, gives these figures.

Two planted faults are listed misses in signoff/pending: bbm_feedback_early,
which the dead_time_rise row does not catch (136 ps falls to 119 ps at
ff_cold), and weak_pullup, under which the model's own tpd_rise at ss_hot
reaches only 1.762 ns against 2.0 ns. The other faults are caught: bbm_feedback_from_sb_b by
dead_time_fall, nor_series_missing by iq_vdd_off, hysteresis_open by
vdd_hysteresis, ng_ungated (the NAND's enable device on whenever vdd is up)
by hiz_leak_high, window_off_by_one by the logic bench,
pullup_width_per_finger by model_tpd_rise, and the layout fault missing_tie
by the core's latch-up rule. The last line of the gpio_out run was
`SIGNOFF OPEN`, and that of ls_core `SIGNOFF PASS`. The whole `.ci/run` took
29 min 2 s of wall time and 173.9 CPU minutes (user and system) on 8 cores,
over the aim of 150 (signoff/pending). Three earlier runs, with the static
bench's former shorter run, took 144.8 to 169.2 CPU minutes, and unchanged
benches moved by up to 29 % between runs on this machine. doc/ci_time.rst
gives the step of each bench and the cost of each.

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
