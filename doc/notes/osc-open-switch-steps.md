# osc: band steps grow with the mid-rail rest and the larger switches

## 1. Failure

After the strip ends were rested at vmid and the switches were widened for their leads, the band steps at typ grew from 1.12 to 1.37 % to 1.26 to 1.78 %, over the plan's 1.4 % in eight of the fourteen steps, and the smallest fine span fell to 1.49 times the largest step against 1.5 (`signoff sim signoff/clockgen.toml osc --corner typ`, schematic, working tree of 2026-12-22). Wire count 0 fell by 78 MHz at code 0 and wire count 14 moved up by 12 MHz. At slow the steps span 1.06 to 1.61 % and the span ratio is 1.32, and at fast the largest step is 2.01 %. The rows on coverage and overlap still hold (overlap 38 % at typ).

## 2. Cause

An open switch puts its junction and overlap capacitance across its strip in series with the strip's loop inductance, below their series resonance, so the open strip carries a current against the closed strip's image current and raises the ring's inductance. Closing the strip then moves the frequency by more than a truly open strip would. Two changes raised that capacitance together: the switches are 4 to 24 % wider, so that each switch with its two leads stays at 0.09 of the strip loop's resistance, and their junctions now sit 0.6 V rather than 1.2 V reverse-biased, which raises the junction capacitance by roughly a sixth. The low bands, where the widest switches of strips 0 to 5 are open, move most.

## 3. Fix

Not made. The strip lengths were placed against the earlier switches in the lumped model of the ring generator, which is outside the core. They must be placed again with the present switches and their bias, and the fine span checked against the new largest step. The MIM load was trimmed again so that wire count 7 at code 128 stays on 4.000 GHz at typ.
