# osc: band switches settle in tens of nanoseconds

## 1. Failure

The loop bench stopped at every corner in its survey with "band frequencies do not rise with the wire count" (`signoff sim signoff/clockgen.toml loop --corner C`, schematic, revision 74b74d8, before the fix below). The survey stepped the band code every 4 ns in one transient, and bands 3, 7 and 11 read within 7 MHz of each other at typ.

## 2. Cause

A closed switch conducts only once both strip ends have fallen from vdd, and they discharge through the two 10 kohm rppd of the strip bias into the switch's junctions and, as the channel forms, its gate. In a scratch deck at typ (the survey deck with the oscillator disabled and band 6 raised at 2 ns) the gate of xmsw6 reached 1.04 V after 4 ns, and bwa6 fell to half the supply 9.1 ns and to a tenth 28.2 ns after the code. The oscillator bench never saw this, because it starts every band from its own operating point.

## 3. Fix

The survey now starts each band from its own operating point, two runs side by side. The slow step itself is not mended. The logic recentres the integral word at once while the band arrives over about four reference cycles, so a band step taken in tracking will show a phase transient that the sampled model, which steps the band at once, does not carry. A faster strip bias (lower rppd, or a pull-down that acts only while a switch closes) is for the core before it is drawn, and is listed in signoff/pending.
