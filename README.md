# gpio_out

gpio_out is a 1.2 V to 3.3 V output level shifter and pad pre-driver for the
fast GPIO and quad-SPI pins of a microcontroller on IHP SG13G2. A thin-oxide
AOI22 mux and inverter drive the two pull-downs of a cross-coupled
thick-oxide level shifter. Each shifter node has a minimum latch pmos and a
strong restore assist behind a cut device, and a small arming latch in the
pre-driver arms each assist only after the opposite pin transition has
completed, so a pull-down fights only the minimum latch pmos. A
break-before-make pre-driver (`ng = AND(sa, pg)`, `pg = OR(sb_b, ng)`) drives
the separate gates of a plain thick-oxide output inverter into the pin. For
production test a thick-oxide inverter on the core supply returns the
inverted pin level as `ret`, `ring_en` closes the path into a ring
oscillator, and a SystemVerilog counter reports the ring period as a delay
code.

## 1 Block diagram

The signal path is shown below.

```
              ring_en
                 |
 a --50 ohm--> in_buf --dn,dp--> lvl_up --sa,sb--> predrv --pg,ng--> out_stage --> pad --+-- 2 pF
 (1.2 V)       (vdd)   ^         (vddio)  ^        (vddio)    |       (vddio)             |
                 ^               |        +---- arm,arm_b ----+                           |
                 |               |<---------- ls_core ------------>|                      |
                ret <----------------------- ret_stage (thick oxide, on vdd) <------------+
                 |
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
switched on only while `ring_en` is high, so `code` and `done` are valid only
then, and the counter must be reset after `ring_en` rises.

| Port | Direction | Function |
|---|---|---|
| clk | input | Bench clock, 100 MHz in the benches |
| rst_n | input | Asynchronous reset, synchronous release |
| start | input | One-cycle pulse that opens a window of WINDOW clk cycles |
| ring | input | `ret` |
| code[11:0] | output | Periods of the divided ring clock (ring / 2) in the window, saturating at 4095 |
| done | output | High from four clk cycles after the window closes until the next start |

## 3 Results

RESULTS

## 4 Tools and use

The project needs these tools on the machine: the sign-off command `signoff`,
ngspice 45 with its d_cosim bridge to Icarus Verilog, Icarus Verilog 13,
Yosys with `read_slang`, tclsh 8.6 with tcllib, and the IHP SG13G2 kit under
`PDK_ROOT`. `signoff` is the project's sign-off. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending.

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make` | Builds the counter views and runs every bench of the whole circuit at typical, printing its figures |
| `make check` | Runs the project's own tests, then `signoff run` whole on each configuration in signoff/, and prints signoff/pending |

CI runs `.ci/run`, which installs the Debian packages it needs and then runs
`make check`.

## 5 Files

The sources are arranged as below.

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file and the top netlist gpio_out.sp |
| bench/ | ngspice decks of the benches and the d_cosim wrapper of the counter |
| rtl/ | ring_counter.sv |
| tb/ | Icarus testbench of the counter |
| flow/ | Synthesis of the counter onto the kit's cells |
| tools/ | Bench measurements and the Verilog-to-SPICE writer, each with its tests |
| signoff/ | gpio_out.toml, the locked limits and the pending list |
| tests/ | cases/ (inputs written here), faults/ (planted patches), the test runner |
| doc/ | Plan review findings and notes on design failures |
