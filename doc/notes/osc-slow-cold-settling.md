# osc: late start-up at the slow, cold crossing

## 1. Failure

At ss, 1.14 V and −40 °C the oscillator bench stops with "amplitude still moves by 8.4 % after settling" (`signoff sim signoff/clockgen.toml osc --corner slow --at temp=-40 --out /tmp/osc-core/slowcold7`, schematic, commit f6d6bfc). Every band ran, and the bench stopped at its start-up check on the band table. Cycle peaks after 1.0 ns move by 5.2 to 31.9 % depending on the band, the most in wire count 14.

## 2. Cause

The start is late, not unstable. From the 0.2 pC kick the swing grows by only 1.3 to 1.6 times a cycle, where at typ it grew about threefold in the first cycle from a third of that kick, because the pair's transconductance at rest is lowest with slow devices at −40 °C and the source partly in triode at 1.14 V. The swing reaches within 2 % of its final value between 1.6 ns (band 0) and 2.0 ns (band 14), and rises monotonically with no squegging. After the fine-code step at 2.3 ns every band recovers within three cycles. The check opens at 1.0 ns and so catches the end of the growth. The earlier voltage-limited core stopped at the same crossing by 5.0 %.

## 3. Fix

None is in the design yet. Either more start-up gain at slow, which also holds the open budget line of 2.5 in the lossiest band (1.74 at the slow corner), or a later first window (about 2.0 ns, with the fine-code step and the second window moved by the same amount, about 30 % more CPU) would let the check pass at this crossing.
