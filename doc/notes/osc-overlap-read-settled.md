# osc: band overlap read before the tank settled

## 1. Failure

At ss, 1.14 V and −40 °C, wire counts 1 and 2 overlapped by about 10 % of the larger fine span against the 25 % row, once each frequency was read with the tank settled. The oscillator bench had printed 29.7 % there and 38.0, 38.9 and 37.0 % at typ, slow and fast. Scratch decks built by the bench's own deck code, holding each code from the operating point and read over 10 to 12 ns, gave 13.3 % at that crossing and 29.7 % at typ (schematic, working tree of 2026-12-23).

## 2. Cause

The bench read code 0 over 1.0 to 2.3 ns after its kick and code 255 over 2.6 to 3.6 ns, 0.3 ns after all 255 units had stepped. At the slow, cold crossing the tank's frequency still rose by about a fine unit a nanosecond at 7 ns, and the code step pulled the tank further. Both windows therefore read the span up to a fifth wide, and the fine unit about half again too large. Read settled, the band step from wire count 1 to 2 (1.89 %, about 70 MHz) took 0.87 of the larger fine span of the pair, because the low bands have the smallest spans and the strips' steps exceed their 1.0 to 1.4 % budget.

## 3. Fix

The bench holds every code from the operating point in a run of its own and reads each frequency over 10 to 12 ns, and fails when the two halves of that span differ by a fine unit or more. The model bench reads its band table and gains the same way. A row band_overlap_cold holds the slow, cold crossing. The fine and proportional units were lengthened from 0.13 to 0.15 µm, which raises every span about 1.31 times and lowers band 7 by about 20 MHz, and the MIM load went from 18.77 to 18.08 µm. A unit widened to 2.75 µm raised the span only 1.25 times and lowered band 7 by 190 MHz. The least overlap is now 46.1, 52.5 and 45.6 % at typ, slow and fast and 33.0 % at the slow, cold crossing (doc/oscillator.md, section 7). The band steps themselves are still over their budget.
