# osc: frequency windows inside the start-up settling

## 1. Failure

The preset frequency of band 7 at fine code 128 read 3.968 GHz, and the fine unit read 2.9 MHz against a fine span of 123 MHz over 255 units (typical corner, schematic, osc bench with its first window from 1.2 to 2.2 ns).

## 2. Cause

Each transient starts with only p and n set, so the enable driver, the bias cell and the input coupling networks of cml_div2 and rx_amp charge up from zero. Their bias sets the loads' input capacitance, and the period shortened from 254 to 249 ps over the first 2 ns. A window inside that settling read the frequency low, and a step taken after it read the whole remaining drift as gain.

## 3. Fix

Every frequency window of the bench now starts at 2.0 ns. A start from a full operating point with the offset held was tried, and the operating point of the second band did not converge within minutes, so the cold start was kept.
