An aborted transition stranded a shifter node
=============================================

In the first circuit a small arming latch in the pre-driver armed each
restore assist, and it moved only when a pin transition completed. A 0.5 ns
high pulse on `a` from low pulled `sa` part of the way down and then let go.
The arming latch had not moved, so `sa` was restored by its 0.3/1.0 latch
pmos alone. For about 2.5 ns at typical `pg` sat at vddio and `ng` at 0, the
pin floated at 2.25 V on its load, and about 0.4 mA ran through the other
node's armed assist against its pull-down. A 0.4 ns low pulse from high left
both output devices off for about 3 ns.

The arming latch is gone. Each node's cut device now follows that node
through two small inverters (`hold_a`, `hold_b`), so a node that has fallen
has its strong restore path ready within two inverter delays, whether or not
the pin transition completed. A node that falls only part of the way and
recovers never opens its cut device and returns on the latch pmos, with the
pin still driven, since `ng` and `pg` stay on their side of the gate
thresholds.

The glitch bench drives pulses of 0.1 to 1.5 ns of both polarities from both
base states. `signoff sim signoff/gpio_out.toml glitch` on the schematic gave
these figures, each corner run on its own.

.. list-table::
   :header-rows: 1

   * - Corner
     - errors
     - undriven_ps
     - settle_ns
   * - tt
     - 0
     - 537
     - 3.30
   * - ss_cold
     - 0
     - 383
     - 2.92
   * - ss_hot
     - 0
     - 670
     - 3.59
   * - ff_cold
     - 0
     - 407
     - 1.74

The slowest settling at typical follows the 0.2 ns pulse from low, which
leaves `sa` near 1.5 V and lets it recover on the latch pmos for about 3 ns.
The figures of the extracted core are in the README.
