# osc: current source in triode

## 1. Failure

The first current-limited pair moved band 7 at fine code 128 by −376 MHz/V when every supply moved by ±30 mV together, against the plan's 0.3 GHz/V (typical corner, schematic, scratch run of the bench's pushing deck). The tank swing followed the rail by 3.7 % over those 60 mV.

## 2. Cause

The top source was 600/0.5 µm against a 5/0.5 µm diode. The diode's overdrive of about 0.3 V exceeded the 0.24 to 0.27 V left between vdd_osc and the pair's top node, so the source sat in triode and its current followed the supply.

## 3. Fix

The source became 2400/1 µm against a 20/1 µm diode, the same ratio of 120 at a quarter of the overdrive, and twice the length for output resistance. The same run then gave −234 MHz/V with the swing moving 2.1 % over 60 mV. Split by supply in scratch runs, vdd_osc alone gives −66 MHz/V, the core's logic supply alone −81 MHz/V through the bank units whose gates sit at vdd, and the rest comes from the bias cell and the loads on the common supply.
