# loop: a divided period read as 33 tank cycles

## 1. Failure

With the generated ring, the mended dividers and rx_dcc, the loop bench at slow (`signoff sim signoff/clockgen.toml loop --corner slow`, schematic) stopped on its own check: the first divided period of the transistor run held 33 tank cycles and the other eight 32. Its other figures were printed, among them settle_cycles = 19 and power_mw = 16.26.

## 2. Cause

The bench counted the tank's rising crossings between two divided edges. That period was 8.0029 ns long against 32 tank periods of 249.98 ps (7.9994 ns), because the codes had moved the divider's delay within it, and a tank crossing lay 2.3 ps after the first divided edge. The count then took one crossing at each end. No tank period in the run was shorter than 249.9 ps or longer than 250.0 ps after the start, so the divider had divided by 32.

## 3. Fix

The count is now the divided period over the mean tank period within it, rounded, so a period of 33 or 31 tank cycles is still counted as such. tests/test_loopdeck.py places divided edges a picosecond either side of tank crossings and checks a period of 33 and one of 31. The slow run's periods then count 32 each.
