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
4919 um2, and the capacitors of its extracted netlist in the sign-off run
add up to 276.8 fF. The shifter's pull-downs stand in a p+ guard ring tied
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
oe_buf, out_stage, ret_stage and the counter cells and estimated wire loads between
the blocks. Model figures come from the timed model with delays that the
model bench measured at the same corner. Limits are the specification's,
except on the rows marked P, which are the project's own.

| Figure | Source | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Propagation delay, pin rising (ns) | extracted | 2.0 (1.5 at tt) | 0.934 | 1.219 | 1.442 | 0.645 | 0.814 |
| Propagation delay, pin falling (ns) | extracted | 2.0 (1.5 at tt) | 0.963 | 1.216 | 1.472 | 0.682 | 0.868 |
| Pin rise time, 20 to 80 % (ns) | extracted | 1.0 | 0.319 | 0.384 | 0.483 | 0.218 | 0.283 |
| Pin fall time, 80 to 20 % (ns) | extracted | 1.0 | 0.318 | 0.342 | 0.447 | 0.245 | 0.317 |
| Dead time before the PMOS turns on (ps) | extracted | 40 min at ff_cold | 201 | 248 | 298 | 136 | 172 |
| Dead time before the NMOS turns on (ps) | extracted | 40 min at ff_cold | 98 | 105 | 152 | 70 | 102 |
| Duty-cycle distortion, 200 Mb/s (%) | extracted | +-10 | 0.67 | 0.10 | 0.51 | 0.79 | 1.03 |
| Duty-cycle distortion, 400 Mb/s (%) | extracted | stretch +-10 | 1.37 | 0.25 | 1.07 | 1.59 | 2.08 |
| Static current, input low (uA) | extracted | 2.0 at ff_hot | 0.256 | 0.209 | 0.156 | 0.445 | 0.887 |
| Static current, input high (uA) | extracted | 2.0 at ff_hot | 0.256 | 0.209 | 0.158 | 0.443 | 0.921 |
| Power, 100 MHz into 2 pF (mW) | extracted | 7.0 at tt | 3.55 | 2.88 | 2.91 | 4.28 | 4.30 |
| Function, pattern and ring errors | extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| Model delay, pin rising (ns) | model | P 2.0 | 0.918 | 1.191 | 1.416 | 0.636 | 0.805 |
| Model delay, pin falling (ns) | model | P 2.0 | 0.935 | 1.165 | 1.425 | 0.667 | 0.851 |
| Model against transistors, rising (%) | model | +-15 | -1.67 | -2.31 | -1.79 | -1.13 | -1.08 |
| Model against transistors, falling (%) | model | +-15 | -2.91 | -4.15 | -3.17 | -2.18 | -1.91 |
| Model enable time against transistors, worse level (%) | model | P +-15 | 0.05 | 0.02 | 0.02 | 0.08 | 0.06 |
| Model disable time against transistors, worse level (%) | model | P +-15 | 0.04 | -0.03 | 0.03 | 0.05 | 0.05 |
| Model pin width, 0.6 ns pulses, worse level (% of tolerance) | model | P 100 | 9.1 | 10.8 | 83.8 | 8.7 | 12.0 |
| Model pin width, 0.8 ns pulses, worse level (% of tolerance) | model | P 100 | 10.3 | 34.0 | 52.6 | 8.9 | 3.7 |
| Model pin width, 1.0 ns pulses, worse level (% of tolerance) | model | P 100 | 9.8 | 20.6 | 26.0 | 6.1 | 9.4 |
| Pulses that the transistors pass and the model drops | model | P 0 | 0 | 0 | 0 | 0 | 0 |

The static current is averaged from 2.0 to 2.4 us after a 10 ns power-up,
and moves by under 0.05 % across that span at every corner. At tt it is
drawn almost entirely from vddio (0.247 of 0.256 uA with the input low), and
at ff_hot about two thirds of it from vdd (0.600 of 0.887 uA with the input
low, 0.636 of 0.921 uA with it high). Shortly after power-up the supplies
draw more while `vdd_ok` charges through its long pmos.

The timed model (model/gpio_out_model.sv) delays each pin edge by the sum
of the in_buf, core turn-on and out_stage delays, and `ret` by the ret_stage
delay. The pin delays are transport delays. A pulse shorter than the
rejection width of its level is dropped, and the trailing edge of a pulse a
little longer is advanced by a deficit that falls along a squared ramp from
its value at the rejection width to zero one recovery width later. The pin
is a net, `z` while `oe` is low, and is enabled and disabled with the
delays that the model bench measures on the transistors. The model's source
gives the law and where it departs from the transistors. The model bench
measured the block delays below in the same run, each block loaded by its
next stage, with the core driven by edges of the in_buf's own 20 to 80 %
time and out_stage measured behind its pre-driver.

| Block delay (ns) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| in_buf, rising | 0.099 | 0.136 | 0.141 | 0.077 | 0.083 |
| in_buf, falling | 0.063 | 0.089 | 0.090 | 0.045 | 0.046 |
| Core turn-off, pin rising | 0.267 | 0.401 | 0.465 | 0.174 | 0.226 |
| Core turn-on, pin rising | 0.558 | 0.744 | 0.885 | 0.378 | 0.487 |
| Core turn-off, pin falling | 0.351 | 0.495 | 0.578 | 0.238 | 0.305 |
| Core turn-on, pin falling | 0.569 | 0.733 | 0.902 | 0.394 | 0.519 |
| out_stage into 2 pF, rising | 0.262 | 0.311 | 0.391 | 0.181 | 0.235 |
| out_stage into 2 pF, falling | 0.302 | 0.342 | 0.433 | 0.228 | 0.286 |
| ret_stage, ret rising | 0.265 | 0.387 | 0.335 | 0.219 | 0.220 |
| ret_stage, ret falling | 0.156 | 0.162 | 0.209 | 0.114 | 0.159 |

The model bench also drives high pulses from low and low pulses from high,
0.3 to 1.3 ns wide in 0.1 ns steps, through the transistor path. The
rejection width of each level is the input width at which the pin's peak
reaches vddio/2, interpolated between the two widths of the sweep that
bracket it. The deficit and recovery width are a least-squares fit of the
squared ramp to the amount by which the pin pulse falls short of the
model's own transport width, over the widths above the rejection width. The
project's rows hold the model's pin width for 0.6, 0.8 and 1.0 ns pulses of
both levels within 15 % of the transistors' or 50 ps, whichever is larger,
at every corner, the worse level counting, and count the pulses of the
sweep that the transistors pass and the model drops.

The table below gives the pulse figures of the same sign-off run.
Transistor widths are from the extracted ls_core with the schematics of the
other blocks, and model widths from the timed model in Icarus. A pin width
of 0 means the pin did not reach vddio/2.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Rejection width, high pulse (ns) | 0.463 | 0.468 | 0.583 | 0.349 | 0.451 |
| Rejection width, low pulse (ns) | 0.603 | 0.667 | 0.878 | 0.436 | 0.571 |
| Deficit at rejection, high / low (ns) | 0.229 / 0.204 | 0.050 / 0.312 | 0.127 / 0.387 | 0.181 / 0.151 | 0.232 / 0.209 |
| Recovery width, high / low (ns) | 0.495 / 0.615 | 1.380 / 0.605 | 2.065 / 0.640 | 0.315 / 0.410 | 0.440 / 0.485 |
| Pin width, 0.6 ns high pulse, model / transistors (ns) | 0.497 / 0.490 | 0.532 / 0.524 | 0.484 / 0.554 | 0.623 / 0.623 | 0.545 / 0.546 |
| Pin width, 0.6 ns low pulse, model / transistors (ns) | 0 / 0 | 0 / 0 | 0 / 0 | 0.515 / 0.522 | 0.369 / 0.362 |
| Pin width, 0.8 ns high pulse, model / transistors (ns) | 0.793 / 0.798 | 0.745 / 0.709 | 0.707 / 0.655 | 0.831 / 0.839 | 0.836 / 0.834 |
| Pin width, 0.8 ns low pulse, model / transistors (ns) | 0.689 / 0.700 | 0.636 / 0.646 | 0 / 0 | 0.767 / 0.757 | 0.696 / 0.700 |
| Pin width, 1.0 ns high pulse, model / transistors (ns) | 1.017 / 1.032 | 0.955 / 0.985 | 0.928 / 0.893 | 1.031 / 1.040 | 1.046 / 1.050 |
| Pin width, 1.0 ns low pulse, model / transistors (ns) | 0.957 / 0.955 | 0.963 / 0.970 | 0.738 / 0.754 | 0.969 / 0.960 | 0.951 / 0.938 |

The largest miss is the 0.6 ns high pulse at ss_hot, 0.484 ns in the model
against 0.554 ns on the transistors, 84 % of the tolerance. Near the
rejection width a pulse within a few tens of picoseconds of it can be
passed by one and dropped by the other, since the rejection width is
interpolated between widths 0.1 ns apart.

The plots of this section are drawn by `make plots` (tools/plots.tcl) from
the waveforms and figures of the same run, and the layout plot of section 1
by `make layout_png` from the drawn core. The pin at each corner is plotted
below, from the delay bench.

![Pin waveforms](plots/pin_waveforms.png)

The propagation delay over the corners is plotted below. The stretch target
of 1.5 ns at every corner is met, with 1.442 ns rising and 1.472 ns falling
at ss_hot, the slowest corner, and 1.452 and 1.479 ns over 20 mismatch
samples there. The sizes that first reached it are recorded in "gpio_out
stretch delay". The output enable's gating then took the falling pin to
1.503 ns at ss_hot, and in_buf's AOI22 pull-up stack (20 to 28 um) and data
pull-downs (10 to 13 um) were widened to win it back.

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
event. On a 50 ns vdd ramp under a standing vddio the pin follows `a`
88 ns after vdd has reached its level at tt, 119 ns at ss_cold, 156 ns at
ss_hot, 51 ns at ff_cold and 83 ns at ff_hot (start-up bench, sequences 3
and 4, sign-off run).

The timing of the pin is shown below. The set-up time from `a` to `oe` is
0 ns: `a` must be valid when `oe` rises. The skew bench found no enable of
the old level with `a` arriving up to 0.2 ns after `oe`, at every corner.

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
on the extracted core. The stretch target of 1.5 ns is missed at ss_hot,
by up to 0.28 ns, and by the disable time of a low pin at ss_cold. It
stands in signoff/pending. A negative arrival in the last row is `a`
arriving after `oe`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Enable time, pin high (ns) | P 2.0 (stretch 1.5) | 1.059 | 1.407 | 1.684 | 0.724 | 0.922 |
| Enable time, pin low (ns) | P 2.0 (stretch 1.5) | 0.962 | 1.259 | 1.530 | 0.670 | 0.858 |
| Disable time, pin high (ns) | P 2.0 (stretch 1.5) | 1.027 | 1.367 | 1.536 | 0.757 | 0.886 |
| Disable time, pin low (ns) | P 2.0 (stretch 1.5) | 1.197 | 1.557 | 1.782 | 0.877 | 1.045 |
| Leakage into the disabled pin at 0 V (nA) | P 1000 at ff_hot | 0.024 | 0.005 | 0.431 | 0.145 | 5.40 |
| Leakage into the disabled pin at vddio (nA) | P 1000 at ff_hot | 0.030 | 0.024 | 0.121 | 0.029 | 2.53 |
| Move of a disabled pin, `a` at 100 MHz, 100 kohm pulls (mV) | P 100 | 1.0 | 1.0 | 0.9 | 1.0 | 1.1 |
| Time with both output devices on, skews of -1 to +1 ns (ps) | P 0 | 0 | 0 | 0 | 0 | 0 |
| Shortest handover between the output devices over the skews (ps) | P 40 min | 97.4 | 104.8 | 150.7 | 69.5 | 102.1 |
| Enabled pins off their level after an event | P 0 | 0 | 0 | 0 | 0 | 0 |
| Enables that first drove the old level of `a` | | 13 | 10 | 8 | 15 | 13 |
| Latest arrival of `a` after `oe` that drove the old level (ns) | | -0.40 | -0.60 | -0.70 | -0.30 | -0.40 |

The plot shows the enable and disable of both pins at tt and ss_hot.

![enable and disable](plots/oe_waveforms.png)

The skew bench moves `oe` and `a` together on one pin and in opposite
directions on another, at skews from -1 to +1 ns in 100 ps steps, and reads
both output gates over the whole run. Its mismatch samples run at the
worst skews of the nominal sweep at ff_cold (-1.0 and +0.1 ns), where the
shortest handover was 69.3 ps over 20 samples.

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
| Dead time before the PMOS turns on (ps) | 40 min | ff_cold | 133.4 |
| Dead time before the NMOS turns on (ps) | 40 min | ff_cold | 69.4 |
| Propagation delay, pin rising (ns) | 2.0, stretch 1.5 | ss_hot | 1.452 |
| Propagation delay, pin falling (ns) | 2.0, stretch 1.5 | ss_hot | 1.479 |
| Duty-cycle distortion, 200 Mb/s, 3 sigma (%) | +-10 | every corner | 1.23 at ff_hot |
| vdd detector hysteresis (mV) | P 50 min | ff_cold | 96.4 |
| Shortest handover, `oe` and `a` at the worst skews (ps) | P 40 min | ff_cold | 69.3 |

The delay, glitch, start-up and brown-out benches were also run once at
eight corners that cross process, temperature and both supplies, and put
slow passives against fast transistors and the reverse (`make crossings`,
recorded in "gpio_out crossing runs", section 2). Every row was met there,
on the extracted core. Those runs predate the output enable, the pins' board
pulls and the present in_buf, and were not run again on this version. Their
extremes are given below.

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
and `sb` low, `sb`'s restore assist is cut, the enable shifter is forced
off, `pg` is held at vddio and `ng` at 0, and in_buf presents the state of
a low input, so both output devices are off and no pull-down fights a
forcing device. Rising, the detector lets go once the rising stack alone
carries the load current. A second stack then joins, and vdd must fall until
both together carry it. A Schmitt trigger of long devices with its feedback
from the rails turns each trip over, and the forcing devices and the NOR on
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
0 to 1.0 V and back in 50 mV steps, 2 us each, and of levels of 5 us at 3, 1
and 0.1 mV short of each trip (which the bench first finds by sweeps of
operating points) and 10, 30 and 60 mV under the falling trip.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Rising trip (V) | P 0.95 max | 0.780 | 0.864 | 0.764 | 0.764 | 0.672 |
| Falling trip (V) |  | 0.679 | 0.771 | 0.662 | 0.662 | 0.561 |
| Hysteresis (mV) | P 50 min | 100.8 | 93.0 | 102.0 | 101.7 | 111.1 |
| in_buf outputs off their rails at the release (%) | P 10 | 0.013 | 0.011 | 0.011 | 0.016 | 0.016 |
| vdd_low_b after vdd_low at the release (ns) |  | 1.96 | 1.93 | 3.67 | 1.29 | 2.19 |
| in_buf lets go after the release (ns) |  | 39.1 | 41.0 | 63.2 | 25.1 | 39.0 |
| Crossings of vdd_low beyond one each way |  | 0 | 0 | 0 | 0 | 0 |
| vdd ramps of 1, 10 and 100 us: crossings beyond the expected ones | P 0 | 0 | 0 | 0 | 0 | 0 |
| vdd ramps: pin errors | P 0 | 0 | 0 | 0 | 0 | 0 |
| vdd held: largest settled vddio current (uA) | P 100 | 15.4 | 13.4 | 8.3 | 27.6 | 39.1 |
| vdd held: vdd of that current (V) |  | 0.7735 | 0.8578 | 0.7546 | 0.7595 | 0.5675 |
| vdd held beside a trip: largest current (uA) | P stretch 10 | 15.4 | 13.4 | 8.3 | 27.6 | 39.1 |
| vdd held: pin errors | P 0 | 0 | 0 | 0 | 0 | 0 |

The plots below show `vdd_low` over the trip bench's ramp and the settled
vddio current of the pin with its input high against the held vdd, on the
50 mV steps only. There the current stays under 6 uA (ff_cold at 0.75 V,
about 10 mV short of the rising trip). The levels beside the trips are in
the table.

![vdd detector](plots/vdd_detector.png)

![vddio current with vdd held](plots/vdd_held.png)

The largest current comes with vdd held just short of a trip, 0.1 mV short
of the rising trip at every corner but ff_hot, where it is 0.1 mV above the
falling trip. `det` then parks between the rails and both sides of the
trigger conduct. A
trigger with a long device gated by `det` in every path held this current
to 5 uA, but chattered on a vdd creeping through a trip at 10 uV/us and
fired 60 % later after a vdd loss, and was withdrawn (design review,
section 13). On that creep at ff_cold the present trigger turns once each
way, but `vdd_low_b` spends up to 74 us between 10 and 90 % of vddio
(schematic). The trips follow vddio, since the load is a pmos on vddio. A
vdd held inside the band can therefore be released at a low vddio and taken
back as vddio rises, with the pin driven from `a` meanwhile (193 ns on a
1 us vddio ramp with vdd at 0.62 V at ff_cold, schematic).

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
| Start-up errors, eight supply sequences | P 0 | 0 | 3 | 0 | 0 | 0 |
| Start-up: largest distance of a pin from its reference node (mV) | P 800 | 37 | 32 | 40 | 42 | 44 |
| vddio current of a pin without vdd (nA) | P 2000 | 1.1 | 1.0 | 2.6 | 1.3 | 12.3 |
| vdd ramp under vddio: errors | P 0 | 0 | 0 | 0 | 0 | 0 |
| vdd ramp under vddio: largest distance from the reference (mV) |  | 2.3 | 2.0 | 2.0 | 2.6 | 2.6 |
| vdd loss under vddio: errors | P 0 | 0 | 0 | 0 | 0 | 0 |
| vdd loss under vddio: largest distance from the reference (mV) |  | 73 | 62 | 63 | 85 | 84 |
| vdd losses of 40 and 400 ns: errors | P 0 | 0 | 0 | 0 | 0 | 0 |
| Detector firing time after vdd reaches 0 V (ns) |  | 162 | 156 | 251 | 107 | 175 |
| Gate of the other level's output device in those losses, largest (V) |  | 0.065 | 0.049 | 0.001 | 0.079 | 0.084 |

The start-up row is open at ss_cold. On the 50 ns vddio ramps with vdd
absent, `pg` lags vddio by 0.42 V at 1.06 V of vddio, over the rule's 0.3 V,
while the output PMOS has 0.42 V of gate drive at -40 C and the pins stay
within 32 mV of their reference nodes (failure note "The released-pin rule
counted pins that were off").

A vdd loss shorter than the detector's response does not release the pin.
The detector fires 107 ns (ff_cold) to 251 ns (ss_hot) after vdd has
reached 0 V (brownout_fast, sign-off run), and until then the output device of the last `a` stays on,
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
| Longest time with both output devices off (ps) | P 1000 | 639 | 572 | 819 | 321 | 457 |
| Time to settle (ns) | P 5 | 3.63 | 3.13 | 3.68 | 2.42 | 2.91 |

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
| tt | 2.275 | 2250 | 2.835 | 1806 | 21.3 |
| ss_cold | 2.905 | 1762 | 3.751 | 1365 | 20.7 |
| ss_hot | 3.384 | 1512 | 4.379 | 1169 | 20.5 |
| ff_cold | 1.636 | 3128 | 1.964 | 2607 | 21.7 |
| ff_hot | 2.035 | 2515 | 2.469 | 2074 | 21.5 |

The model's ring period in the table is the sum of its rise, fall and two
return delays as the model bench measured them, and the codes are derived
from the periods. The transistors' period is the func bench's `t_ret`. The
model's ring is 17 % to 23 % shorter than the transistors', because in ring mode
in_buf is driven by the edges of `ret` rather than by a 50 ohm source,
through the AOI22 devices that conduct in ring mode alone, which keep their
first sizes. The model's delay agreement holds for the data path only, so
the band is taken from the transistors. The func bench checks the code
against the period with its own 32-cycle window, where the codes were 57,
42, 37, 81 and 65 at the five corners in the same runs.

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
other blocks and typical passives, and are given below. The band was
recorded before the output enable and the present in_buf, and was not run
again on this version, whose transistor ring at tt is 2.835 ns against
2.735 ns then. The rest of this section describes that record.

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
process alone is an ss part, whose delays at ss_hot were 1.371 ns rising
and 1.440 ns falling in the sign-off run of that version. The planted fault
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
The fastest ring is now 1.964 ns at ff_cold, shorter than the 2.2 ns of that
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
- Layouts of in_buf, oe_buf, out_stage, ret_stage and the counter. These
  blocks are schematics with estimated wire loads.
- A vddio loss with vdd up, and vddio ramps with vdd held inside the
  detector's hysteresis band (one schematic run at ff_cold, section 7.1).
- vdd creeping through a trip slower than the trip bench's 250 us ramp, other
  than one schematic run at ff_cold (section 7.1).
- A sweep of vdd losses that end around the detector's firing time.
- The crossing corners, the band and the kit-cell counter on this version.
  Their records predate the output enable and the present in_buf.
- The vdd benches at the crossing corners, and mismatch on them other than
  the hysteresis at ff_cold.
- Noise, and slew-rate control.
- The kit-cell counter with the present fastest ring (1.964 ns at ff_cold),
  and the band at any condition other than the tester's.
- The timed model's agreement on any figure other than the delays, the
  enable and disable times and the pin width of 0.6, 0.8 and 1.0 ns pulses,
  and short pulses through ret_stage.
