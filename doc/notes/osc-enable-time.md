# osc: the current-limited core took 200 ns to start

## 1. Failure

With the current-limited pair, every open run of the loop bench showed a tank of 25 mV at most and the CML divider running free (`signoff sim signoff/clockgen.toml loop --corner C` at typ, slow and fast, schematic, revision dccc83f). The bench stopped at typ and fast on its drift check and at slow with no div125 edge.

## 2. Cause

osc_en turned the pair's source off by pulling its gate to vdd_osc. The source is 3000/1 µm, so its gate holds about 20 pF, and the 50 µA of its mirror needs some 200 ns to bring it back down. The loop decks raise osc_en at 7.5 ns and kick the tank at 8 ns, before any current flows, and a noiseless tank at rest never starts. The oscillator bench never saw this, because its core is enabled in the operating point.

## 3. Fix

The source stays biased, and osc_en drives a 500 µm footer under the pair through an sg13g2_inv_4, as in the first core, so the pair draws its current within a nanosecond.

With the footer the tank started at once, but the open runs then stopped on their drift check at every corner (0.55 to 1.70 ps a divided cycle, revision a086a2d). The footer's turn-on pulls the source's drain down, its gate follows through the overlap capacitance, and the 50 µA diode brought it back with a time constant near 40 ns, so the swing and the frequency crept for several reference cycles. The mirror now runs ten times ibias_osc through a diode ten times wider, for 0.5 mW, and the gate settles in a few nanoseconds.
