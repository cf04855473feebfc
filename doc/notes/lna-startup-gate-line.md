# Slow LNA start-up from a high input

Symptom: the start-up bench settled in 156 ns with the input starting at vdd (the row allows 150 ns), and in about 330 ns before the first fix. The input crept from 1.0 V to 0.82 V with a time constant near 50 ns.

Cause: the fifteen pfet gate coupling caps (7.5 pF in all) are kicked by up to 1 V when the input moves from its initial state. At first the gate resistors hung on the core node of the beta multiplier, whose loop leaves little current to recharge an outside load. After a separate output diode was added, the 20 kohm gate resistors and the diode's 1/gm still set a time constant near 45 ns.

Fix: the gate line has its own diode branch at eight times the core current (0.2 mA, 1.5 kohm of gate line at tt by a later small-signal reading, design note on the gate line rest level), the gate resistors are 10 kohm, and in power-down the line is held at 0 V so that the diode recharges it from below. The start-up bench then settles in 82 ns at tt and 100 ns at ss_cold.

Runs: the start-up bench, signoff sim at tt and ss_cold.

The line no longer rests at 0 V. It is held just below its operating level in power-down, which cuts the current at release, as the note on the gate line rest level describes.

The start-up bench now starts the high case at vdd rather than 1.8 V, and its slowest node was for a while the follower gate, kicked below ground in that case. The design note on the follower gate kick gives that fault and its fix.
