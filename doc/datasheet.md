# gpio_out datasheet

## 1 Design

gpio_out carries a 1.2 V core signal to a 3.3 V pin on IHP SG13G2. A
thin-oxide AOI22 mux selects the data input `a` or, in test, the ring
feedback `ret`, and with one more inverter drives the two pull-downs of a
cross-coupled thick-oxide level shifter. Each shifter node has a minimum
latch pmos and a strong restore assist behind a cut device. The cut device
follows its own node through two inverters, so a pull-down starts against
the latch pmos alone, and a node that has fallen is restored strongly as
soon as the opposite node falls, even after an aborted transition.

A break-before-make pre-driver (`ng = AND(sa, pg, en)`,
`pg = OR(sb_b, ng, en_b)`) drives the separate gates of a plain thick-oxide
output inverter into the pin, so no output device turns on before the other
gate has crossed its feedback threshold. The output enable `oe` reaches the
pre-driver through a shifter of its own as `en` and `en_b` (section 5). A
vdd detector in the vddio domain, with hysteresis, forces that shifter off
and holds the data shifter in a quiet state while vdd is too low for the
shifter to work, so the pin is released and a board pull sets it. in_buf
presents the state of a low input meanwhile, through `vdd_ok`, a delayed
copy of the detector's output made in the vddio domain. A thick-oxide
inverter on vdd returns the inverted pin level as `ret` through a series
resistor and clamps. With `ring_en` high the path closes into a ring
oscillator, and a SystemVerilog counter reports the ring period as a delay
code.

The shifter, the `oe` shifter, the pre-driver, the vdd detector and the
`vdd_ok` delay form the drawn core ls_core, shown below. Its area is
AREA um2, and the capacitors of its extracted netlist in the sign-off run
add up to CAPS fF. The shifter's pull-downs stand in a p+ guard ring tied
to vss, because their drains undershoot to about -0.5 V on every edge.

![ls_core layout](ls_core_layout.png)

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
| clk | input | Test clock, 100 MHz |
| rst_n | input | Asynchronous reset, synchronous release |
| start | input | One-cycle pulse that opens a window of 1024 clk cycles |
| ring | input | `ret` |
| code[11:0] | output | Periods of the divided ring clock (ring / 2) in the window, saturating at 4095 |
| done | output | High from four clk cycles after the window closes until the next start |

## 3 Operating conditions

The figures of this datasheet are given at the five corners below. The
resistor, capacitor and bipolar corners follow the transistors.

| Corner | Process | vdd (V) | vddio (V) | Temperature (C) | Passives |
|---|---|---|---|---|---|
| tt | tt | 1.20 | 3.3 | 25 | typical |
| ss_cold | ss | 1.08 | 3.0 | -40 | worst |
| ss_hot | ss | 1.08 | 3.0 | 105 | worst |
| ff_cold | ff | 1.32 | 3.6 | -40 | best |
| ff_hot | ff | 1.32 | 3.6 | 105 | best |

Every bench drives `a` from a 1.2 V source through 50 ohm with 100 ps edges
and loads the pin with 2 pF and the pad cell's ESD diodes (section 9). `ret`
is loaded by the counter's first flip-flop.

## 4 Results

Every figure in this section comes from the sign-off run of this version
(`signoff run signoff/gpio_out.toml` inside `.ci/run`). Transistor figures
are from the extracted layout of ls_core with the schematics of in_buf,
out_stage, ret_stage and the counter cells and estimated wire loads between
the blocks. Model figures come from the timed model with delays that the
model bench measured at the same corner. Limits are the specification's,
except on the rows marked P, which are the project's own.

| Figure | Source | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Propagation delay, pin rising (ns) | extracted | 2.0 (1.5 at tt) | 0.890 | 1.163 | 1.371 | 0.618 | 0.777 |
| Propagation delay, pin falling (ns) | extracted | 2.0 (1.5 at tt) | 0.947 | 1.198 | 1.440 | 0.671 | 0.848 |
| Pin rise time, 20 to 80 % (ns) | extracted | 1.0 | 0.319 | 0.384 | 0.483 | 0.218 | 0.283 |
| Pin fall time, 80 to 20 % (ns) | extracted | 1.0 | 0.318 | 0.342 | 0.446 | 0.244 | 0.316 |
| Dead time before the PMOS turns on (ps) | extracted | 40 min at ff_cold | 168 | 207 | 247 | 113 | 143 |
| Dead time before the NMOS turns on (ps) | extracted | 40 min at ff_cold | 82 | 88 | 126 | 60 | 87 |
| Duty-cycle distortion, 200 Mb/s (%) | extracted | +-10 | 1.21 | 0.86 | 1.29 | 1.12 | 1.38 |
| Duty-cycle distortion, 400 Mb/s (%) | extracted | stretch +-10 | 2.44 | 1.75 | 2.62 | 2.25 | 2.78 |
| Static current, input low (uA) | extracted | 2.0 at ff_hot | 0.263 | 0.210 | 0.160 | 0.463 | 0.862 |
| Static current, input high (uA) | extracted | 2.0 at ff_hot | 0.266 | 0.213 | 0.165 | 0.464 | 0.878 |
| Power, 100 MHz into 2 pF (mW) | extracted | 7.0 at tt | 3.51 | 2.29 | 2.31 | 4.23 | 4.25 |
| Function, pattern and ring errors | extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| Model delay, pin rising (ns) | model | P 2.0 | 0.875 | 1.135 | 1.345 | 0.609 | 0.768 |
| Model delay, pin falling (ns) | model | P 2.0 | 0.912 | 1.134 | 1.382 | 0.653 | 0.829 |
| Model against transistors, rising (%) | model | +-15 | -1.74 | -2.42 | -1.89 | -1.45 | -1.19 |
| Model against transistors, falling (%) | model | +-15 | -3.68 | -5.34 | -4.01 | -2.75 | -2.27 |
| Model pin width against transistors, 1.0 ns pulse (%) | model | P +-15 | -2.50 | -6.92 | 1.65 | 1.26 | 1.87 |

The timed model (model/gpio_out_model.sv) delays each pin edge by the sum
of the in_buf, core turn-on and out_stage delays, and `ret` by the ret_stage
delay. The pin delays are transport delays. A pulse shorter than the
rejection width of its level is dropped, and the trailing edge of a pulse a
little longer is advanced by a deficit that falls along a straight ramp from
its value at the rejection width to zero one recovery width later. The
model's source gives the law and where it departs from the transistors.
The model bench measured the block delays below in the same run, each block
loaded by its next stage, with the core driven by edges of the in_buf's own
20 to 80 % time and out_stage measured behind its pre-driver.

| Block delay (ns) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| in_buf, rising | 0.109 | 0.151 | 0.156 | 0.084 | 0.091 |
| in_buf, falling | 0.070 | 0.099 | 0.101 | 0.050 | 0.052 |
| Core turn-off, pin rising | 0.253 | 0.379 | 0.439 | 0.166 | 0.215 |
| Core turn-on, pin rising | 0.506 | 0.675 | 0.801 | 0.345 | 0.443 |
| Core turn-off, pin falling | 0.340 | 0.474 | 0.555 | 0.231 | 0.296 |
| Core turn-on, pin falling | 0.539 | 0.694 | 0.849 | 0.375 | 0.491 |
| out_stage into 2 pF, rising | 0.260 | 0.308 | 0.388 | 0.180 | 0.234 |
| out_stage into 2 pF, falling | 0.302 | 0.341 | 0.432 | 0.227 | 0.286 |
| ret_stage, ret rising | 0.265 | 0.387 | 0.334 | 0.219 | 0.220 |
| ret_stage, ret falling | 0.156 | 0.162 | 0.209 | 0.114 | 0.159 |

The model bench also drives high pulses from low and low pulses from high,
0.3 to 1.3 ns wide in 0.1 ns steps, through the transistor path. The
rejection width of each level is the input width at which the pin's peak
reaches vddio/2, interpolated between the two widths of the sweep that
bracket it. The deficit and recovery width are a least-squares line through
the amount by which the pin pulse falls short of the path's own transport
width, over the widths above the rejection width. The check widths of 0.7
and 1.0 ns take no part in the fit. The project's row holds the model's pin
width for a 1.0 ns pulse within +-15 % of the transistors' at every corner,
the worse level counting. Where the transistors drop the pulse, a model that
drops it too scores 0 and one that passes it is scored in percent of the
input width.

The table below gives the pulse figures of the same sign-off run.
Transistor widths are from the extracted ls_core with the schematics of the
other blocks, and model widths from the timed model in Icarus. A pin width
of 0 means the pin did not reach vddio/2.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Rejection width, high pulse (ns) | 0.399 | 0.387 | 0.513 | 0.308 | 0.400 |
| Rejection width, low pulse (ns) | 0.589 | 0.657 | 0.855 | 0.425 | 0.553 |
| Deficit at rejection, high / low (ns) | 0.270 / 0.193 | 0.071 / 0.154 | 0.167 / 0.314 | 0.161 / 0.105 | 0.350 / 0.179 |
| Recovery width, high / low (ns) | 0.383 / 0.523 | 0.956 / 0.597 | 0.895 / 0.458 | 0.247 / 0.373 | 0.348 / 0.362 |
| Pin width, 0.7 ns high pulse, model / transistors (ns) | 0.679 / 0.709 | 0.651 / 0.646 | 0.604 / 0.615 | 0.744 / 0.757 | 0.713 / 0.739 |
| Pin width, 1.0 ns high pulse, model / transistors (ns) | 1.037 / 1.064 | 0.974 / 1.046 | 0.960 / 0.974 | 1.044 / 1.056 | 1.061 / 1.069 |
| Pin width, 0.7 ns low pulse, model / transistors (ns) | 0.511 / 0.514 | 0.558 / 0.413 | 0.000 / 0.000 | 0.629 / 0.634 | 0.533 / 0.543 |
| Pin width, 1.0 ns low pulse, model / transistors (ns) | 0.922 / 0.929 | 0.935 / 0.935 | 0.749 / 0.737 | 0.956 / 0.944 | 0.939 / 0.922 |
| Model against transistors, 1.0 ns pulse, worse level (%) | -2.50 | -6.92 | 1.65 | 1.26 | 1.87 |

On the core before its resize for the stretch delay, transport delays and
rejection alone gave the model 1.0 ns pin widths of 0.933 ns high and
1.067 ns low at ss_hot, 16 % and 32 % over the transistors'
(`signoff sim signoff/gpio_out.toml model --corner ss_hot
--samples 0`), and the ramp was added for that
corner. Near the rejection width the model's pin width can be off by 0.1 ns
or more, as for the 0.7 ns high pulse at ss_hot (0.594 ns against 0.696 ns)
and the 0.7 ns low pulse at ss_cold (0.566 ns against 0.422 ns).

The plots of this section are drawn by `make plots` (tools/plots.tcl) from
the waveforms and figures of the same run, and the layout plot of section 1
by `make layout_png` from the drawn core. The pin at each corner is plotted
below, from the delay bench.

![Pin waveforms](plots/pin_waveforms.png)

The propagation delay over the corners is plotted below. The stretch target
of 1.5 ns at every corner is met, with 1.371 ns rising and 1.440 ns falling
at ss_hot, the slowest corner. The sizes that reach it are recorded in
"gpio_out stretch delay".

![Delay over corners](plots/delay_corners.png)

Duty-cycle distortion against bit rate is plotted below, from the dcd bench
at bits of 10, 5, 4, 2.5 and 2 ns (100 to 500 Mb/s). Only 200 Mb/s is a
limit of the specification, and 400 Mb/s is its stretch target.

![Duty-cycle distortion](plots/dcd_bitrate.png)

## 5 Output enable

`oe` high drives the pin from `a`, and `oe` low turns both output devices
off, with `pg` at vddio and `ng` at 0, so a board pull or another driver
sets the pin. oe_buf on vdd gates `oe` with `oe_ok` and drives the two
pull-downs of the `oe` shifter in the core, a cross-coupled pair with the
data shifter's restore assists. Its outputs `en` and `en_b` are the third
inputs of the pre-driver's NAND3 (`ng = AND(sa, pg, en)`) and NOR3
(`pg = OR(sb_b, ng, en_b)`). An `oe` edge therefore moves one output gate
at a time, and the feedback from `pg` and `ng` keeps break-before-make on
every edge, `oe` edges included. Each enable device stands at the rail end
of its stack and is three to four times as wide as the data devices, since
it is on throughout every data edge.

While vdd is absent or below the detector's release, the detector forces
the `oe` shifter off, whatever `oe` is, and a series device on `vdd_low_b`
cuts its enabling pull-down, so the forcing never fights it. `oe` is taken
away first and given back last. On a rising vdd the detector releases the
data shifter, in_buf lets go some tens of nanoseconds later, and `oe_ok`
rises only after that, through a weak pmos into a gate capacitor. The
detector also empties `oe_ok`, so the delay restarts after every detector
event.

The timing of the pin is shown below. The set-up time from `a` to `oe` is
0 ns: `a` must be valid when `oe` rises. The skew bench found no enable of
the old level with `a` arriving up to 0.2 ns after `oe`, at tt, ss_hot and
ff_cold.

```
 oe    ______/""""""""""""""""""""""""""""\__________________
 a     ==X=====================================================
         |<- ts >=0 ->|
 pad   zzzzzzzzzzzzzzzzzzz/"""""""""""""""""""""\zzzzzzzzzzzzz
              |<-- t_en -->|          |<- t_dis ->|
              oe at vdd/2 to pad      oe at vdd/2 to a 0.3 V move
              at vddio/2              of pad off its driven level
```

The enable and disable times are measured into 2 pF with 1 kohm to the rail
opposite the driven level, the load in which logic datasheets state them,
with the pad cell's ESD diodes. The table below comes from the sign-off run
on the extracted core. The stretch target of 1.5 ns is missed at ss_hot and
stands in signoff/pending.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Enable time, pin high (ns) | P 2.0 (stretch 1.5) | EN_H |
| Enable time, pin low (ns) | P 2.0 (stretch 1.5) | EN_L |
| Disable time, pin high (ns) | P 2.0 (stretch 1.5) | DIS_H |
| Disable time, pin low (ns) | P 2.0 (stretch 1.5) | DIS_L |
| Leakage into the disabled pin at 0 V (nA) | P 1000 at ff_hot | LEAK_L |
| Leakage into the disabled pin at vddio (nA) | P 1000 at ff_hot | LEAK_H |
| Move of a disabled pin, `a` at 100 MHz, 100 kohm pulls (mV) | P 100 | MOVE |
| Time with both output devices on, skews of -1 to +1 ns (ps) | P 0 | OVERLAP |
| Shortest handover between the output devices over the skews (ps) | P 40 min | DEAD |
| Enabled pins off their level after an event | P 0 | SKEWERR |
| Enables that first drove the old level of `a` | | WRONG |
| Latest arrival of `a` after `oe` that drove the old level (ns) | | SETUP |

The plot shows the enable and disable of both pins at tt and ss_hot.

![enable and disable](plots/oe_waveforms.png)

The skew bench moves `oe` and `a` together on one pin and in opposite
directions on another, at skews from -1 to +1 ns in 100 ps steps, and reads
both output gates over the whole run. Its mismatch samples run at the
worst skews of the nominal sweep at ff_cold (-1.0 and +0.1 ns), where the
shortest handover was SKEWMM ps over 20 samples.

With `oe` low, `ring_en` still selects `ret` as the data source, but the
released pin holds `ret` at the level its pull gives, so the ring stops and
the counter returns code 0. The ring restarts when `oe` rises. The func
bench closes the ring with `oe` low and a 100 kohm pull-down on the pin,
checks that `ret` stands still until `oe` rises, and then counts the
window as before.

With vdd up and vddio ramping, in_buf holds nothing, so `oe` is given back
together with the data shifter as the detector's output becomes valid. No
pin error was seen in that order (start-up bench, sequences 1 and 2).

## 6 Crossing corners and mismatch

The mismatch rows of the sign-off run, of 20 fixed-seed samples and of 10
for the hysteresis, gave the worst samples below, all from the extracted
core.

| Figure | Limit | Corner | Worst sample |
|---|---|---|---|
| Dead time before the PMOS turns on (ps) | 40 min | ff_cold | 110.8 |
| Dead time before the NMOS turns on (ps) | 40 min | ff_cold | 59.4 |
| Propagation delay, pin rising (ns) | 2.0, stretch 1.5 | ss_hot | 1.379 |
| Propagation delay, pin falling (ns) | 2.0, stretch 1.5 | ss_hot | 1.453 |
| Duty-cycle distortion, 200 Mb/s, 3 sigma (%) | +-10 | every corner | 1.63 at ss_hot |
| vdd detector hysteresis (mV) | P 50 min | ff_cold | 90.5 |

The delay, glitch, start-up and brown-out benches were also run once at
eight corners that cross process, temperature and both supplies, and put
slow passives against fast transistors and the reverse (`make crossings`,
recorded in "gpio_out crossing runs", section 2). Every row was met there,
on the extracted core. The extremes are given below.

| Figure | Worst | Corner |
|---|---|---|
| Propagation delay (ns) | 1.340 | ss, 105 C, 1.08 V, 3.6 V |
| Dead time (ps) | 63 | fs, -40 C, 1.32 V, 3.6 V |
| Both output devices off after a short pulse (ps) | 625 | ss, 105 C, 1.08 V, 3.6 V |
| Time to settle after a short pulse (ns) | 3.90 | ss, 105 C, 1.08 V, 3.6 V |
| Pin with its input low during supply ramps (mV) | 72 | ff, 105 C, 1.08 V, 3.0 V |

## 7 Power-up, brown-out and short pulses

### 7.1 vdd detector

The vdd detector in ls_core compares vdd with the current of a long pmos on
vddio through stacks of the shifter pull-downs' device. While vdd is low the
stacks lose and `vdd_low` is high. The shifter is then held with `sa` high
and `sb` low, `sb`'s restore assist is cut, `pg` is held at vddio, and in_buf
presents the state of a low input, so the output PMOS is off, the NMOS pulls
the pin low and no pull-down fights a forcing device. Rising, the detector
lets go once the rising stack alone carries the load current. A second stack
then joins, and vdd must fall until both together carry it. A Schmitt trigger
turns each trip over in nanoseconds, and the forcing devices and the NOR on
`sb_n` are released together from it. in_buf lets go some tens of
nanoseconds later and takes hold again after the core. Both trips lie 40 to
120 mV above the vdd at which a pull-down flips the shifter's latch (the
detector alone and the shifter alone on their schematics, on slow ramps at
the sign-off and crossing corners), so the pin follows its input wherever
the forcing is released.

The table below gives the detector's figures from the sign-off run on the
extracted core. Trips are read on a 250 us ramp of vdd under a standing
vddio. The ramp figures count every vddio/2 crossing of `sa`, `sb`, `hold_a`
and `hold_b` over ramps of 1, 10 and 100 us up and down, with the input high
and low, against the moves the design makes (`hold_b` is held high while vdd
is absent, so it moves once more at the release). The held current is the
mean vddio current of a pin over the last 400 ns of each of 41 levels of vdd,
0 to 1.0 V and back in 50 mV steps, 2 us each.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Rising trip (V) | P 0.95 max | 0.780 | 0.864 | 0.763 | 0.764 | 0.672 |
| Falling trip (V) |  | 0.679 | 0.772 | 0.662 | 0.663 | 0.562 |
| Hysteresis (mV) | P 50 min | 100.3 | 92.5 | 101.4 | 101.3 | 110.6 |
| in_buf outputs off their rails at the release (%) | P 10 | 0.021 | 0.015 | 0.017 | 0.030 | 0.027 |
| vdd_low_b after vdd_low at the release (ns) |  | 1.22 | 1.24 | 2.15 | 0.82 | 1.33 |
| in_buf lets go after the release (ns) |  | 28.3 | 35.8 | 33.7 | 24.2 | 24.9 |
| Crossings of vdd_low beyond one each way |  | 0 | 0 | 0 | 0 | 0 |
| vdd ramps of 1, 10 and 100 us: crossings beyond the expected ones | P 0 | 0 | 0 | 0 | 0 | 0 |
| vdd ramps: pin errors | P 0 | 0 | 0 | 0 | 0 | 0 |
| vdd held: largest settled vddio current (uA) | P 100 | 0.54 | 0.34 | 1.53 | 5.77 | 4.06 |
| vdd held: vdd of that current (V) |  | 0.75 | 0.85 | 0.75 | 0.75 | 0.65 |
| vdd held: levels with the pin above 0.8 V, input low | P 0 | 0 | 0 | 0 | 0 | 0 |

The plots below show `vdd_low` over the trip bench's ramp and the settled
vddio current of the pin with its input high against the held vdd.

![vdd detector](plots/vdd_detector.png)

![vddio current with vdd held](plots/vdd_held.png)

The trigger draws 40 to 130 uA from vddio for a few hundred nanoseconds at
each trip while `det` crosses it (detector alone, schematic, 100 us ramps),
so a vdd held within a few millivolts of a trip can draw that much. The
held bench's 50 mV steps do not land there.

### 7.2 Supply sequences

While vdd is absent or below the detector's release, both output devices are
off and the pin is released, whatever `oe` and `a` are, so a board pull sets
it. Every pin of the supply benches carries 2 pF, the ESD diodes and a board
pull of 100 kohm, up on some pins and down on others, and a reference node in
the same deck with the same pull, capacitance and diodes and no IP. Below the
release an error is an output device on (`pg` more than 0.3 V below vddio,
read above 1.0 V of vddio, or `ng` more than 0.3 V above vss) or the pin
more than 0.8 V from its reference node at any instant. Above the release
with `oe` high the pin must follow `a`, and at the release of a rising vdd it
may move at most once, toward `a`. The figures below come from the sign-off
run on the extracted core.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
SUPPLY_ROWS

A vdd loss shorter than the detector's response does not release the pin.
The detector fires DETECT ns after vdd has reached 0 V (brownout_fast,
sign-off run), and until then the output device of the last `a` stays on,
so a chip select held low by `a` stays low for that long. A 40 ns loss
leaves the pin driven throughout, and in_buf comes back driving `a`.

### 7.3 Short pulses

The glitch bench drives pulses of 0.1 to 1.5 ns of both polarities from
both base states through 50 ohm with 100 ps edges. The pin returns to its
base level after every pulse, and the figures below bound the time with
both output devices off and the time until both supplies draw under 10 uA.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Pin errors | P 0 | 0 | 0 | 0 | 0 | 0 |
| Longest time with both output devices off (ps) | P 1000 | 430 | 488 | 755 | 291 | 418 |
| Time to settle (ns) | P 5 | 3.15 | 2.91 | 3.20 | 2.24 | 2.04 |

A pulse shorter than about 0.6 ns can leave a runt on the pin. A reviewer's
run on the schematic gave 1.76 V for a 0.5 ns pulse at sf, -40 C, 1.08 V and
3.6 V, with both output devices off for up to 370 ps (finding 22 of "gpio_out
plan review findings"). A single bit at the highest rate is 2.5 ns long.
A pulse that pulls a shifter node only part of the way down does not arm
that node's restore, and the node climbs back on its latch pmos alone. The
settling time therefore depends on where a pulse width lands, and the bench
samples fixed widths. During the resize for the stretch delay one width gave
4.72 ns at ss_hot before the latch was widened (failure note "Slow settling
after a short pulse with wider pull-downs").

## 8 Production test

The delay code is the number of periods of the divided ring clock in a
window of 1024 clk cycles at 100 MHz (10.24 us), so a ring period T gives a
code of 10.24 us / (2 T). The ring is the path from `ret` through in_buf,
the core and out_stage to the pin, closed by ret_stage. The table below
gives the ring period and code at each sign-off corner from the timed model
and from the transistors, with ret_stage's share of the transistor ring.
The figures come from the func and model benches of the sign-off run, with
the extracted ls_core and the schematics of the other blocks.

| Corner | Ring period, model (ns) | Code, model | Ring period, transistors (ns) | Code, transistors | ret_stage share (%) |
|---|---|---|---|---|---|
| tt | 2.208 | 2318 | 2.735 | 1872 | 22.0 |
| ss_cold | 2.818 | 1817 | 3.612 | 1417 | 21.5 |
| ss_hot | 3.270 | 1565 | 4.211 | 1215 | 21.3 |
| ff_cold | 1.595 | 3209 | 1.900 | 2695 | 22.5 |
| ff_hot | 1.976 | 2591 | 2.383 | 2148 | 22.3 |

The model's ring period is the sum of its rise, fall and two return delays,
since every pulse in the ring is longer than the rejection and recovery
widths together (closest at tt, a 1.178 ns low pulse against 1.110 ns). It
is 16 % to 22 % shorter than the transistors' ring, because in ring mode
in_buf is driven by the edges of `ret` rather than by a 50 ohm source,
through the AOI22 devices that conduct in ring mode alone, which keep their
first sizes. The model's delay agreement holds for the data path only, so
the band is taken from the transistors. The func bench checks the code
against the period with its own 32-cycle window, where the codes were 59,
44, 38, 84 and 67 at the five corners in the same runs.

ret_stage's share is the sum of its two delays in the ring, each from the
pin's midpoint to that of `ret`, over the ring period (the func bench's
ret_share_pct). The project's row holds it under 25 % at every corner. At tt
`ret` rises 0.444 ns after the pin falls through its midpoint and falls
0.159 ns after the pin rises through it. The return inverter's pmos conducts
only in the last 0.6 V of the pin's fall and has at most vdd of gate drive,
so it is 24 um wide. The first inverter, 2 um wide, took 29 % to 33 % of the
period. The nmos is kept at 1 um, so that `ret` falls only as the pin rises
further, and a slow pin rise still lengthens the ring. With a 4 um nmos the
share fell to 19 % at tt, but the weak pull-up fault below lengthened the
ring by 2.8 % instead of 5.5 % (sweeps of a ring deck with the sizes as
parameters, at tt, extracted core).

The tester reads the code at 25 C, vdd 1.2 V and vddio 3.3 V. The band is
therefore set at that condition over the process corners, each run without
mismatch and with 14 fixed-seed mismatch samples by `make band`
(records/band.toml), which writes records/band.rst. Its ring bench,
bench/ring.sp, runs the ring alone and measures the period over at least 20
periods, and the code is derived from the period as floor(10.24 us / (2 T)).
The figures come from the extracted ls_core with the schematics of the
other blocks and typical passives, and are given below.

| Process | Code | Code over 14 samples |
|---|---|---|
| tt | 1871 | 1852 to 1884 |
| ss | 1574 | 1559 to 1583 |
| ff | 2183 | 2159 to 2199 |
| sf | 1878 | 1859 to 1891 |
| fs | 1850 | 1831 to 1863 |

A part passes when its code lies between 1558 and 2200, the lowest and the
highest code over corners and samples with one count on each side for the
counter's own uncertainty.

The band's edges come from the spread of good parts, not from the 2.0 ns
limit, and the mapping between the two is loose. A part at the low edge by
process alone is an ss part, whose delays at ss_hot are 1.371 ns rising and
1.440 ns falling (the sign-off run, extracted core). The planted fault
weak_pullup, the output PMOS with 7 of its 15 fingers, raises the path's
tpd_rise at ss_hot to 1.718 ns (the model bench in the sign-off run's fault
check). At the tester's condition it lowers the code from 1574 to 1483 on an
ss part and from 1871 to 1772 on a tt part (`make band`, on a copy of the
sources). The band thus catches it on an ss part and misses it on a tt part,
which stays 214 counts inside. The fault costs about 3.8 ps of tpd_rise at
ss_hot per count, so the 0.63 ns that the limit leaves at ss_hot is worth
about 165 counts. An ss part that used it up would read near 1410 and fail,
but a tt part can lose 313 counts and an ff part 625 before it leaves the
band. The
ratio holds for this fault alone, since the ring sees each pin edge through
ret_stage rather than at its midpoint, at 25 C and 3.3 V rather than at
105 C and 3.0 V.

The band cannot see the faults below.

- A fault that shows at one temperature or one supply only, since the
  tester holds 25 C, 1.2 V and 3.3 V. The 2.0 ns limit at 105 C and 3.0 V,
  the vdd detector and the power-up state are not exercised.
- A fault that moves the ring less than the distance from the part's own
  process to the band's edge. The band is 642 counts wide, nearly all of it
  from process, while mismatch spreads one corner over 40 counts at most.
  The weak pull-up on a tt part is one such fault.
- A fault in the devices that carry no current in ring mode: the AOI22
  devices that conduct in data mode alone (xmux_pf, xmux_na and xmux_ne).
- Dead time, short-pulse behaviour, duty cycle and static current, which
  the ring period does not measure.
- A fault in ret_stage that speeds the ring, which can hide an equal slowing
  of the path.

The counter was also simulated once as the kit's cells behind count_header,
at ss_cold and ff_hot with the ring at 2.2 ns and a 32-cycle window (`make
counter_cells`, on the cells' schematics). At both corners it returned code
73, the same as the Icarus counter ("Ring counter on the kit's cells behind
its header", section 2). That run predates the present return inverter.
The fastest ring is now 1.901 ns at ff_cold, shorter than the 2.2 ns of that
run, and the flow times the counter's ring input at 1.2 ns.

## 9 ESD

The pin is expected to carry the pad cell's ESD protection, modelled in
every bench by the kit's diodevdd_2kv and diodevss_2kv between the pin and
vddio and vss. gpio_out itself contains only the secondary protection of the
`ret` gate, a kit rppd of about 0.5 kohm (2 um wide) with grounded-gate
thick-oxide clamps to vddio and vss. There is no clamp to vdd, which the
3.3 V pin would forward-bias. No ESD pulse has been simulated.

## 10 What was not run

- No ESD pulse, and no human-body-model current through the rppd.
- The extracted core with wire resistance. Only capacitance is extracted.
- Layouts of in_buf, out_stage, ret_stage and the counter. These blocks are
  schematics with estimated wire loads.
- A vddio loss with vdd up, and vddio ramps with vdd held inside the
  detector's hysteresis band.
- vdd held within a few millivolts of a detector trip, where the Schmitt
  trigger draws up to 130 uA. The held bench steps vdd by 50 mV.
- The vdd benches at the crossing corners, and mismatch on them other than
  the hysteresis at ff_cold.
- Noise, and slew-rate control.
- The kit-cell counter with the present fastest ring (1.901 ns at ff_cold),
  and the band at any condition other than the tester's.
- The timed model's agreement on any figure other than the delay and the
  pin width of 0.7 and 1.0 ns pulses, and short pulses through ret_stage.
