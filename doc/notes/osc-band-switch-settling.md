# osc: band switches settle in tens of nanoseconds

## 1. Failure

The loop bench stopped at every corner in its survey with "band frequencies do not rise with the wire count" (`signoff sim signoff/clockgen.toml loop --corner C`, schematic, revision 74b74d8, before the fix below). The survey stepped the band code every 4 ns in one transient, and bands 3, 7 and 11 read within 7 MHz of each other at typ.

## 2. Cause

A closed switch conducts only once both strip ends have fallen from vdd, and they discharge through the two 10 kohm rppd of the strip bias into the switch's junctions and, as the channel forms, its gate. In a scratch deck at typ (the survey deck with the oscillator disabled and band 6 raised at 2 ns) the gate of xmsw6 reached 1.04 V after 4 ns, and bwa6 fell to half the supply 9.1 ns and to a tenth 28.2 ns after the code. The oscillator bench never saw this, because it starts every band from its own operating point.

## 3. Fix

Each strip end now has a 4 µm NMOS to vss on the switch's own gate, so a closing switch's ends follow its gate. In the same scratch deck bwa6 then fell to a tenth 4.8 ns after the code, most of it the gate's own rise behind its driver. The survey also starts each band from its own operating point, two runs side by side. A switch that opens still recharges its ends through the 10 kohm bias, in about 20 ns, and the sampled model steps the band at once in both directions.
